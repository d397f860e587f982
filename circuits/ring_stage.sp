* Bootstrapped differential ring stage
.subckt ring_stage vin vctrl vssg_ring vssg_drive in_p in_n out_p out_n drv_p drv_n gnd

* frequency sub-inverter, p half
* The bottom plate is also pulled down by the other half's output. Without it, a half that has lost
* its boost swings below VIN, cannot pull its own bottom plates down, and stays unboosted while the
* other half runs, so the doublers do not pump.
xhfp hfp vctrl vin vin sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ frequency header, starved by VCTRL
xpfp afp in_p hfp vin sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ front pull-up, sees only VSG = VIN
xafp afp in_n hfp gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boosted-gate assist for the start of the rise
xnfp afp in_p vssg_ring gnd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ bottom-plate pull-down
xbfp tfp afp sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ about 3 times the ring node load
xcfp hfp tfn tfp gnd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ recharges the top from the header, gate from the boosted twin
xqfp tfp out_p hfp tfp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ start-up refill, off once the output follows the top
xufp out_p in_p tfp tfp sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pull-up from the boosted top
xdfp out_p in_p vssg_ring gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boosted gate pull-down
xkfp out_p out_n vssg_ring gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupling, half the pull-down
xlfp afp out_n vssg_ring gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bottom-plate cross-coupling, equal to the output pull-down

* frequency sub-inverter, n half
xhfn hfn vctrl vin vin sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches p half
xpfn afn in_n hfn vin sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches p half
xafn afn in_p hfn gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches p half
xnfn afn in_n vssg_ring gnd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches p half
xbfn tfn afn sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ matches p half
xcfn hfn tfp tfn gnd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches p half
xqfn tfn out_n hfn tfn sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches p half
xufn out_n in_n tfn tfn sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches p half
xdfn out_n in_n vssg_ring gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches p half
xkfn out_n out_p vssg_ring gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches p half
xlfn afn out_p vssg_ring gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches p half

* drive sub-inverter, p half
xhdp hdp vctrl vin vin sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ drive header, four times the frequency header
xpdp adp in_p hdp vin sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lifts the bootstrap bottom plate
xadp adp in_n hdp gnd sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ boosted-gate assist
xndp adp in_p vssg_drive gnd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ boosted gate pull-down
xbdp tdp adp sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 3 pF, about 3 times the flying capacitor
xcdp hdp tdn tdp gnd sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ refills the bootstrap charge within a half period
xqdp tdp drv_p hdp tdp sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ start-up refill, off once the output follows the top
xudp drv_p in_p tdp tdp sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ passes the transfer current from the boosted top
xddp drv_p in_p vssg_drive gnd sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast falling edge for break-before-make

* drive sub-inverter, n half
xhdn hdn vctrl vin vin sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches p half
xpdn adn in_n hdn vin sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches p half
xadn adn in_p hdn gnd sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches p half
xndn adn in_n vssg_drive gnd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches p half
xbdn tdn adn sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ matches p half
xcdn hdn tdp tdn gnd sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches p half
xqdn tdn drv_n hdn tdn sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches p half
xudn drv_n in_n tdn tdn sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches p half
xddn drv_n in_n vssg_drive gnd sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches p half
.ends ring_stage
