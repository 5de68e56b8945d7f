* Tail bias mirror with power-down clamps
.subckt alyto_bias IBIAS PD VBN PDB VDD VSS

* PD INVERTER
XMPI PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the series switch and the buffer
XMNI PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE INPUT
* Opened in power-down, so a reference fed from VDD stalls at its compliance and draws nothing.
XMS IBIAS PDB VBN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 20 uA at under 20 mV drop
XMD VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two tail fingers at 10 uA each

* VBN CLAMP
XMC VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds every tail leg off in PD
.ends alyto_bias
