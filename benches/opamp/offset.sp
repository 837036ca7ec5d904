* offset: input offset of the unity-gain follower, one mismatch sample per run
xdut inp out out ibias vdd vss opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 0.5
ibias ibias 0 100n
cload out 0 5p

.control
op
let vos_mv = (v(out) - v(inp)) * 1e3
print vos_mv
.endc
.end
