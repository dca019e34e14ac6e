* a small array in the form of signoff extract's netlists
.subckt cdac6 TOP B3 B2 B1 B0 SHIELD
X0 TOP B3 sky130_fd_pr__cap_mim_m3_1 l=3.06 w=3.06
X1 TOP B2 sky130_fd_pr__cap_mim_m3_1 l=3.06 w=3.06
X2 mid B1 sky130_fd_pr__cap_mim_m3_1 l=3.06 w=3.06
X3 mid B0 sky130_fd_pr__cap_mim_m3_1 l=3.06 w=3.06
X4 mid TOP sky130_fd_pr__cap_mim_m3_1 l=3.06 w=3.06
Cw0 SHIELD TOP 1.5e-14
Cw1 TOP untied_substrate 2.5e-15
Cw2 B3 TOP 4e-16
Cw3 mid untied_substrate 1e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cdac6
