* Pairs on both sides of the 10 % limit
.subckt tolerance a b c d e g h j k vss
Rw0 a__n1 a__n2 12.5
Cw0 a__n1 vss 6f
Cw1 a__n2 vss 4f
Cw2 b vss 10.99f
Cw3 c vss 10f
Cw4 d__t0 vss 11.01f
Cw5 e vss 11f
Cw6 j vss 1.1f
Cw7 k vss 1f
Rw1 g h 100
.ends tolerance
