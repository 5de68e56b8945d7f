Ideal inverting loop for the buffer bench's loop measurement and arithmetic
* Node o: 20 kohm to ground and a 1 mS transconductor from node i, inverting. Node i: 100 fF to
* ground. Feedback 40 kohm from o to i. Broken at the resistor, the loop gain is
* gm (Ro || (R + Zi)) Zi / (R + Zi), with Zi = 1/(sC). The sources mirror the bench's; its two
* AC runs and its arithmetic go in place of the marked line, with its node names taken as o and i.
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
* BENCH MEASUREMENT AND ARITHMETIC
let s = j(2*pi*frequency)
let zi = 1/(s*100f)
let zp = 20k*(40k+zi)/(20k+40k+zi)
let expected = 1m*zp*zi/(40k+zi)
let err = mag(loop - expected)/mag(expected)
meas ac err_max max err
.endc
.end
