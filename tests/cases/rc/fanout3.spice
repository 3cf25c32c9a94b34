* three sinks on branches of different length, drawn in the form Magic writes
.subckt fanout3 DRV SNK1 SNK2 SNK3
X0 DRV a_100_200# sky130_fd_pr__res_generic_m1 w=0.14 l=10
X1 a_100_200# SNK1 sky130_fd_pr__res_generic_m1 w=0.14 l=5
X2 a_100_200# a_400_200# sky130_fd_pr__res_generic_m2 w=0.14 l=20
X3 a_400_200# SNK2 sky130_fd_pr__res_generic_m2 w=0.14 l=5
X4 a_400_200# a_900_200# sky130_fd_pr__res_generic_m1 w=0.14
+ l=40
X5 a_900_200# SNK3 sky130_fd_pr__res_generic_m1 w=0.14 l=5
C0 DRV VSUBS 0.1547f
C1 a_100_200# VSUBS 0.5f
C2 SNK1 VSUBS 0.2f
C3 VSUBS a_400_200# 1.1f
C4 SNK2 VSUBS 0.2f
C5 a_900_200# 0 2.3f
C6 SNK3 VSUBS 0.2f
.ends
