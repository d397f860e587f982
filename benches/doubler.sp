* Doubler output current and switch drive at full speed
.include ../circuits/pump_core.sp
.include ../circuits/power_gate.sp
.param vdd=0.4

* harvester behind 20 ohm, enable following it
vharv harv 0 pwl(0 0 1u {vdd})
rharv harv vin 20
ven enpin 0 pwl(0 0 1u {vdd})
ren enpin en 10k

* output at 0.6 V, then 0.7 V, then 0.7 V with VCTRL at 0.05 V
vload hold 0 pwl(0 0.6 6u 0.6 6.2u 0.7 12u 0.7)
rload hold vout 10
vctl ctlsrc 0 pwl(0 0 9u 0 9.1u 0.05 12u 0.05)
rctl ctlsrc vctrl 100k
vseg pseg 0 pwl(0 0 6u 0 6.1u 1 9u 1 9.1u 2 12u 2)

xp vin vout vctrl vssg_ring vssg_drive clk_a clk_b 0 pump_core
xgate en vin clk_a clk_b vssg_ring vssg_drive vssg_sense 0 power_gate
rsense vin vssg_sense 1meg

.save v(harv) v(pseg) i(vload) v(xp.ph0)
* Start discharged, skipping the operating point, which can run away in the
* xhigh_po resistors while the sense ground floats.
.tran 1n 12u uic

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata doubler.dat v(harv) v(pseg) i(vload) v(xp.ph0)
.endc
.end
