* Power gate with gate booster
.subckt power_gate en vin ph_a ph_b vssg_ring vssg_drive vssg_sense vboost gnd

* invert the enable
xpe enb en vin vin sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.2 uA at ss, lifts the pull-down gate in 0.3 us
xne enb en gnd gnd sky130_fd_pr__nfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 1 uA at ss, releases the pull-down in 0.4 us, L 1 for sleep

* discharge the boosted gate
xpdv vboost enb gnd gnd sky130_fd_pr__nfet_01v8_lvt w=400 l=0.35 ad=116 as=116 pd=800.58 ps=800.58 $ 3.5 uA with its gate at VIN at ss, empties 2 pF from 2 VIN in 0.45 us

* gate the grounds
xlr vssg_ring en gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1000 l=1 ad=290 as=290 pd=2000.58 ps=2000.58 $ 8 uA at 40 mV with its gate at VIN at ss
xld vssg_drive vboost gnd gnd sky130_fd_pr__nfet_01v8_lvt w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 $ 1 mA peaks at 0.2 V with VBOOST at 1.8 VIN at ss
xls vssg_sense vboost gnd gnd sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 3 uA at 1.1 mV with VBOOST at 1.7 VIN at ss

* Buffer the phases onto the pull-up gates. The low side returns through the
* ring ground, so the gates rest near VIN when both phases sit high in sleep.
xnua vin ph_b ra gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follows the phase to VIN less a threshold, enough to shut xpua
xnub vin ph_a rb gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xnua
xnda ra ph_a vssg_ring gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA at ss, turns xpua on within 20 ns
xndb rb ph_b vssg_ring gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xnda

* drive the bottom plates
xpua bpa ra vin vin sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA with VSG = VIN at tt, swings the plate in 30 ns
xpub bpb rb vin vin sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xpua
xpda bpa ph_b vssg_ring gnd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 10 uA with a ring phase on its gate at ss
xpdb bpb ph_a vssg_ring gnd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xpda

* doubler capacitors
xca ta bpa sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, ten times the parasitic on its top plate
xcb tb bpb sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ matches xca

* refill the top plates and pass the charge out, cross-coupled
xnra vin tb ta gnd sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ refills to 60 mV below VIN at tt with VGS near VIN, L 1 for sleep
xnrb vin ta tb gnd sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xnra
xpoa vboost tb ta vboost sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA with VSG = VIN at tt
xpob vboost ta tb vboost sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xpoa

* Start the refill from the ring phases, passed by regular-threshold pfets
* gated by EN, because the stopped ring leaves its phases near VIN in sleep.
xpga sta enb ph_b ph_b sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.25 uA at ss, charges its 25 fF in 70 ns
xpgb stb enb ph_a ph_a sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xpga
xnga sta enb gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the refill gate low in sleep
xngb stb enb gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xnga
xnsa vin sta ta gnd sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 uA into a negative top plate at ss, L 1 for sleep
xnsb vin stb tb gnd sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xnsa

* estimated wire loads
cwenb enb gnd 25f
cwvb vboost gnd 30f
cwra ra gnd 5f
cwrb rb gnd 5f
cwsta sta gnd 2f
cwstb stb gnd 2f
cwbpa bpa gnd 70f
cwbpb bpb gnd 70f
cwta ta gnd 15f
cwtb tb gnd 15f
.ends power_gate
