* Five-stage differential ring VCO on a self-boosted rail

* booster half for the ring rail
.subckt rail_half vin vring in in_twin top vssg gnd
xpb base in vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xab vin in_twin base gnd sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnb base in vssg gnd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcb top base sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrf top in_twin vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xout vring in top vring sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends rail_half

.subckt ring_vco vin en vctrl vssg_ring vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 gnd

* stages, closed straight: five inversions in each half
xs0 vin vring vctrl vssg_ring r4p r4n r0p r0n ph0 ph5 gnd ring_stage
xs1 vin vring vctrl vssg_ring r0p r0n r1p r1n ph1 ph6 gnd ring_stage
xs2 vin vring vctrl vssg_ring r1p r1n r2p r2n ph2 ph7 gnd ring_stage
xs3 vin vring vctrl vssg_ring r2p r2n r3p r3n ph3 ph8 gnd ring_stage
xs4 vin vring vctrl vssg_ring r3p r3n r4p r4n ph4 ph9 gnd ring_stage

* rail booster on the middle stage
xra vin vring r2p r2n rail_a vssg_ring gnd rail_half
xrb vin vring r2n r2p rail_b vssg_ring gnd rail_half

* invert the enable
xeip enb en vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xein enb en gnd gnd sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xgp hold enb vring vring sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn hold enb gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharge the rail to VIN while EN is low
xpa pre en vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb vring hold pre vring sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lift the rail with the enable edge
xlift vring en sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* Hold one node of the n half high while EN is low, so that the halves wake in anti-phase.
xskew r0n hold vring vring sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Pull one node of the p half low for the first few hundred nanoseconds after EN.
xdel late en vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xden late en gnd gnd sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xka r0p en kick gnd sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkb kick late gnd gnd sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ring_vco
