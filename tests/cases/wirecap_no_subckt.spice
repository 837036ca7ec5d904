* Elements with no subcircuit around them
Cw0 a vss 1.5f
Cw1 b vss 1.5f
