* Tail bias mirror with power-down clamps
.subckt alyto_bias IBIAS PD VBN PDB VDD VSS

* PD INVERTER
XMPI PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the diode's gate switch
XMNI PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRROR DIODE
* The switch closes the diode's gate loop rather than carrying the reference, so no current and no
* drop sit across it once VBN has settled. In PD it opens and IBIAS rises to its source's compliance.
XMD IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two tail fingers at 10 uA each
XMSN IBIAS PDB VBN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ charges VBN's 1 pF in a few ns
XMSP IBIAS PD VBN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ conducts where the nfet's VGS is short at ss, cold

* VBN CLAMP
XMC VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds every tail leg off in PD
.ends alyto_bias
