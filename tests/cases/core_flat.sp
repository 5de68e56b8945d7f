* A flat extraction of a core and a schematic bias cell, as a command bench's netlist holds them
.subckt alyto_core TP TN VBN CODE0 CODE1 CODE2 CODE3 CODE4 VDD VSS
X0 TP TN TAIL VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15
X1 xbank_x0 GATE0 xbank_y0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
C0 xbank_x0 VSS 0.8f
.ends
.subckt alyto_bias IBIAS PD VBN PDB VDD VSS
XMD IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends
