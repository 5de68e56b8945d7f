.subckt alyto_div2 CKP CKN PD DIVI DIVQ ACT VDD VSS

* Pfets are 0.18 um long wherever they can sit off across the whole supply in power-down, because
* at 0.15 um the kit's pfet leaks about 57 nA/um at ff and 85 C (1.4 nA/um at 0.18 um). The only
* 0.15 um pfets are first-stage data devices, each behind a clock pfet that is off in power-down.

* RELEASE DELAY
* Both buffer outputs leave power-down high and stay so until the buffer's keepers resolve (about
* 4 ns at tt), and with both clocks high both latches are transparent and the divider runs free.
* The divider is held reset and gated until 8 to 16 ns after PD falls (divider bench, release_ns),
* and the tank first swings 18 to 25 ns after release (crossings' wake runs): it is free before.
XRPD PD PDR VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ about 60 kohm, with the capacitor 12 ns
XCPD PDR VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF
XMPR1 PDRB PDR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ squares the slow ramp, small so its crowbar current is small
XMNR1 PDRB PDR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ squares the slow ramp, small so its crowbar current is small
XMPR2 PDD PDRB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the clock gates and the eight latch resets
XMNR2 PDD PDRB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the clock gates and the eight latch resets

* CLOCK GATING
* The buffer parks CKP and CKN both low in power-down, which would leave every pull-up stack of
* the first stage on. Gate the clocks locally so that both latches are opaque while PDD is high.
XMPGH GATE PDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ shared by both nfet clock drivers, one rises at a time
XMPCM CLKM CKN GATE VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rises through the header as fast as the nfet falls
XMNCM CLKM CKN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two nfet clock gates of the latch
XMNGM CLKM PDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMPCS CLKS CKP GATE VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rises through the header as fast as the nfet falls
XMNCS CLKS CKP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two nfet clock gates of the latch
XMNGS CLKS PDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMPCMB CLKMB CKP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two pfet clock gates of the latch
XMNCMB CLKMB CKP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two pfet clock gates of the latch
XMPCSB CLKSB CKN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two pfet clock gates of the latch
XMNCSB CLKSB CKN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two pfet clock gates of the latch

* DIVIDE BY TWO
XLI QQB QQ CLKM CLKMB PDD QI QIB VDD VSS alyto_div2_latch wn=2 wp=5 ld=0.15 wk=0.84 $ toggles at 3.8 GHz at ss, 1.62 V and -40 C
XLQ QI QIB CLKS CLKSB PDD QQ QQB VDD VSS alyto_div2_latch wn=2 wp=5 ld=0.15 wk=0.84 $ toggles at 3.8 GHz at ss, 1.62 V and -40 C

* QUADRATURE OUTPUTS
* Every latch node sees one small inverter, and NQ and NQB carry a copy of the clock gates that NI
* and NIB drive in the next stage, so the I/Q phase is set by the latches alone.
XMPNI NI QI VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.18 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ light load on the latch
XMNNI NI QI VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ light load on the latch
XMPNIB NIB QIB VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.18 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ light load on the latch
XMNNIB NIB QIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ light load on the latch
XMPNQ NQ QQ VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.18 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ light load on the latch
XMNNQ NQ QQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ light load on the latch
XMPNQB NQB QQB VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.18 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ light load on the latch
XMNNQB NQB QQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ light load on the latch
XMPOI DIVI NI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ kit inverter and 10 fF at 1.65 GHz
XMNOI DIVI NI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kit inverter and 10 fF at 1.65 GHz
XMPOQ DIVQ NQ VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ kit inverter and 10 fF at 1.65 GHz
XMNOQ DIVQ NQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kit inverter and 10 fF at 1.65 GHz
XMPDQ VDD NQ VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches the pfet clock gates on NI
XMNDQ VSS NQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the nfet clock gates on NI
XMPDQB VDD NQB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches the pfet clock gates on NIB
XMNDQB VSS NQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the nfet clock gates on NIB

* DIVIDE BY FOUR
XL4M Q4SB Q4S NIB NI PDD Q4M Q4MB VDD VSS alyto_div2_latch wn=0.42 wp=0.84 $ minimum, 1.65 GHz clock at most
XL4S Q4M Q4MB NI NIB PDD Q4S Q4SB VDD VSS alyto_div2_latch wn=0.42 wp=0.84 $ minimum, 1.65 GHz clock at most

* DIVIDE BY EIGHT
XL8M Q8SB Q8S Q4M Q4MB PDD Q8M Q8MB VDD VSS alyto_div2_latch wn=0.42 wp=0.84 $ minimum, 0.8 GHz clock at most
XL8S Q8M Q8MB Q4MB Q4M PDD Q8S Q8SB VDD VSS alyto_div2_latch wn=0.42 wp=0.84 $ minimum, 0.8 GHz clock at most

* ACTIVITY OUTPUT
XMPOA ACT Q8MB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ kit inverter and 10 fF at 400 MHz at most
XMNOA ACT Q8MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kit inverter and 10 fF at 400 MHz at most

.ends alyto_div2

* Transparent while CLK is high and CLKB low. PD forces Q low, and the keeper then sets QB.
.subckt alyto_div2_latch D DB CLK CLKB PD Q QB VDD VSS wn=1 wp=1.5 ld=0.18 wk=0.42

* WRITE QB FROM D
XMP1 XPB D VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={ld} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 QB CLKB XPB VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN2 QB CLK XNB VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN1 XNB D VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}

* WRITE Q FROM DB
XMP3 XP DB VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={ld} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP4 Q CLKB XP VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN4 Q CLK XN VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN3 XN DB VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}

* KEEPER
* Sized by wk, which the first stage raises to speed the rising edge.
XMPK1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w={wk} l=0.18 nf=1 ad={0.29*wk} as={0.29*wk} pd={2*(wk+0.29)} ps={2*(wk+0.29)}
XMNK1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a low level only
XMPK2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w={wk} l=0.18 nf=1 ad={0.29*wk} as={0.29*wk} pd={2*(wk+0.29)} ps={2*(wk+0.29)}
XMNK2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a low level only

* RESET
XMRST Q PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overrides the keeper's pfet at every corner

.ends alyto_div2_latch
