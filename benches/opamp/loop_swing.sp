* loop_swing: phase margin of the follower with its output at 0.2, 0.9 and 1.6 V
xdut inp inn out ibias vdd vss opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 0.5
ibias ibias 0 100n
cload out 0 5p

* A DC shift in the feedback sets the output level while the loop stays a
* follower and the inputs stay at 0.5 V, as in loop_high
vprobe top out dc 0 ac 1
iprobe 0 top dc 0 ac 0
vshift top inn dc 0

.control
let levels = vector(3)
let levels[0] = 0.2
let levels[1] = 0.9
let levels[2] = 1.6
let margins = vector(3)
let k = 0
while k < 3
  let shift = levels[k] - 0.5
  alter vshift dc = $&shift
  alter vprobe acmag = 1
  alter iprobe acmag = 0

  * voltage injection, then current injection
  ac dec 50 1 100meg
  let tv = -v(out) / v(top)
  set first = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 50 1 100meg
  let ti = i(vprobe) / (1 - i(vprobe))
  let tv2 = {$first}.tv

  * Middlebrook's combination of the two
  let loopgain = (tv2 * ti - 1) / (tv2 + ti + 2)
  let magnitude = db(loopgain)
  let phase = 180 / pi * cph(loopgain)
  meas ac phase_at_ugb find phase when magnitude=0
  let margins[k] = 180 + phase_at_ugb
  let k = k + 1
end
let pm_02_deg = margins[0]
let pm_09_deg = margins[1]
let pm_16_deg = margins[2]
let pm_least_deg = vecmin(margins)
print pm_02_deg pm_09_deg pm_16_deg pm_least_deg
.endc
.end
