* a trunk that forks into three branches of different length, wire capacitance well above the pins
.subckt trunk3 DRV SNK1 SNK2 SNK3
R1 DRV n1 40
R2 n1 n2 40
R3 n2 fork 40
R4 fork a1 10
R5 a1 SNK1 10
R6 fork b1 30
R7 b1 SNK2 30
R8 fork c1 60
R9 c1 c2 60
R10 c2 SNK3 60
C1 n1 0 20f
C2 n2 0 20f
C3 fork 0 10f
C4 a1 0 2f
C5 SNK1 0 1f
C6 b1 0 6f
C7 SNK2 0 3f
C8 c1 0 8f
C9 c2 0 8f
C10 SNK3 0 4f
.ends
