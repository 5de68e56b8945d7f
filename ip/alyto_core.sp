.include alyto_bank.sp

* One code bit: a local inverter pair loads CODE like a CMOS input, then sets the
* tail leg's gate (VBN or VSS), the bank switches' gate and the bank's bias line.
.subckt alyto_core_bit CODE VBN MID LOW LEG GATE BIAS VDD VSS

* INPUT INVERTERS
XIN1 OFF CODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XIP1 OFF CODE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet; 0.18 um cuts ff leakage 40 times
XIN2 ON OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XIP2 ON OFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

* TAIL LEG GATE
* VBN leaves both pass devices near threshold at ss and -40 C. At 1 um they took 200 ns to charge
* leg 4's gate after release, and the amplitude crept up with it.
XLN VBN ON LEG VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ leg 4 gate settled in 60 ns at slow_cold
XLP VBN OFF LEG VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries most of the charge at slow_cold
XLD LEG OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* BANK GATE
* The tank's common mode at 2f reaches the on switches' channels through Cu. The
* resistor lets the gate ride along with it, so VGS stays at VDD and not above.
XRG ON GATE VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ far above the gate's reactance at 2f

* BANK BIAS LINE
XBN MID OFF BIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XBP MID ON BIAS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XBD BIAS ON LOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends alyto_core_bit

.subckt alyto_core TP TN VBN CODE0 CODE1 CODE2 CODE3 CODE4 VDD VSS

* CROSS-COUPLED PAIR
* The pair is most of the fixed tank capacitance, so its width is set by the
* frequency at code 0 and the gm that comes with it is far above start-up needs.
XM1 TP TN TAIL VSS sky130_fd_pr__nfet_01v8 w=156 l=0.15 nf=32 ad=22.62 as=24.03 pd=165.3 ps=175.6 $ fixed capacitance
XM2 TN TP TAIL VSS sky130_fd_pr__nfet_01v8 w=156 l=0.15 nf=32 ad=22.62 as=24.03 pd=165.3 ps=175.6 $ fixed capacitance

* CODE-TRACKING TAIL
* Every finger is w=2 l=0.5, the bias diode's own finger, at 10 uA each.
XT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=90 ad=26.1 as=26.68 pd=206.1 ps=210.7 $ 90 fingers, about 0.94 mA
XT0 TAIL LEG0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 20 uA
XT1 TAIL LEG1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 40 uA
XT2 TAIL LEG2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 80 uA
XT3 TAIL LEG3 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ 160 uA
XT4 TAIL LEG4 VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86 $ 320 uA

* CODE BITS
XB0 CODE0 VBN MID LOW LEG0 GATE0 BIAS0 VDD VSS alyto_core_bit
XB1 CODE1 VBN MID LOW LEG1 GATE1 BIAS1 VDD VSS alyto_core_bit
XB2 CODE2 VBN MID LOW LEG2 GATE2 BIAS2 VDD VSS alyto_core_bit
XB3 CODE3 VBN MID LOW LEG3 GATE3 BIAS3 VDD VSS alyto_core_bit
XB4 CODE4 VBN MID LOW LEG4 GATE4 BIAS4 VDD VSS alyto_core_bit

* HALF-SUPPLY REFERENCE
* Four long nfet diodes hold MID near VDD/2 on nanoamps, well above the off leakage
* of the five bias-line switches that load it. The upper two are far stronger to
* make up for their body effect.
XD1 VDD VDD UPPER VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ body effect
XD2 UPPER UPPER MID VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ body effect
XD3 MID MID LOWER VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nA, not uA
XD4 LOWER LOWER VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nA, not uA

* ON-STATE BIAS LEVEL
* The on bias lines sit 45 mV above VSS, so the on switches hold VDD less 45 mV from gate to
* channel and the tank's 2f ripple stays inside the device rating. VBN turns it off in power-down.
XLS PLOW VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one tail finger, 10 uA
XLD PLOW PLOW VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode
XLM LOW PLOW VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the level resistor
XRL LOW VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4.5 $ about 4.5 kohm, 45 mV at 10 uA

* BANK
XBANK TP TN GATE0 GATE1 GATE2 GATE3 GATE4 BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 VSS alyto_bank

.ends alyto_core
