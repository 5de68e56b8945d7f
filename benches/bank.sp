Alyto MIM bank alone, differential admittance at 2.44 GHz
.include ../ip/alyto_bank.sp
.param code=0 fbank=2.44e9
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}

* TANK NODES
* Driven in antiphase about VDD, as the spirals' centre tap holds them.
VP tp 0 dc {vdd} ac 0.5
VN tn 0 dc {vdd} ac 0.5 180

* BIT DRIVES
* Gates at VDD when on; bias lines 45 mV above VSS when on and near VDD/2 when off, as the core drives them.
VG0 g0 0 {bit0*vdd}
VG1 g1 0 {bit1*vdd}
VG2 g2 0 {bit2*vdd}
VG3 g3 0 {bit3*vdd}
VG4 g4 0 {bit4*vdd}
VB0 bias0 0 {(1-bit0)*vdd/2+bit0*45m}
VB1 bias1 0 {(1-bit1)*vdd/2+bit1*45m}
VB2 bias2 0 {(1-bit2)*vdd/2+bit2*45m}
VB3 bias3 0 {(1-bit3)*vdd/2+bit3*45m}
VB4 bias4 0 {(1-bit4)*vdd/2+bit4*45m}

XBANK tp tn g0 g1 g2 g3 g4 bias0 bias1 bias2 bias3 bias4 0 alyto_bank

.ac lin 1 {fbank} {fbank}
.control
run
let admittance = -i(vp) / v(tp)
let c_side_ff = real(imag(admittance) / (2 * pi * frequency) * 1e15)
let rp_side_kohm = real(1 / real(admittance) / 1000)
let q = real(imag(admittance) / real(admittance))
print c_side_ff rp_side_kohm q
.endc
.end
