* Alyto top: the leaf blocks and the two spirals
.include spiral.sp
.subckt alyto VDD VSS IBIAS PD CLK32 CODE0 CODE1 CODE2 CODE3 CODE4 READY CKP CKN DIVI DIVQ TP TN

* TANK
XLP TP VDD VSS spiral
XLN TN VDD VSS spiral

* ANALOG
XBIAS IBIAS PD VBN PDB VDD VSS alyto_bias
XCORE TP TN VBN CODE0 CODE1 CODE2 CODE3 CODE4 VDD VSS alyto_core
XBUF TP TN PD PDB CKP CKN VDD VSS alyto_buffer
XDIV CKP CKN PD DIVI DIVQ ACT VDD VSS alyto_div2

* SEQUENCER
* Defined by the bench: co-simulated RTL in transients, kit cells in power-down.
XSEQ CLK32 PD ACT READY VDD VSS alyto_seq
.ends alyto
