* extracted comparator, wiring only
.subckt comparator CLK INP INN Q QB VDD VSS
Cw0 INP VSS 3.0e-16
Cw1 INN INP 5.0e-17
Cw2 INN VSS 3.1e-16
Cw3 INP dip 2.0e-17
.ends
