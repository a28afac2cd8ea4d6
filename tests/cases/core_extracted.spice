* lna_core, extracted by Magic
* a short stand-in with known coupling: c2 to b1 is 0.3 fF and 200 aF in both orders
.subckt lna_core iref vcc vss b1 e1 x1 c1
+ b2 e2 x2 c2
X0 x1 b1 e1 vss npn13g2 nx=10
X1 c2 vcc x2 vss npn13g2 nx=10
C0 c2 b1 0.3f
C1 b1 c2 200a
C2 c2 vss 5.1f
C3 b1 x1 1.2f
C4 c1 b2 0.7f
.ends

.subckt other c2 b1
C0 c2 b1 9f
.ends
