* Supplies, reference and code inputs of the macro benches

* SUPPLIES
* The macro's supply is VDD alone; the reference's diode side and the output loads have their own.
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
VLOAD vload 0 {vdd}

* REFERENCE
* The 20 uA reference reaches IBIAS as a kit pfet mirror output on VDD.
IREF prefd 0 {iref}
XPREFD prefd prefd vref vref sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPREFO ibias prefd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CODE
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}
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
