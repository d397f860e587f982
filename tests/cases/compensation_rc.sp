* Deliberate test stand-in for the OTA: a known RC network behind a transconductor
* Series 100 kohm and 4 pF, zero at 397.9 kHz, beside 10 Mohm and 0.2 pF of output.
.subckt ota vout vfb vref vctrl vssg_sense vin en gnd
gout gnd vctrl vref vfb 5u
rout vctrl gnd 10meg
cout vctrl gnd 0.2p
rzero vctrl ncomp 100k
ccomp ncomp gnd 4p
.ends ota

* power-gate leg stand-in
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rds d s 10
.ends sky130_fd_pr__nfet_01v8
