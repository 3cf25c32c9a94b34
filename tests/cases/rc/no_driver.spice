.subckt no_driver IN SNK1
R1 IN SNK1 100
C1 SNK1 0 1f
.ends
