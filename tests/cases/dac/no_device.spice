* a small array in the form of signoff extract's netlists
.subckt cdac5 TOP B3 B2 B1 B0 SHIELD
Cw0 SHIELD TOP 1.5e-14
Cw1 TOP untied_substrate 2.5e-15
Cw2 B3 TOP 4e-16
Cw3 mid untied_substrate 1e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cdac5
