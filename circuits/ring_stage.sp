* Ring stage with bootstrapped phase buffer

* frequency half, a plain inverter on the boosted ring rail
.subckt ring_half vring in out out_twin foot gnd
xpu out in vring vring sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so that its leakage at fast_hot stays below a starved footer
xpd out in foot gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the pull-up through the footer at full speed
xcc out out_twin foot gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cross-coupling, on the footer and weaker than the pull-down
.ends ring_half

* buffer half, an inverter bootstrapped from VIN
.subckt buffer_half vin in in_twin out top top_twin vssg gnd wp=1 wn=1 wo=2 wd=1 cb=6
xpb base in vin vin sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xab vin in_twin base gnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb base in vssg gnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xcb top base sky130_fd_pr__cap_mim_m3_1 w={cb} l={cb}
xrf vin top_twin top gnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xrq top out vin vin sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpo out in top top sky130_fd_pr__pfet_01v8_lvt w={wo} l=0.35 ad={0.29*wo} as={0.29*wo} pd={2*wo+0.58} ps={2*wo+0.58}
xno out in vssg gnd sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.35 ad={0.29*wd} as={0.29*wd} pd={2*wd+0.58} ps={2*wd+0.58}
.ends buffer_half

.subckt ring_stage vin vring vctrl vssg_ring in_p in_n out_p out_n ph_p ph_n gnd

* frequency pair and its footer
xfp vring in_p out_p out_n foot gnd ring_half
xfn vring in_n out_n out_p foot gnd ring_half
xft foot vctrl vssg_ring gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 15 uA at VCTRL 0.6 V, slow_cold, 0.1 nA at 0.1 V, fast_hot

* two bootstrapped buffer steps to the phases
xap vin out_p out_n mid_p tap tan vssg_ring gnd buffer_half wp=1 wn=1 wo=2 wd=1 cb=6
xan vin out_n out_p mid_n tan tap vssg_ring gnd buffer_half wp=1 wn=1 wo=2 wd=1 cb=6
xbp vin mid_p mid_n ph_p tbp tbn vssg_ring gnd buffer_half wp=8 wn=6 wo=12 wd=6 cb=20
xbn vin mid_n mid_p ph_n tbn tbp vssg_ring gnd buffer_half wp=8 wn=6 wo=12 wd=6 cb=20
.ends ring_stage
