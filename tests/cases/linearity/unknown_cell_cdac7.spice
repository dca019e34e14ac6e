* cdac7 with a unit of a kit that is not loaded
.subckt cdac7 TOP B5 B4 B3 B2 B1 B0 SHIELD
c5 TOP B5 24f
c4 TOP B4 12f
c3 TOP B3 6f
c2 TOP B2 3f
cbridge TOP mid 4f
c1 mid B1 6f
xc0 mid B0 nokit_cap w=2 l=2
cterm mid SHIELD 3f
.ends cdac7
