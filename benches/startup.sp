* Start-up from enable
.include ../circuits/wacor.sp
.param vdd=0.4 iload=30u vref=0.35 ten=3u
.param tstop=23u

* harvester behind 20 ohm, enable once it has settled
vharv harv 0 pwl(0 0 1u {vdd})
rharv harv vin 20
ven enpin 0 pwl(0 0 {ten} 0 {ten+100n} {vdd})
ren enpin en 10k

* reference behind its source impedance
vrefs refsrc 0 {vref}
rref refsrc vref 10k

* 50 pF and a sink that folds back below 0.1 V
cload vout 0 50p
vsink vout sink 0
bload sink 0 i={iload}*min(1, max(v(vout), 0)/0.1)

xdut vin vout en vref 0 wacor

.save v(vout) v(en) v(harv) v(xdut.vctrl) v(xdut.vssg_sense) v(xdut.xgate.vboost)
* Start discharged, skipping the operating point, which can run away in the
* xhigh_po resistors while the sense ground floats.
.tran 2n {tstop} uic

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata startup.dat v(vout) v(en) v(harv) v(xdut.vctrl) v(xdut.vssg_sense) v(xdut.xgate.vboost)
.endc
.end
