* a netlist of the 6-bit array only
.subckt cdac6 TOP B4 B3 B2 B1 B0 SHIELD
c4 TOP B4 16f
c3 TOP B3 8f
c2 TOP B2 4f
c1 TOP B1 2f
c0 TOP B0 1f
cterm TOP SHIELD 1f
.ends cdac6
