* Pump core: ring VCO and five doublers
.include ring_vco.sp
.include ring_stage.sp
.include doubler.sp
.subckt pump_core vin vout vctrl vssg_ring vssg_drive clk_a clk_b gnd
xvco vin vctrl vssg_ring vssg_drive ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 clk_a clk_b gnd ring_vco

* doubler k on the complementary pair ph(k), ph(k+5)
xd0 vin vout ph0 ph5 gnd doubler
xd1 vin vout ph1 ph6 gnd doubler
xd2 vin vout ph2 ph7 gnd doubler
xd3 vin vout ph3 ph8 gnd doubler
xd4 vin vout ph4 ph9 gnd doubler
.ends pump_core
