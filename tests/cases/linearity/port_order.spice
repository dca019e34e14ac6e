* cdac7 with B0 first
.subckt cdac7 TOP B0 B1 B2 B3 B4 B5 SHIELD
c5 TOP B5 32f
c4 TOP B4 16f
c3 TOP B3 8f
c2 TOP B2 4f
c1 TOP B1 2f
c0 TOP B0 1f
cterm TOP SHIELD 1f
.ends cdac7
