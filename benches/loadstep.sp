* Load step from 0 to 30 uA and back
.include ../circuits/wacor.sp
.param vdd=0.5 iload=30u vref=0.35
.param ton=15u thold=22u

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
bload sink 0 i={iload}*v(pstep)*min(1, max(v(vout), 0)/0.1)

xdut vin vout en vref 0 wacor

* step shape, 1 us edges
vstep pstep 0 pwl(0 0 {ton} 0 {ton+1u} 1 {ton+thold} 1 {ton+thold+1u} 0)

.save v(vout) v(pstep) v(xdut.vctrl)
* Start discharged, skipping the operating point, which can run away in the
* xhigh_po resistors while the sense ground floats.
.tran 2n {ton+2*thold} uic

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata loadstep.dat v(vout) v(pstep) v(xdut.vctrl)
.endc
.end
