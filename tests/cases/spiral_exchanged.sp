* Spiral model with the port branches exchanged
.subckt spiral P1 P2 SUB
Ls P1 ns 6.84n
Rs ns P2 13.06
Cf P1 P2 18.0f
C1 P1 n1 23.0f
R1 n1 SUB 5.57k
C2 P2 n2 15.5f
R2 n2 SUB 6.63k
.ends spiral
