* psrr: supply rejection of the unity-gain follower at 1 kHz
xdut inp out out ibias vdd vss opamp
vdd vdd 0 dc {vdd} ac 1
vss vss 0 dc 0 ac 0
vin inp 0 0.5
ibias ibias 0 100n
cload out 0 5p

.control
* ripple on vdd
ac dec 20 100 10k
let rejection = -db(v(out))
meas ac psrr_vdd_1k_db find rejection at=1e3

* ripple on vss
alter vdd acmag = 0
alter vss acmag = 1
ac dec 20 100 10k
let rejection = -db(v(out))
meas ac psrr_vss_1k_db find rejection at=1e3
.endc
.end
