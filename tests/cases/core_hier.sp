* A schematic core with its bank as a subcircuit instance
.subckt alyto_core TP TN VBN CODE0 CODE1 CODE2 CODE3 CODE4 VDD VSS
XM1 TP TN TAIL VSS sky130_fd_pr__nfet_01v8 w=176 l=0.15 nf=32
XBANK TP TN GATE0 GATE1 GATE2 GATE3 GATE4 BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 VSS alyto_bank
.ends
.subckt alyto_bank TP TN G0 G1 G2 G3 G4 B0 B1 B2 B3 B4 VSS
XS0_0 x0 G0 y0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends
