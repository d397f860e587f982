* Error amplifier with shunt
.subckt ota vout vfb vref vctrl vssg_sense vin en gnd

* bias from vout, about 0.2 uA
xrb vout nb gnd sky130_fd_pr__res_xhigh_po w=0.5 l=500 $ one long segment, 2 Mohm
xnb nb nb vssg_sense gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference for every tail copy

* input pair and mirror, VREF on the output side
xnt tail nb vssg_sense gnd sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times the bias, sets gm near 14 uS
xm1 mir vfb tail gnd sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for tail headroom, 40 um2 for 0.9 mV sigma
xm2 vctrl vref tail gnd sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xm1
xp1 mir mir vout vout sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 80 um2 keeps the mirror's share of offset near 1.2 mV
xp2 vctrl mir vout vout sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xp1

* large-error detectors, copies of the mirror current against fixed sinks
xpu up mir vout vout sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the mirror current
xnu up nb vssg_sense gnd sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sized to trip near +40 mV of error
xpw down mir vout vout sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the mirror current
xnw down nb vssg_sense gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the bias, so the sink boost waits for a clear error

* source boost, held off during start-up and sleep
xpi upb up vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small inverter
xni upb up vssg_sense gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small inverter
xpb vctrl upb vout vout sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sized for 10 uA at slow_cold
xnus up start gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector is not valid while VOUT is low
xnue up enb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no pull-up in sleep

* sink boost
xpj downb down vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small inverter
xnj downb down vssg_sense gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small inverter
xnk vctrl downb gnd gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sized for 10 uA at slow_cold

* over-voltage shunt, on VCTRL and on the source-boost detector
xsh vout vctrl gnd gnd sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sized for 45 uA at fast_hot with VCTRL at 0.6 V
xsf vout up gnd gnd sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ opens with the source-boost detector, without waiting for VCTRL

* compensation
xrz vctrl ncomp gnd sky130_fd_pr__res_xhigh_po w=0.5 l=36 $ 167 kohm, zero near 245 kHz, under the loop crossover of 200 to 300 kHz at tt
xcc ncomp gnd sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF, five times the 0.8 pF of header gates, so the lead reaches 40 degrees

* start-up pull-down while VOUT is below about VIN
xpst start vout vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, must switch at 0.4 V
xnst start vout gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, trips near VIN
xnsd vctrl start gnd gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for low leakage

* sleep hold at true ground
xpen enb en vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, must switch at 0.4 V
xnen enb en gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regular for low leakage
xnh vctrl enb gnd gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds VCTRL at ground while EN is low

* estimated wire loads
cwmir mir gnd 3f
cwtail tail gnd 3f
cwup up gnd 2f
cwdown down gnd 2f
cwupb upb gnd 2f
cwdownb downb gnd 2f
cwstart start gnd 2f
cwenb enb gnd 2f
cwcomp ncomp gnd 2f
.ends ota
