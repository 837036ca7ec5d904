* cmrr: common-mode rejection of the unity-gain follower at 100 Hz
xdut inp inn out ibias vdd vss opamp
vdd vdd 0 {vdd}
vss vss 0 0
ibias ibias 0 100n
cload out 0 5p

* The same common-mode signal drives inp and sits in series with the
* feedback, so out carries only the common-mode error, Acm/(1 + Ad) of it
vin inp 0 dc 0.5 ac 1
vcommon inn out dc 0 ac 1

.control
ac dec 20 10 10k
let rejection = -db(v(out))
meas ac cmrr_100_db find rejection at=100
print cmrr_100_db
.endc
.end
