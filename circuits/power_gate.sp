* Power gate with gate booster
.subckt power_gate en vin ph_a ph_b vssg_ring vssg_drive vssg_sense gnd

* invert the enable
xenp enb en vin vin sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ lifts the pull-down gate in 0.2 us at ss
xenn enb en gnd gnd sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ releases the pull-down in 0.3 us at ss

* feed the refill rail while enabled
xre rail enb vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ full VIN on the rail before the boost, where an nfet would lose a threshold
xrh vin vboost rail gnd sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ full rail once boosted

* Hold the rail at ground in sleep, so that phases still toggling pull no current from vin through a rail driven below ground.
xrk rail enb gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outweighs the off rail feeds

* couple the phases onto the flying plates
xca top_a ph_a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.15 pF, light on a ring node
xcb top_b ph_b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.15 pF, light on a ring node

* refill and transfer, cross-coupled
xna rail top_b top_a gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ refills a plate in a half period at ss
xnb rail top_a top_b gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ refills a plate in a half period at ss
xpa vpump top_b top_a vpump sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ empties a plate in a half period at ss
xpb vpump top_a top_b vpump sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ empties a plate in a half period at ss

* switch out and discharge the boosted gate
xps vboost enb vpump vpump sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges the leg gates in 1 us, loses to the pull-down
xpd vboost enb gnd gnd sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58 $ leg gates below 50 mV in 0.4 us at ss

* gate the grounds
xlre vssg_ring en gnd gnd sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 1.4 uA at 0.1 V, ss
xlrb vssg_ring vboost gnd gnd sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA at 10 mV with VBOOST 1.8 VIN, ss
xld vssg_drive vboost gnd gnd sky130_fd_pr__nfet_01v8_lvt w=120 l=0.25 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 150 uA at 15 mV with VBOOST 1.8 VIN, ss
xls vssg_sense vboost gnd gnd sky130_fd_pr__nfet_01v8_lvt w=180 l=0.25 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ 20 uA at 1 mV with VBOOST 1.8 VIN, ss

* estimated wire loads
xwenb enb gnd sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwrail rail gnd sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwta top_a gnd sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwtb top_b gnd sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwvp vpump gnd sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwvb vboost gnd sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends power_gate
