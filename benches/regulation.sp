* Regulation over ten VCO periods
.include ../circuits/wacor.sp
.param vdd=0.5 iload=30u vref=0.35
.param tstop=30u tsettle=24u

* harvester behind 20 ohm, enable following it
vharv harv 0 pwl(0 0 1u {vdd})
rharv harv vin 20
ven enpin 0 pwl(0 0 1u {vdd})
ren enpin en 10k

* reference behind its source impedance
vrefs refsrc 0 {vref}
rref refsrc vref 10k

* 50 pF and a sink that folds back below 0.1 V
cload vout 0 50p
vsink vout sink 0
bload sink 0 i={iload}*min(1, max(v(vout), 0)/0.1)

xdut vin vout en vref 0 wacor

* settling time for the measurement
vsettle psettle 0 {tsettle}

.save v(vout) v(vin) v(harv) i(vharv) i(vsink) v(xdut.clk_a) v(psettle)
* Start discharged, skipping the operating point, which can run away in the
* xhigh_po resistors while the sense ground floats.
.tran 1n {tstop} uic

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata regulation.dat v(vout) v(vin) v(harv) i(vharv) i(vsink) v(xdut.clk_a) v(psettle)
.endc
.end
