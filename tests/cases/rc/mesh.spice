* a loop of resistors between the driver and two sinks
.subckt mesh DRV SNK1 SNK2
R1 DRV a 100
R2 a b 150
R3 b SNK1 80
R4 DRV c 120
R5 c b 90
R6 c SNK2 60
R7 a c 200
C1 a 0 5f
C2 b 0 7f
C3 c 0 3f
C4 SNK1 0 2f
C5 SNK2 0 4f
.ends
