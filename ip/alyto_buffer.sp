.subckt alyto_buffer TP TN PD PDB CKP CKN VDD VSS

* SUPPLY HEADERS
* Headers are 0.2 um long because a 0.15 um pfet leaks about 57 nA/um at ff and 85 C. The output
* stage has a rail of its own, so that its current can't reach the self-bias loop, while the first
* two stages share one rail and so one trip point, which lets the keepers hold an idle buffer apart.
XMHEAD1 VSW1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.2 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48 $ first and second stages
XMRAIL1 VSW1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the switched rail at VSS, static
XMHEAD2 VSW2 PD VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.2 nf=30 ad=13.05 as=13.92 pd=98.7 ps=105.28 $ its drop comes off the output stage's overdrive at 1.62 V
XMRAIL2 VSW2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the switched rail at VSS, static

* INPUT COUPLING AND SELF-BIAS
XCP TP INP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, passes 85% of the tank swing to the gate
XCN TN INN sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, passes 85% of the tank swing to the gate
XRP INP MIDP VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ about 40 kohm, bias settles in a few ns, pole far below the band
XRN INN MIDN VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ about 40 kohm, bias settles in a few ns, pole far below the band

* FIRST STAGE
XMP1P MIDP INP VSW1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ gain stage, its gate is most of the tank load
XMN1P MIDP INP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ half the pfet, trip point near mid-rail
XMP1N MIDN INN VSW1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ gain stage, its gate is most of the tank load
XMN1N MIDN INN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ half the pfet, trip point near mid-rail

* SECOND STAGE
* Small, because its gates load the first stage, which must swing near the rails at the top of the band.
XMP2P S2P MIDP VSW1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a third of the output stage
XMN2P S2P MIDP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same ratio as the first stage
XMP2N S2N MIDN VSW1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a third of the output stage
XMN2N S2N MIDN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same ratio as the first stage

* OUTPUT STAGE
* Each side passes three inversions, so it drives the opposite output and CKP stays in phase with TP.
XMP3P CKN S2P VSW2 VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ divider clock gates, the port's load and drains, about 40 fF
XMN3P CKN S2P VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=2 ad=0.6525 as=1.305 pd=5.08 ps=10.16 $ same ratio as the first stage
XMP3N CKP S2N VSW2 VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ divider clock gates, the port's load and drains, about 40 fF
XMN3N CKP S2N VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=2 ad=0.6525 as=1.305 pd=5.08 ps=10.16 $ same ratio as the first stage

* CROSS-COUPLED KEEPERS
* With no signal they hold the two sides apart, so the divider never sees both clocks high and runs
* free. They sit on the second stage, whose input idles at its own trip point.
XMPXP S2P S2N VSW1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a quarter of the second stage
XMNXP S2P S2N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPXN S2N S2P VSW1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a quarter of the second stage
XMNXN S2N S2P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* POWER-DOWN CLAMPS
* Both outputs are parked low, which leaves the divider's first stage opaque.
XMCLIP INP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
XMCLIN INN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
XMCLOP CKP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
XMCLON CKN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load

.ends alyto_buffer
