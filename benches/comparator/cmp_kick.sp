* cmp_kick: kickback onto inputs held by 1 pF through a large resistor
xdut inp inn clk outp outn vdd vss comparator
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse({vdd} 0 0.1u 1n 1n 1.952125u 3.90625u)
vsourcep sourcep 0 dc 0.5
vsourcen sourcen 0 dc 0.5
rholdp sourcep inp 1g
rholdn sourcen inn 1g
choldp inp 0 1p
choldn inn 0 1p

.control
* Results live in the constant plot, because each tran plot is destroyed
let period = 3.90625u
let first = 0.1u
let common = 0.5
let kick_mv = 0
let kick_small_mv = 0
let kick_cm_mv = 0
let kick_stiff_mv = 0
let overdrives = vector(10)
let overdrives[0] = 1m
let overdrives[1] = 5m
let overdrives[2] = 20m
let overdrives[3] = 50m
let overdrives[4] = 200m
let overdrives[5] = -1m
let overdrives[6] = -5m
let overdrives[7] = -20m
let overdrives[8] = -50m
let overdrives[9] = -200m

* The first decision is discarded. The second cycle is watched from 10 ns
* before its falling edge to 10 ns before the next one, and each change is
* taken from the level at the start of that window.
let start = first + period - 10n
let stop = start + period
let stiff = 0
while stiff < 2
  if stiff
    alter rholdn = 1
  end
  let case = 0
  while case < 10
    let overdrive = overdrives[case]
    let level = common + overdrive / 2
    alter vsourcep dc = $&level
    let level = common - overdrive / 2
    alter vsourcen dc = $&level
    tran 10n $&stop
    let window = time ge start
    let index = floor(length(time) * (1 - mean(window)) + 0.5)
    let differential = v(inp) - v(inn)
    let kick = vecmax(abs(differential - differential[index]) * window) * 1e3
    let common_kick = vecmax(abs(v(inp) - v(inp)[index]) * window) * 1e3
    let common_kick_n = vecmax(abs(v(inn) - v(inn)[index]) * window) * 1e3
    if stiff
      echo "inn stiff, overdrive $&overdrive V: kick $&kick mV"
      if kick gt kick_stiff_mv
        let kick_stiff_mv = kick
      end
    else
      echo "overdrive $&overdrive V: kick $&kick mV, inp $&common_kick mV, inn $&common_kick_n mV"
      if kick gt kick_mv
        let kick_mv = kick
      end
      if (abs(overdrive) le 5m) & (kick gt kick_small_mv)
        let kick_small_mv = kick
      end
      if common_kick gt kick_cm_mv
        let kick_cm_mv = common_kick
      end
      if common_kick_n gt kick_cm_mv
        let kick_cm_mv = common_kick_n
      end
    end
    destroy $curplot
    let case = case + 1
  end
  let stiff = stiff + 1
end
print kick_mv kick_small_mv kick_cm_mv kick_stiff_mv
.endc
.end
