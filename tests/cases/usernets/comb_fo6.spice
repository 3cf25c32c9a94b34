* a net of the project's own, not drawn or extracted: a comb, a trunk of six sections with a short stub to a sink at each
.subckt comb_fo6 DRV SNK1 SNK2 SNK3 SNK4 SNK5 SNK6
r1 DRV t1 150
c1 t1 0 8f
r2 t1 t2 150
c2 t2 0 8f
r3 t2 t3 150
c3 t3 0 8f
r4 t3 t4 150
c4 t4 0 8f
r5 t4 t5 150
c5 t5 0 8f
r6 t5 t6 150
c6 t6 0 8f
rs1 t1 SNK1 50
cs1 SNK1 0 1f
rs2 t2 SNK2 50
cs2 SNK2 0 1f
rs3 t3 SNK3 50
cs3 SNK3 0 1f
rs4 t4 SNK4 50
cs4 SNK4 0 1f
rs5 t5 SNK5 50
cs5 SNK5 0 1f
rs6 t6 SNK6 50
cs6 SNK6 0 1f
.ends
