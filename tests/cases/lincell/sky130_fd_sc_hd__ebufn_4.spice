* linear stand-in for ebufn_4 whose disabled output holds a fixed capacitance
.subckt sky130_fd_sc_hd__ebufn_4 A TE_B VGND VNB VPB VPWR Z
cin A VGND 2f
cte TE_B VGND 2f
cz Z VGND 4f
rleak VPWR VGND 1g
.ends
