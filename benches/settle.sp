Alyto core in its tank for 1 us, amplitude and bias nodes after release
.include ../ip/spiral.sp
.include drive.sp
.param code=16 iref=20u iseed=12.5u trel=10n tstop=1000n

* POWER DOWN
VPD pdsrc 0 PWL(0 {vdd} {trel} {vdd} {trel+100p} 0)
RPD pdsrc pd 50

* TANK AND START-UP SEED
XLP tp vdd 0 spiral
XLN tn vdd 0 spiral
ISEED tp tn dc 0 trrandom(2 50p 0 {iseed} 0)

* MACRO BLOCKS
XBIAS ibias pd vbn pdb vdd 0 alyto_bias
XCORE tp tn vbn code0 code1 code2 code3 code4 vdd 0 alyto_core
XBUF tp tn pd pdb ckp ckn vdd 0 alyto_buffer
XDIV ckp ckn pd divi divq act vdd 0 alyto_div2

* OUTPUT LOADS
XLDI divi 0 0 vload vload ldi sky130_fd_sc_hd__inv_1
XLDQ divq 0 0 vload vload ldq sky130_fd_sc_hd__inv_1
XLDA act 0 0 vload vload lda sky130_fd_sc_hd__inv_1
CLDI divi 0 10f
CLDQ divq 0 10f
CLDA act 0 10f

.save v(tp) v(tn) v(vbn) v(xcore.leg4) v(xcore.xbank.x4) i(vdd)
* KLU in transient decks only: it breaks .noise.
.options klu
.tran 1p {tstop} 0 4p

* ENVELOPE AND SLOW NODES
* Each window is 10 ns, about 25 cycles, ending at the time in the name. Windows are typed out
* because .control can't read .param values.
.control
run
let swing = v(tp) - v(tn)
meas tran amp_40ns max swing from=30n to=40n
meas tran amp_100ns max swing from=90n to=100n
meas tran amp_150ns max swing from=140n to=150n
meas tran amp_250ns max swing from=240n to=250n
meas tran amp_500ns max swing from=490n to=500n
meas tran amp_1000ns max swing from=990n to=1000n
meas tran leg4_100ns avg v(xcore.leg4) from=90n to=100n
meas tran leg4_1000ns avg v(xcore.leg4) from=990n to=1000n
meas tran vbn_100ns avg v(vbn) from=90n to=100n
meas tran vbn_1000ns avg v(vbn) from=990n to=1000n
meas tran x4_100ns avg v(xcore.xbank.x4) from=90n to=100n
meas tran x4_1000ns avg v(xcore.xbank.x4) from=990n to=1000n
meas tran idd_100ns avg i(vdd) from=90n to=100n
meas tran idd_1000ns avg i(vdd) from=990n to=1000n
let settled_150ns = amp_150ns / amp_1000ns
let idd_100ns_ma = -idd_100ns * 1000
let idd_1000ns_ma = -idd_1000ns * 1000
print settled_150ns idd_100ns_ma idd_1000ns_ma
.endc
.end
