* Behavioural op-amp with known figures, for testing the testbenches only
* Two stages of transconductance into R || C, referred to the global ground,
* with a known offset, input noise resistor, common-mode and supply gains.
.subckt opamp inp inn out ibias vdd vss
vos inp inpo dc 1m
rnoise inpo inpn 1meg
g1 0 n1 inpn inn 1.75u
gcommon 0 n1 inpn 0 0.0875n
gsupply 0 n1 vdd 0 1.75n
gground 0 n1 vss 0 17.5n
r1 n1 0 1g noisy=0
c1 n1 0 1p
g2 0 out n1 0 20u
r2 out 0 100k noisy=0
c2 out 0 5p
cin inn 0 1p
rbias ibias 0 1meg noisy=0
rsupply vdd 0 1.2meg noisy=0
.ends
