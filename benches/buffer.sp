Alyto buffer self-bias loop, broken at the feedback resistor
.include ../ip/spiral.sp
.param ctank=460f

* SUPPLIES AND CONTROLS
VDD vdd 0 {vdd}
VLOAD vload 0 {vdd}
VPD pdsrc 0 0
RPD pdsrc pd 50
VPDB pdbsrc 0 {vdd}
RPDB pdbsrc pdb 50

* TANK
* Each input sees the spiral and the rest of the tank's capacitance at code 0 (2.74 GHz at tt).
XLP tp vdd 0 spiral
XLN tn vdd 0 spiral
CTP tp 0 {ctank}
CTN tn 0 {ctank}

* BUFFER AND ITS LOAD
XBUF tp tn pd pdb ckp ckn vdd 0 alyto_buffer
XDIV ckp ckn pd divi divq act vdd 0 alyto_div2
XLDI divi 0 0 vload vload ldi sky130_fd_sc_hd__inv_1
XLDQ divq 0 0 vload vload ldq sky130_fd_sc_hd__inv_1
XLDA act 0 0 vload vload lda sky130_fd_sc_hd__inv_1
CLDI divi 0 10f
CLDQ divq 0 10f
CLDA act 0 10f

* KEEPERS
* With no signal the keepers hold the second stage's outputs apart, as any imbalance leaves them.
* The nodeset picks that state rather than the balanced one, where both sit at their trip point.
.nodeset v(xbuf.s2p)={vdd} v(xbuf.s2n)=0

* INJECTION
* Currents into the first stage's output and input, one run each, give the impedance matrix of the
* two nodes with the loop closed. The bench can't cut the loop inside the cell, so the break at the
* resistor's output end is made in the arithmetic below.
IOUT 0 xbuf.midp dc 0 ac 1
IIN 0 xbuf.inp dc 0 ac 0

* RESISTOR REPLICA
* Same size as XRP in the buffer. Its series conductance is taken out of the matrix.
XRREP rep0 rep1 0 sky130_fd_pr__res_high_po w=0.35 l=40
VREP0 rep0 0 dc 0 ac 1
VREP1 rep1 0 dc 0

.control
ac dec 50 1meg 20g
let zoo = v(xbuf.midp)
let zio = v(xbuf.inp)
alter @iout[acmag] = 0
alter @iin[acmag] = 1
ac dec 50 1meg 20g
let zoi = v(xbuf.midp)
let zii = v(xbuf.inp)
let zoo = ac1.zoo
let zio = ac1.zio
let g = i(vrep1)

* LOOP OPENED AT THE RESISTOR
let det = zoo * zii - zoi * zio
let yoo = zii / det - g
let yoi = -zoi / det + g
let yio = -zio / det + g
let yii = zoo / det - g
let detn = yoo * yii - yoi * yio
let noo = yii / detn
let noi = -yoi / detn
let nio = -yio / detn
let nii = yoo / detn
let r = 1 / g

* TIAN'S TWO INJECTIONS
* Voltage injection in series at the break, then current injection into it, combined as
* 1/(1+T) = 1/(1+Tv) + 1/(1+Ti).
let tv = (noo - noi) / (nii - nio + r)
let ti = (nii + r - noi) / (noo - nio)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)

meas ac fc when loop_mag=1 fall=1
meas ac phase_fc find loop_deg at=fc
meas ac gain_low find loop_mag at=1meg
let pm_deg = 180 + phase_fc
let fc_mhz = fc / 1e6
let gain_db = db(gain_low)
let r_kohm = real(r[0]) / 1000
print pm_deg fc_mhz gain_db r_kohm
.endc
.end
