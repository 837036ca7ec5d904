* loop: loop gain of the unity-gain follower by two injections
xdut inp inn out ibias vdd vss opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 0.5
ibias ibias 0 100n
cload out 0 5p

* Break the feedback wire between out (a) and inn (b)
vprobe inn out dc 0 ac 1
iprobe 0 inn dc 0 ac 0

.control
* voltage injection
ac dec 50 1 100meg
let tv = -v(out) / v(inn)

* current injection; the current from out into the junction is -i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1 100meg
let ti = i(vprobe) / (1 - i(vprobe))

* Middlebrook's combination of the two
let tv2 = ac1.tv
let loopgain = (tv2 * ti - 1) / (tv2 + ti + 2)
let magnitude = db(loopgain)
let phase = 180 / pi * cph(loopgain)
meas ac gain_at_1 find magnitude at=1
meas ac ugb when magnitude=0
meas ac phase_at_ugb find phase when magnitude=0
let gain_db = gain_at_1
let ugb_khz = ugb / 1e3
let pm_deg = 180 + phase_at_ugb
print gain_db ugb_khz pm_deg
.endc
.end
