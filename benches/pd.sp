Alyto power-down current with the clock running
.include ../ip/alyto.sp
.include ../build/seq/alyto_seq_cells.spice
.param code=16 tstop=400n tfrom=200n
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}

* SUPPLIES
* The macro's supply is VDD alone; the reference's diode side and the output loads have their own.
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
VLOAD vload 0 {vdd}
VLOGIC vlogic 0 {vdd}

* REFERENCE
IREF prefd 0 20u
XPREFD prefd prefd vref vref sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPREFO ibias prefd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CONTROLS
VPD pdsrc 0 {vdd}
RPD pdsrc pd 50
VCLK clksrc 0 PULSE(0 {vdd} 5n 100p 100p 15.525n 31.25n)
RCLK clksrc clk32 50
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

* MACRO
XTOP vdd 0 ibias pd clk32 code0 code1 code2 code3 code4 ready ckp ckn divi divq tp tn alyto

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

* LOGIC SHARE
* A second sequencer on its own supply, with the same inputs, shows the logic's part of the total.
XSEQ clk32 pd 0 ready_alone vlogic 0 alyto_seq
CLDS ready_alone 0 10f

.save i(vdd) i(vlogic)
.tran 0.5n {tstop}
.meas tran idd_avg avg i(vdd) from={tfrom} to={tstop}
.meas tran ilogic_avg avg i(vlogic) from={tfrom} to={tstop}
.meas tran idd_ua param='-idd_avg*1e6'
.meas tran idd_logic_ua param='-ilogic_avg*1e6'
.end
