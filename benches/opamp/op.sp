* op: supply current of the unity-gain follower
xdut inp out out ibias vdd vss opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 0.5
ibias ibias 0 100n
cload out 0 5p

.control
op
let idd_ua = -i(vdd) * 1e6
print idd_ua
.endc
.end
