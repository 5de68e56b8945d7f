* Spiral model with an unreadable value
.subckt spiral P1 P2 SUB
Ls P1 ns six.eight
Rs ns P2 13.06
Cf P1 P2 18.0f
C1 P1 n1 15.5f
R1 n1 SUB 6.63k
C2 P2 n2 23.0f
R2 n2 SUB 5.57k
.ends spiral
