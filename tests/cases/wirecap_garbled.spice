* A capacitor value that is no number
.subckt garbled a b vss
Cw0 a vss 1.5f
Cw1 b vss 1.2.3f
.ends garbled
