* linear stand-in for ebufn_4 at 1.8 V: a follower of A behind a 1 kOhm switch that TE_B above 0.9 V opens, and
* a 100 kOhm bleed on Z, so a floating Z decays with a known time constant and the enable delay follows by hand
.subckt sky130_fd_sc_hd__ebufn_4 A TE_B VGND VNB VPB VPWR Z
edata data VGND A VGND 1
sen data Z VPWR TE_B enable
cz Z VGND 4f
rbleed Z VGND 100k
rleak VPWR VGND 1g
.model enable sw vt=0.9 vh=0 ron=1k roff=1e15
.ends
