* Five-stage differential ring VCO
.subckt ring_vco vin vctrl vssg_ring vssg_drive ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 clk_a clk_b gnd

* stages, closed straight: five inversions in each half
* the stage 2 nodes leave as clk_a and clk_b, which run the power-gate booster before the drive starts
xs0 vin vctrl vssg_ring vssg_drive r4p r4n r0p r0n ph0 ph5 gnd ring_stage
xs1 vin vctrl vssg_ring vssg_drive r0p r0n r1p r1n ph1 ph6 gnd ring_stage
xs2 vin vctrl vssg_ring vssg_drive r1p r1n clk_a clk_b ph2 ph7 gnd ring_stage
xs3 vin vctrl vssg_ring vssg_drive clk_a clk_b r3p r3n ph3 ph8 gnd ring_stage
xs4 vin vctrl vssg_ring vssg_drive r3p r3n r4p r4n ph4 ph9 gnd ring_stage

* start skew
* One node of stage 0 pulls down a tenth harder, so the ring leaves the common mode the same way
* every time. The leg conducts only while its stage pulls the node down, so it drains no boosted charge.
xsk r0p r4p vssg_ring gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a tenth of the stage pull-down, in parallel with it
.ends ring_vco
