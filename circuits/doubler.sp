* Cross-coupled voltage doubler
.subckt doubler vin vout pa pb gnd

* flying capacitors, 1 pF units (0.88 pF at cap low)
xcfa ta pa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF unit of the pump budget
xcfb tb pb sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ matches xcfa

* unloaded gate pair, tops swing VIN to VIN+S
xcga ga pa sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, about six times the input-switch gate
xcgb gb pb sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches xcga
xnga vin gb ga gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, it only refills the gate pair
xngb vin ga gb gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xnga

* input switches, gate from the unloaded pair
xnia vin gb ta gnd sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wider loads the gate pair and lowers its boost
xnib vin ga tb gnd sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xnia

* output switches, gate from the complementary phase
xpoa vout pb ta vout sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ refills a flying capacitor within a half period at tt
xpob vout pa tb vout sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matches xpoa
.ends doubler
