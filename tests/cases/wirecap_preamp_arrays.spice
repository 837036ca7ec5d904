* The preamplifier's arrays at 44 fF a unit, with 3 fF of wiring from sum to out
.subckt preamp in vcm vpark s3 s10 s30 out ibias vdd vss
Ca0 p30 in 1000f
Ca1 p30__n1 in__n0 320f
Cb0 p10 in 440f
Cc0 p3 in 132f
Cd0 sum out 44f
Cd1 sum__n2 out__n1 3f
Ce0 sum vss 9f
.ends preamp
