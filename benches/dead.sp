Alyto released with its reference off, so the tank never starts
.include ../ip/alyto.sp
.include seq_cosim.sp
.include drive.sp
.include loads.sp
.param code=16 iref=0 iseed=12.5u trel=5.6n tstop=450n

* CONTROLS
VCLK clksrc 0 PULSE(0 {vdd} 5n 100p 100p 15.525n 31.25n)
RCLK clksrc clk32 50
VPD pdsrc 0 PWL(0 {vdd} {trel} {vdd} {trel+100p} 0)
RPD pdsrc pd 50

* MACRO AND START-UP SEED
XTOP vdd 0 ibias pd clk32 code0 code1 code2 code3 code4 ready ckp ckn divi divq tp tn alyto
ISEED tp tn dc 0 trrandom(2 50p 0 {iseed} 0)

.save v(ready)
* KLU in transient decks only: it breaks .noise.
.options klu
.tran 1p {tstop} 0 20p
.meas tran ready_max_v max v(ready) from={trel} to={tstop}
.end
