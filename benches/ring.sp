* Ring VCO frequency, swing and phase order
.include ../circuits/pump_core.sp
.include ../circuits/power_gate.sp
.param vdd=0.5

* harvester behind 20 ohm, enable following it
vharv harv 0 pwl(0 0 1u {vdd})
rharv harv vin 20
ven enpin 0 pwl(0 0 1u {vdd})
ren enpin en 10k

* control voltage in three steps behind the OTA's output resistance
vctl ctlsrc 0 pwl(0 0 4u 0 4.1u 0.15 7u 0.15 7.1u 0.3 10u 0.3)
rctl ctlsrc vctrl 100k
vseg pseg 0 pwl(0 0 4u 0 4.1u 1 7u 1 7.1u 2 10u 2)

* output held near 0.7 V
vhold hold 0 0.7
rhold hold vout 100
cout vout 0 50p

xp vin vout vctrl vssg_ring vssg_drive clk_a clk_b 0 pump_core
xgate en vin clk_a clk_b vssg_ring vssg_drive vssg_sense 0 power_gate
rsense vin vssg_sense 1meg

.save v(harv) v(en) v(pseg) v(clk_a) v(xp.ph0) v(xp.ph1) v(xp.ph2) v(xp.ph3) v(xp.ph4) v(xp.ph5) v(xp.ph6) v(xp.ph7) v(xp.ph8) v(xp.ph9)
* Start discharged, skipping the operating point, which can run away in the
* xhigh_po resistors while the sense ground floats.
.tran 1n 10u uic

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata ring.dat v(harv) v(en) v(pseg) v(clk_a) v(xp.ph0) v(xp.ph1) v(xp.ph2) v(xp.ph3) v(xp.ph4) v(xp.ph5) v(xp.ph6) v(xp.ph7) v(xp.ph8) v(xp.ph9)
.endc
.end
