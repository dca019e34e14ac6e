* comparator, four fingers of M1 and one of each other noisy device
.subckt comparator CLK INP INN Q QB VDD VSS
X0 tail tail tail VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15
X1 dip INP tail VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15
X2 tail INP dip VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15
X3 din INN tail VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15
X4 outp outn lt VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X5 lt outp outn VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X6 VSS outn outp VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X7 outn outp VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X8 outp dip VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
X10 tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 dip VSS 1.8e-15
.ends comparator
