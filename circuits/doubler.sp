* Cross-coupled doubler with its drive
.subckt doubler vin vout vctrl vssg_drive pa pb la lb gnd units=2

* flying capacitors, units of 0.985 pF (0.88 of that at cap low)
* Five units, not four, because a transfer at slow_cold reaches about 80 % of its ideal charge.
xcfa top_a plate_a sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m={units}
xcfb top_b plate_b sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m={units}

* input switches
xnia vin gate_in_a top_a gnd sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 kohm at VGS 0.6 V, slow_cold, refills the top in a third of a half period at 3 MHz
xnib vin gate_in_b top_b gnd sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xnia

* output switches, n-well on VOUT
xpoa vout gate_out_a top_a vout sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3 kohm at VSG 0.7 V, slow_cold
xpob vout gate_out_b top_b vout sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xpoa

* input switch gates, kicked from the top rail once la is low and the plate is down
xcga gate_in_a kick_a sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2 $ six times the gates on gate_in_a and the lift
xcgb gate_in_b kick_b sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2 $ matches xcga
xgra vin gate_in_b gate_in_a gnd sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ returns the gate to VIN while the other gate is high
xgrb vin gate_in_a gate_in_b gnd sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xgra
xgsa gate_in_a pb vin gate_in_a sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cold-start reset to VIN while pb is low, before the cross-coupled pair can act
xgsb gate_in_b pa vin gate_in_b sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xgsa
xkla stack_a la rail rail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 28 fF on la
xkpa kick_a plate_a stack_a rail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ waits for the plate to fall below VOUT - VIN
xkna kick_a la vssg_drive gnd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ opens the input switch within 10 ns of la rising, slow_cold
xkda kick_a plate_a vssg_drive gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the kick low while the plate is up, long to cut the crowbar on slow plates
xklb stack_b lb rail rail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xkla
xkpb kick_b plate_b stack_b rail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xkpa
xknb kick_b lb vssg_drive gnd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xkna
xkdb kick_b plate_b vssg_drive gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xkda

* kick rail, fed by the flying tops before each transfer
xtra top_a top_b rail rail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes the top peak while the other top is low
xtrb top_b top_a rail rail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xtra
xcr rail gnd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2 $ holds the rail within 0.05 V over a kick
xdr1 rail rail clamp gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two thresholds above VIN at most, so a kicked gate stays under 1.8 V at fast_hot
xdr2 clamp clamp vin gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output switch gates, low once la is high and the plate is up
xola gate_out_a la vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the output switch within 3 ns of la falling at fast_hot and 15 ns at slow_cold, longer than minimum to cut the crowbar on slow edges
xopa gate_out_a plate_a vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, weak so the switch waits for the plate and a slow plate draws no crowbar
xona gate_out_a la nand_a gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoda nand_a plate_a vssg_drive gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xolb gate_out_b lb vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xola
xopb gate_out_b plate_b vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xopa
xonb gate_out_b lb nand_b gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xodb nand_b plate_b vssg_drive gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bootstrap capacitors, six times the flying capacitor
xcba boost_a base_a sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m={6*units}
xcbb boost_b base_b sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m={6*units}

* plate pull-up from the bootstrap top
xpua plate_a pb boost_a boost_a sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 3 kohm at VSG 0.75 V, slow_cold, the largest load on pb
xpub plate_b pa boost_b boost_b sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xpua

* plate and bottom pull-downs, on the footers
xnda plate_a pb foot_a gnd sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 38 uA at VGS 0.68 V, slow_cold
xndb plate_b pa foot_b gnd sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xnda
xnba base_a kick_a foot_a gnd sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 65 uA at VGS 0.72 V, slow_cold, on the kick to keep it off pb
xnca base_a pb foot_a gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drops the bottom from a cold start, before the kick exists
xnbb base_b kick_b foot_b gnd sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xnba
xncb base_b pa foot_b gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xnca

* bootstrap bottom lift from the mirrored feed, through a switch on the other input gate
xlna feed lift_a base_a gnd sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 2.3 kohm at VGS 0.6 V, slow_cold, so the bottom stays within 40 mV of VIN at 15 uA
xlnb feed lift_b base_b gnd sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xlna
xlpa lift_a pb gate_in_b gate_in_b sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hands the boosted gate to the lift while pb is low
xlpb lift_b pa gate_in_a gate_in_a sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xlpa
xlda lift_a pb vssg_drive gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the lift off while the bottom is low, where VIN on its gate would leak
xldb lift_b pa vssg_drive gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xlda
xlqa base_a plate_b feed vin sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finishes the cold-start lift at VSG = VIN once the other plate is low
xlqb base_b plate_a feed vin sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xlqa
xlsa feed pa base_a gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cold-start lift on pa, 15 uA at first at slow_cold, enough for the first kick
xlsb feed pb base_b gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xlsa

* bootstrap top refill
xrfa vin gate_in_a boost_a gnd sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 2 kohm at VGS 0.6 V, slow_cold, so the top is back within 10 mV in a half period
xrfb vin gate_in_b boost_b gnd sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xrfa
xsfa vin prime_a boost_a gnd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cold-start refill, 50 uA at VGS 0.75 V, slow_cold, which needs no boost from the other side
xsfb vin prime_b boost_b gnd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xsfa
xcsa prime_a pb sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 77 fF, four times the gate of xsfa
xcsb prime_b pa sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ matches xcsa
xssa prime_a pb vin prime_a sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ returns the node to VIN while pb is low
xssb prime_b pa vin prime_b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xssa
xqa boost_a plate_a vin boost_a sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharges the top before the first edge
xqb boost_b plate_b vin boost_b sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xqa

* footers on VCTRL
xfa foot_a vctrl vssg_drive gnd sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 20 uA at VCTRL 0.55 V and 63 uA at 0.6 V, slow_cold, 10 nA at 0.1 V, fast_hot
xfb foot_b vctrl vssg_drive gnd sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches xfa

* lift current mirrored from a footer
xfm mirror vctrl vssg_drive gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one footer unit
xmd mirror mirror vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so it draws under 6 nA at full speed at slow_cold
xms feed mirror vin vin sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 m=12 ad=29 as=29 pd=200.58 ps=200.58 $ 1 kohm at VSG = VIN, slow_cold, twelve 100 um devices as one, shared by the two lifts, its gate never switches

.ends doubler
