* First-order follower with a known time constant, for testing the settle bench only
* The output follows inp through 1 kOhm into 1 nF, and the bench's 5 pF load
* adds to the capacitor, so tau = 1 kOhm x 1.005 nF.
.subckt opamp inp inn out ibias vdd vss
ebuffer n1 0 inp 0 1
r1 n1 out 1k
c1 out 0 1n
rbias ibias 0 1meg
rsupply vdd 0 1.2meg
.ends
