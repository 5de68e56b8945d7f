Top-level current into a subcircuit's inner net
.subckt leg a
R1 a tail 1k
R2 tail 0 1k
.ends leg

VA a 0 1
XCORE a leg
ITAIL 0 xcore.tail dc 2m
.control
op
let v = v(xcore.tail)
echo tailrow $&v
.endc
.end
