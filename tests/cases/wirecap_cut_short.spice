* A subcircuit with no .ends
.subckt cut a b vss
Cw0 a vss 1.5f
Cw1 b vss 1.5f
