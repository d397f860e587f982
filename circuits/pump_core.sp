* Pump core: ring VCO and five doublers
.include ring_vco.sp
.include ring_stage.sp
.include doubler.sp
.subckt pump_core vin vout en vctrl vssg_ring vssg_drive ph3 ph8 gnd
xvco vin en vctrl vssg_ring vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 gnd ring_vco

* Doubler k runs on the pair ph(k), ph(k+5), and its switches are timed by the stage before,
* whose opposite phase leads ph(k) by a tenth of a period.
xd0 vin vout vctrl vssg_drive ph0 ph5 ph9 ph4 gnd doubler
xd1 vin vout vctrl vssg_drive ph1 ph6 ph5 ph0 gnd doubler
xd2 vin vout vctrl vssg_drive ph2 ph7 ph6 ph1 gnd doubler
xd3 vin vout vctrl vssg_drive ph3 ph8 ph7 ph2 gnd doubler
xd4 vin vout vctrl vssg_drive ph4 ph9 ph8 ph3 gnd doubler

.ends pump_core
