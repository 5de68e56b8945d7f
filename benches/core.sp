Alyto core in its tank, loaded by the buffer and divider
.include ../ip/spiral.sp
.param code=16 trel=10n tstop=230n tsettle=170n
.param iseed=1u
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}

* SUPPLIES
VDD vdd 0 {vdd}
VREF vref 0 {vdd}

* REFERENCE
* The 20 uA reference is a kit pfet mirror on the macro's supply; its diode side has a supply of its own.
IREF prefd 0 20u
XPREFD prefd prefd vref vref sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPREFO ibias prefd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CONTROLS
VPD pdsrc 0 PWL(0 {vdd} {trel} {vdd} {trel+100p} 0)
RPD pdsrc pd 50
VC0 c0src 0 {bit0*vdd}
VC1 c1src 0 {bit1*vdd}
VC2 c2src 0 {bit2*vdd}
VC3 c3src 0 {bit3*vdd}
VC4 c4src 0 {bit4*vdd}
RC0 c0src code0 50
RC1 c1src code1 50
RC2 c2src code2 50
RC3 c3src code3 50
RC4 c4src code4 50

* TANK AND START-UP SEED
XLP tp vdd 0 spiral
XLN tn vdd 0 spiral
ISEED tp tn dc 0 trrandom(2 10p 0 {iseed} 0)

* MACRO BLOCKS
XBIAS ibias pd vbn pdb vdd 0 alyto_bias
XCORE tp tn vbn code0 code1 code2 code3 code4 vdd 0 alyto_core
XBUF tp tn pd pdb ckp ckn vdd 0 alyto_buffer
XDIV ckp ckn pd divi divq act vdd 0 alyto_div2

* OUTPUT LOADS
XLDI divi 0 0 vdd vdd ldi sky130_fd_sc_hd__inv_1
XLDQ divq 0 0 vdd vdd ldq sky130_fd_sc_hd__inv_1
XLDA act 0 0 vdd vdd lda sky130_fd_sc_hd__inv_1
CLDI divi 0 10f
CLDQ divq 0 10f
CLDA act 0 10f

.save v(tp) v(tn) v(xcore.tail) v(xcore.xbank.x0) v(xcore.xbank.y0) v(xcore.xbank.x4) v(xcore.xbank.y4)
+ v(xcore.gate0) v(xcore.gate4) i(vdd)
.tran 1p {tstop} 0 4p

* DEVICE STRESS
.meas tran vmax_dg max par('abs(v(tp)-v(tn))') from={tsettle} to={tstop}
.meas tran vmax_ds max par('max(v(tp),v(tn))-v(xcore.tail)') from={tsettle} to={tstop}
.meas tran vmax_tail max v(xcore.tail) from={tsettle} to={tstop}
.meas tran vmax_sw0 max par('max(abs(v(xcore.xbank.x0)-v(xcore.gate0)),abs(v(xcore.xbank.y0)-v(xcore.gate0)))') from={tsettle} to={tstop}
.meas tran vmax_sw4 max par('max(abs(v(xcore.xbank.x4)-v(xcore.gate4)),abs(v(xcore.xbank.y4)-v(xcore.gate4)))') from={tsettle} to={tstop}
.meas tran vmax_dev_v param='max(max(vmax_dg,vmax_ds),max(vmax_tail,max(vmax_sw0,vmax_sw4)))'

* SUPPLY
.meas tran idd_avg avg i(vdd) from={tsettle} to={tstop}
.meas tran idd_ma param='-idd_avg*1000'

.control
run
set wr_singlescale
set wr_vecnames
wrdata core.txt v(tp) v(tn)
.endc
.end
