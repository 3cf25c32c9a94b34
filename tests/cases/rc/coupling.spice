.subckt coupling DRV SNK1
R1 DRV n1 100
R2 n1 SNK1 100
C1 n1 SNK1 1f
.ends
