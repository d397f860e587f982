* WACOR regulator top level
.include pump_core.sp
.include ota.sp
.include divider.sp
.include power_gate.sp
.subckt wacor vin vout en vref gnd
xpump vin vout en vctrl vssg_ring vssg_drive ph_a ph_b gnd pump_core
xota vout vfb vref vctrl vssg_sense vin en vboost vin gnd ota
xdiv vout vfb vssg_sense gnd divider
xgate en vin ph_a ph_b vssg_ring vssg_drive vssg_sense vboost gnd power_gate

* estimated wire loads between the blocks that are not drawn
cwfb vfb gnd 10f
cwsense vssg_sense gnd 20f
.ends wacor
