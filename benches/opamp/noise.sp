* noise: input-referred noise of the unity-gain follower at 1 kHz
xdut inp out out ibias vdd vss opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 dc 0.5 ac 1
ibias ibias 0 100n
cload out 0 5p

.control
* One frequency, because meas does not read noise plots
noise v(out) vin lin 1 1e3 1e3
setplot noise1
let vn_1k_nv = inoise_spectrum * 1e9
print vn_1k_nv
.endc
.end
