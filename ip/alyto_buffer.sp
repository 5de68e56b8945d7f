.subckt alyto_buffer TP TN PD PDB CKP CKN VDD VSS

* SUPPLY HEADER
* The header is 0.2 um long because a 0.15 um pfet leaks about 57 nA/um at ff and 85 C.
XMHEAD VSW PD VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.2 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48 $ 30 mV drop at the slow corner, long enough to stop leakage
XMRAIL VSW PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the switched rail at VSS, static

* INPUT COUPLING AND SELF-BIAS
XCP TP INP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, passes 85% of the tank swing to the gate
XCN TN INN sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, passes 85% of the tank swing to the gate
XRP INP MIDP VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ about 40 kohm, bias settles in a few ns, pole far below the band
XRN INN MIDN VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ about 40 kohm, bias settles in a few ns, pole far below the band

* FIRST STAGE
XMP1P MIDP INP VSW VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ gain stage, its gate is most of the tank load
XMN1P MIDP INP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ half the pfet, trip point near mid-rail
XMP1N MIDN INN VSW VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ gain stage, its gate is most of the tank load
XMN1N MIDN INN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ half the pfet, trip point near mid-rail

* OUTPUT STAGE
XMP2P CKP MIDP VSW VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ about 20 fF of divider clock gates, keepers and drains
XMN2P CKP MIDP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ same ratio as the first stage
XMP2N CKN MIDN VSW VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ about 20 fF of divider clock gates, keepers and drains
XMN2N CKN MIDN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ same ratio as the first stage

* CROSS-COUPLED KEEPERS
XMPXP CKP CKN VSW VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a quarter of the output stage, so it never holds against it
XMNXP CKP CKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ a quarter of the output stage, so it never holds against it
XMPXN CKN CKP VSW VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a quarter of the output stage, so it never holds against it
XMNXN CKN CKP VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ a quarter of the output stage, so it never holds against it

* POWER-DOWN CLAMPS
* Both outputs are parked low, which leaves the divider's first stage opaque.
XMCLIP INP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
XMCLIN INN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
XMCLOP CKP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
XMCLON CKN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load

.ends alyto_buffer
