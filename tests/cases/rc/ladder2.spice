* two-section RC ladder
.subckt ladder2 DRV SNK1
R1 DRV n1 100
R2 n1 SNK1 200
C1 n1 0 10f
C2 SNK1 VSUBS 20f
.ends
