* Six-turn spiral on high-resistivity silicon, seven-element model
.subckt spiral P1 P2 SUB
* SERIES BRANCH
Ls P1 ns 6.84n
Rs ns P2 13.06
Cf P1 P2 18.0f
* PORT 1 TO SUBSTRATE
C1 P1 n1 15.5f
R1 n1 SUB 6.63k
* PORT 2 TO SUBSTRATE
C2 P2 n2 23.0f
R2 n2 SUB 5.57k
.ends spiral
