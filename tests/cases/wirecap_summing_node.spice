* Summing node against its neighbours, with a piece inside the net and a piece to the ground
.subckt preamp_excerpt sum out vcm vss
Cs0 sum__n0 vss 3.5f
Cs1 sum__n1 out 0.25f
Cs2 vcm sum__n0 1.5f
Cs3 sum__n0 sum__n1 4f
Cs4 out__n0 vss 9f
Cs5 sum__n1 0 0.75f
Cs6 vss sum__n1 0.5f
Rs0 sum__n0 sum__n1 12
.ends preamp_excerpt
