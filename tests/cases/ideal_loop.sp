Ideal inverting loop for the buffer bench's loop arithmetic
* Node o: 20 kohm to ground and a 1 mS transconductor from node i, inverting. Node i: 100 fF to
* ground. Feedback 40 kohm from o to i. Broken at the resistor, the loop gain is
* gm (Ro || (R + Zi)) Zi / (R + Zi), with Zi = 1/(sC).
GM o 0 i 0 1m
RO o 0 20k
CI i 0 100f
RF o i 40k
IOUT 0 o dc 0 ac 1
IIN 0 i dc 0 ac 0
RREP rep0 rep1 40k
VREP0 rep0 0 dc 0 ac 1
VREP1 rep1 0 dc 0
.control
ac dec 20 1meg 10g
let zoo = v(o)
let zio = v(i)
alter @iout[acmag] = 0
alter @iin[acmag] = 1
ac dec 20 1meg 10g
let zoi = v(o)
let zii = v(i)
let zoo = ac1.zoo
let zio = ac1.zio
let g = i(vrep1)
* BENCH ARITHMETIC
let s = j(2*pi*frequency)
let zi = 1/(s*100f)
let zp = 20k*(40k+zi)/(20k+40k+zi)
let expected = 1m*zp*zi/(40k+zi)
let err = mag(loop - expected)/mag(expected)
meas ac err_max max err
.endc
.end
