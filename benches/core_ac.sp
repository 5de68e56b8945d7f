Alyto core alone at code 0 with the tail off, per-side tank capacitance at 2.6 GHz
.param fac=2.6e9

* TANK NODES
* Driven in antiphase about VDD, where the spirals' centre tap holds them.
VDD vdd 0 {vdd}
VP tp 0 dc {vdd} ac 0.5
VN tn 0 dc {vdd} ac 0.5 180

* CODE 0, TAIL OFF
VBN vbn 0 0
VC code 0 0

XCORE tp tn vbn code code code code code vdd 0 alyto_core

.ac lin 1 {fac} {fac}
.control
run
let admittance = -i(vp) / v(tp)
let c_side_ff = real(imag(admittance) / (2 * pi * frequency) * 1e15)
let rp_side_kohm = real(1 / real(admittance) / 1000)
print c_side_ff rp_side_kohm
.endc
.end
