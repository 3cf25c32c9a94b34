* a net of the project's own, not drawn or extracted: an H-tree of plain resistors to four sinks
.subckt htree_fo4 DRV SNK1 SNK2 SNK3 SNK4
r0 DRV n1 300
c0 n1 0 12f
r1 n1 n2 200
c1 n2 0 8f
r2 n1 n3 200
c2 n3 0 8f
r3 n2 SNK1 100
c3 SNK1 0 4f
r4 n2 SNK2 100
c4 SNK2 0 4f
r5 n3 SNK3 100
c5 SNK3 0 4f
r6 n3 SNK4 100
c6 SNK4 0 4f
.ends
