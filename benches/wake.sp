Alyto woken by its sequencer, released after and before a CLK32 edge
.include ../ip/alyto.sp
.include seq_cosim.sp
.param code=16 tstop=740n
.param trel1=5.6n tup=330n trel2=410.65n
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}
.param iseed=1u

* SUPPLIES
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
VLOAD vload 0 {vdd}

* REFERENCE
IREF prefd 0 20u
XPREFD prefd prefd vref vref sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPREFO ibias prefd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CONTROLS
* CLK32 rises at 5 ns and every 31.25 ns after. The first release comes 0.6 ns after an edge,
* the second 0.6 ns before one (411.25 ns).
VCLK clksrc 0 PULSE(0 {vdd} 5n 100p 100p 15.525n 31.25n)
RCLK clksrc clk32 50
VPD pdsrc 0 PWL(0 {vdd} {trel1} {vdd} {trel1+100p} 0 {tup} 0 {tup+100p} {vdd} {trel2} {vdd} {trel2+100p} 0)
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

* MACRO AND START-UP SEED
XTOP vdd 0 ibias pd clk32 code0 code1 code2 code3 code4 ready ckp ckn divi divq tp tn alyto
ISEED tp tn dc 0 trrandom(2 10p 0 {iseed} 0)

* OUTPUT LOADS
XLDR ready 0 0 vload vload ldr sky130_fd_sc_hd__inv_1
XLDP ckp 0 0 vload vload ldp sky130_fd_sc_hd__inv_1
XLDN ckn 0 0 vload vload ldn sky130_fd_sc_hd__inv_1
XLDI divi 0 0 vload vload ldi sky130_fd_sc_hd__inv_1
XLDQ divq 0 0 vload vload ldq sky130_fd_sc_hd__inv_1
CLDR ready 0 10f
CLDP ckp 0 10f
CLDN ckn 0 10f
CLDI divi 0 10f
CLDQ divq 0 10f

.save v(tp) v(tn) v(ready) v(divi) v(ckp) i(vdd)
.tran 1p {tstop} 0 4p

* ACTIVE POWER
* Taken after READY in the second wake-up.
.meas tran idd_active avg i(vdd) from={trel2+260n} to={tstop}
.meas tran power_mw param='-idd_active*vdd*1000'

.control
run
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(tp) v(tn) v(ready) v(divi) v(ckp)
.endc
.end
