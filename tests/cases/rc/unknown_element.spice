.subckt unknown_element DRV SNK1
R1 DRV SNK1 100
L1 SNK1 n2 1n
C1 SNK1 0 1f
.ends
