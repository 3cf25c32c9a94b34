* linear stand-in for inv_2: an ideal inverting follower behind 2 kOhm, and 50 fF on its input
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
cin A VGND 50f
edrive drive VGND VPWR A 1
rdrive drive Y 2k
.ends
