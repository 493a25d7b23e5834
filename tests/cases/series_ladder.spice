* a ladder of 1 ohm steps with a finger at each node, a net that reaches only a body, wiring capacitance of 3 fF to other nets, and a wrong value
.subckt ladder a b c vss
R1 a n1 1
R2 n1 n2 1
R3 n2 n3 1
R4 n3 n4 1
Rfloat0 n4 0 1e15
C1 n2 vss 1f
C2 n4 b 2f
C3 n1 n3 4f
X1 d1 g n1 vss sg13_lv_nmos w=5u l=0.13u
X2 d2 g n2 vss sg13_lv_nmos w=5u l=0.13u
X3 d3 g n3 vss sg13_lv_nmos w=5u l=0.13u
X4 d4 g n4 vss sg13_lv_nmos w=5u l=0.13u
X5 b vss vss rsil w=0.5u l=10u
R5 c cn 2
X6 d6 g s6 cn sg13_lv_nmos w=5u l=0.13u
.ends
.subckt garbled a vss
R1 a n1 1.2x
X1 d g n1 vss sg13_lv_nmos w=5u l=0.13u
.ends
