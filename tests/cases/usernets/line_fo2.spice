* a net of the project's own, not drawn or extracted: ten equal RC sections, a sink at the middle and one at the end
.subckt line_fo2 DRV SNK1 SNK2
r1 DRV n1 250
c1 n1 0 15f
r2 n1 n2 250
c2 n2 0 15f
r3 n2 n3 250
c3 n3 0 15f
r4 n3 n4 250
c4 n4 0 15f
r5 n4 n5 250
c5 n5 0 15f
r6 n5 n6 250
c6 n6 0 15f
r7 n6 n7 250
c7 n7 0 15f
r8 n7 n8 250
c8 n8 0 15f
r9 n8 n9 250
c9 n9 0 15f
r10 n9 SNK2 250
c10 SNK2 0 15f
r11 n5 SNK1 20
c11 SNK1 0 1f
.ends
