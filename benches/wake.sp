Alyto woken by its sequencer, released after and before a CLK32 edge
.include ../ip/alyto.sp
.include seq_cosim.sp
.include drive.sp
.include loads.sp
* Code 12 is the nominal code, the one nearest 2.44 GHz at tt on the model.
.param code=12 iref=20u iseed=12.5u tstop=474n
.param trel1=5.6n tup=224.75n trel2=254.4n

* CONTROLS
* CLK32 rises at 5 ns and every 31.25 ns after. The first release comes 0.6 ns after an edge,
* the second 0.6 ns before one (255 ns). Each release is read up to 219 ns after it, where the
* figures' windows end.
VCLK clksrc 0 PULSE(0 {vdd} 5n 100p 100p 15.525n 31.25n)
RCLK clksrc clk32 50
VPD pdsrc 0 PWL(0 {vdd} {trel1} {vdd} {trel1+100p} 0 {tup} 0 {tup+100p} {vdd} {trel2} {vdd} {trel2+100p} 0)
RPD pdsrc pd 50

* MACRO AND START-UP SEED
XTOP vdd 0 ibias pd clk32 code0 code1 code2 code3 code4 ready ckp ckn divi divq tp tn alyto
ISEED tp tn dc 0 trrandom(2 50p 0 {iseed} 0)

.save v(tp) v(tn) v(ready) v(divi) v(ckp) i(vdd)
* KLU in transient decks only: it breaks .noise.
.options klu
* No row here reads the frequency to better than 0.1%, so the step is T/70 and not the core
* bench's T/100; the edges still set their own steps.
.tran 1p {tstop} 0 6p

.control
run
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(tp) v(tn) v(ready) v(divi) v(ckp) i(vdd)
.endc
.end
