* loop_high: loop gain with the output near 1.2 V and the inputs at 0.5 V
xdut inp inn out ibias vdd vss opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 0.5
ibias ibias 0 100n
cload out 0 5p

* A 0.7 V shift in the feedback holds out at 1.2 V while the loop stays a
* follower; a resistive divider from out would add its own pole with the
* pair's input capacitance
vprobe top out dc 0 ac 1
iprobe 0 top dc 0 ac 0
vshift top inn dc 0.7

.control
op
let out_v = v(out)
print out_v

* voltage injection
ac dec 50 1 100meg
let tv = -v(out) / v(top)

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
meas ac ugb when magnitude=0
meas ac phase_at_ugb find phase when magnitude=0
let ugb_khz = ugb / 1e3
let pm_deg = 180 + phase_at_ugb
print ugb_khz pm_deg
.endc
.end
