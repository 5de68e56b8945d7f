* A flat core with the pair's fingers both ways round, a dummy, a tail finger and a wrapped line
.subckt alyto_core TP TN VBN CODE0 CODE1 CODE2 CODE3 CODE4 VDD VSS
X3 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X23 tail tail tail VSS sky130_fd_pr__nfet_01v8 ad=0.70688 pd=5.165 as=93.56 ps=709.63 w=4.875 l=0.15
X28 tail TP TN VSS sky130_fd_pr__nfet_01v8 ad=0.70688 pd=5.165 as=0.70688 ps=5.165 w=4.875 l=0.15
X109 tail TN TP VSS sky130_fd_pr__nfet_01v8 ad=0.70688 pd=5.165 as=0.70688 ps=5.165 w=4.875 l=0.15
X158 TP TN tail VSS sky130_fd_pr__nfet_01v8 ad=0.70688 pd=5.165
+ as=0.70688 ps=5.165 w=4.875 l=0.15
X0 xbank_y4 TN sky130_fd_pr__cap_mim_m3_1 l=2.3 w=2.3
.ends
.subckt alyto_bias IBIAS PD VBN PDB VDD VSS
XMD TP TN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends
