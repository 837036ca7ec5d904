* Two input arrays and a feedback unit, each unit with its plates' overlap, and wiring from sum to out
.subckt units in sum out p30 p3 vss
Ca0 p30__n0 in 90f
Ca1 in p30__n1 42f
Cb0 p3 in__n2 44f
Cc0 sum__n0 out 41f
Cc1 out__n0 sum__n1 5f
Cd0 sum__n0 vss 7f
.ends units
