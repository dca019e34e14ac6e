* extracted comparator, wiring only
.subckt comparator CLK INP INN Q QB VDD VSS
Cw2 INN VSS 3.1e-16
.ends
