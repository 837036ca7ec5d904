* Continuation lines, comments and scale suffixes
.subckt format x y
+ vss
Cw0 x__n0 vss 1.5f
Cw1 x__n1
+ vss 2e-15
Cw2 y vss 0.003p
* Cw3 y vss 1p
Cw4 y__n0 vss 1.2fF
Cw5 x__n0 vss 500a
Cw6 y__n1 vss
+ 1E-15
Rw0 x__n0 x__n1 1.2k
.ends format
