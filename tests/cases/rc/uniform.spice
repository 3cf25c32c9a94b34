* uniform RC line: ten sections of 100 Ohm, each followed by 10 fF to ground
.subckt uniform DRV SNK1
R1 DRV n1 100
C1 n1 0 10f
R2 n1 n2 100
C2 n2 0 10f
R3 n2 n3 100
C3 n3 0 10f
R4 n3 n4 100
C4 n4 0 10f
R5 n4 n5 100
C5 n5 0 10f
R6 n5 n6 100
C6 n6 0 10f
R7 n6 n7 100
C7 n7 0 10f
R8 n7 n8 100
C8 n8 0 10f
R9 n8 n9 100
C9 n9 0 10f
R10 n9 SNK1 100
C10 SNK1 0 10f
.ends
