* cdac7 with a capacitor that has no value, which ngspice takes as 0 F
.subckt cdac7 TOP B5 B4 B3 B2 B1 B0 SHIELD
c5 TOP B5 24f
c4 TOP B4 12f
c3 TOP B3 6f
c2 TOP B2 3f
cbridge TOP mid 4f
c1 mid B1 6f
c0 mid B0
cterm mid SHIELD 3f
.ends cdac7
