* cdac7 cut short
.subckt cdac7 TOP B5 B4 B3 B2 B1 B0 SHIELD
c5 TOP B5 32f
c4 TOP B4 16f
