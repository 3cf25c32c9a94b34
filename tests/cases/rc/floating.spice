* n3 and n4 are joined to each other but not to the driver
.subckt floating DRV SNK1
R1 DRV n1 100
R2 n1 SNK1 100
R3 n3 n4 100
C1 n1 0 1f
C2 n3 0 1f
.ends
