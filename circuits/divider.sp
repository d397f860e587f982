* Feedback divider
.subckt divider vout vfb vssg_sense gnd

* upper half, 310 um2 for 1.5 mV of mismatch
xru1 vout nu1 gnd sky130_fd_pr__res_xhigh_po w=1 l=62
xru2 nu1 nu2 gnd sky130_fd_pr__res_xhigh_po w=1 l=62
xru3 nu2 nu3 gnd sky130_fd_pr__res_xhigh_po w=1 l=62
xru4 nu3 nu4 gnd sky130_fd_pr__res_xhigh_po w=1 l=62
xru5 nu4 vfb gnd sky130_fd_pr__res_xhigh_po w=1 l=62

* lower half, the same segments
xrl1 vfb nl1 gnd sky130_fd_pr__res_xhigh_po w=1 l=62
xrl2 nl1 nl2 gnd sky130_fd_pr__res_xhigh_po w=1 l=62
xrl3 nl2 nl3 gnd sky130_fd_pr__res_xhigh_po w=1 l=62
xrl4 nl3 nl4 gnd sky130_fd_pr__res_xhigh_po w=1 l=62
xrl5 nl4 vssg_sense gnd sky130_fd_pr__res_xhigh_po w=1 l=62

* estimated wire loads
cwfb vfb gnd 5f
.ends divider
