* WACOR regulator top level
.include pump_core.sp
.include ota.sp
.include divider.sp
.include power_gate.sp
.subckt wacor vin vout en vref gnd
xpump vin vout vctrl vssg_ring vssg_drive clk_a clk_b gnd pump_core
xota vout vfb vref vctrl vssg_sense vin en gnd ota
xdiv vout vfb vssg_sense gnd divider
xgate en vin clk_a clk_b vssg_ring vssg_drive vssg_sense gnd power_gate

* estimated wire loads
cwvctrl vctrl gnd 50f
cwfb vfb gnd 10f
cwsense vssg_sense gnd 20f
.ends wacor
