* linear stand-in for inv_2 with a fixed input capacitance and a fixed supply leakage
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
cin A VGND 3f
rout Y VGND 1k
rleak VPWR VGND 1g
.ends
