* Coupling between the two nets of a pair, and within one net
.subckt coupling p q vss
Cw0 p__n0 vss 20f
Cw1 q__n0 vss 15f
Cw2 p__n0 q__n1 5f
Cw3 p__n0 p__n1 2f
Rw0 p__n0 p__n1 40
Rw1 q__n0 q__n1 40
.ends coupling
