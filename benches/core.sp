Alyto core in its tank, loaded by the buffer and divider
.include ../ip/spiral.sp
.include drive.sp
.param code=16 iref=20u iseed=12.5u trel=10n tstop=150n tsettle=100n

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

.save v(tp) v(tn) v(xcore.tail) v(xcore.xbank.x0) v(xcore.xbank.y0) v(xcore.xbank.x4) v(xcore.xbank.y4)
+ v(xcore.gate0) v(xcore.gate4) i(vdd)
* KLU in transient decks only: it breaks .noise.
.options klu
.tran 1p {tstop} 0 4p

.control
run
set wr_singlescale
set wr_vecnames
wrdata core.txt v(tp) v(tn)

* DEVICE STRESS
* Windows are typed out because .control can't read .param values; they match tsettle and tstop.
let pair_dg = abs(v(tp) - v(tn))
let pair_ds = v(tp) - v(xcore.tail)
let pair_sd = v(tn) - v(xcore.tail)
let switch0x = abs(v(xcore.xbank.x0) - v(xcore.gate0))
let switch0y = abs(v(xcore.xbank.y0) - v(xcore.gate0))
let switch4x = abs(v(xcore.xbank.x4) - v(xcore.gate4))
let switch4y = abs(v(xcore.xbank.y4) - v(xcore.gate4))
meas tran vmax_dg max pair_dg from=100n to=150n
meas tran vmax_ds max pair_ds from=100n to=150n
meas tran vmax_sd max pair_sd from=100n to=150n
meas tran vmax_tail max v(xcore.tail) from=100n to=150n
meas tran vmax_sw0x max switch0x from=100n to=150n
meas tran vmax_sw0y max switch0y from=100n to=150n
meas tran vmax_sw4x max switch4x from=100n to=150n
meas tran vmax_sw4y max switch4y from=100n to=150n
let vmax_dev_v = vecmax(vmax_dg)
foreach part vmax_ds vmax_sd vmax_tail vmax_sw0x vmax_sw0y vmax_sw4x vmax_sw4y
  if $part > vmax_dev_v
    let vmax_dev_v = $part
  end
end
print vmax_dev_v

* SUPPLY
meas tran idd_avg avg i(vdd) from=100n to=150n
let idd_ma = -idd_avg * 1000
print idd_ma
.endc
.end
