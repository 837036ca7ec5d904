* cmp_decide: decision time, energy per decision and wrong decisions
xdut inp inn clk outp outn vdd vss comparator
vdd vdd 0 {vdd}
vss vss 0 0
.include threshold.inc

.control
* Results live in the constant plot, because each tran plot is destroyed
let supply = 0
let half = 0
let tdecide_ns = 0
let energy_fj = 0
let wrong_decisions = 0

* Overdrive of 1 mV past the worse threshold of each polarity
let both = vector(2)
let both[0] = th0
let both[1] = th1
let upper = vecmax(both) + 1m
let lower = vecmin(both) - 1m
let centre = (th0 + th1) / 2

* Toggling decisions: a discarded one at -preset, then upper, lower, upper
* and so on. Decisions 2 to 5 are timed and their four periods give the
* energy, so the first decision at 1 mV is left out.
let count = 7
let positive = vector(4 * count - 2)
let positive[1] = common - preset / 2
let decision = 1
while decision < count
  let index = 4 * decision - 2
  let positive[index] = first + decision * period - period / 4
  let positive[index + 1] = positive[index - 1]
  let positive[index + 2] = positive[index] + 1n
  let positive[index + 3] = common + (upper * (decision % 2) + lower * (1 - decision % 2)) / 2
  let decision = decision + 1
end
let negative = positive
let negative[1] = 2 * common - positive[1]
let decision = 1
while decision < count
  let index = 4 * decision - 2
  let negative[index + 1] = 2 * common - positive[index + 1]
  let negative[index + 3] = 2 * common - positive[index + 3]
  let decision = decision + 1
end
alter @vinp[pwl] = positive
alter @vinn[pwl] = negative
let stop = first + 6 * period + 10n
tran 10n $&stop
let supply = v(vdd)[0]
let half = supply / 2
let rising = 0.9 * supply

* Clock falling edge at half supply to the rising latch output at 90%
let slowest = 0
let decision = 2
while decision < 6
  let before = first + decision * period - 10n
  let clock_edge = 0
  let output_edge = 0
  meas tran clock_edge when v(clk)=$&half fall=1 td=$&before
  if decision % 2
    meas tran output_edge when v(outp)=$&rising rise=1 td=$&clock_edge
  else
    meas tran output_edge when v(outn)=$&rising rise=1 td=$&clock_edge
  end
  * A failed measure leaves its vector at zero, so a delay that is not
  * positive or longer than the half period stops the run without a figure
  let delay = output_edge - clock_edge
  if (clock_edge le 0) | (delay le 0) | (delay gt period / 2)
    echo "Error: decision $&decision did not reach 90% of the supply within the half period"
    quit 1
  end
  if delay gt slowest
    let slowest = delay
  end
  echo "decision $&decision: $&delay s"
  let decision = decision + 1
end
let tdecide_ns = slowest * 1e9

* Energy from vdd over four periods, and from the clock while it is high
let start = first + 2 * period
let stop = start + 4 * period
meas tran supply_charge integ i(vdd) from=$&start to=$&stop
let clock_charge = 0
let decision = 2
while decision < 6
  let rise = first + decision * period + period / 2
  let fall = first + (decision + 1) * period
  meas tran high_charge integ i(vclk) from=$&rise to=$&fall
  let clock_charge = clock_charge - high_charge
  let decision = decision + 1
end
let energy_fj = supply * (clock_charge - supply_charge) / 4 * 1e15
echo "clock share $&supply * $&clock_charge / 4 J"
destroy $curplot

* Wrong decisions: after a stored 0 and after a stored 1, at 0.5, 1, 2 and
* 5 mV each side of the mean threshold. Each trial follows a discarded
* decision at +-preset, and an unresolved output counts as wrong.
let offsets = vector(4)
let offsets[0] = 0.5m
let offsets[1] = 1m
let offsets[2] = 2m
let offsets[3] = 5m
let trials = 16
let levels = vector(2 * trials)
let expected = vector(trials)
let trial = 0
while trial < trials
  let stored = floor(trial / 8)
  let side = 2 * (trial % 2) - 1
  let levels[2 * trial] = (2 * stored - 1) * preset
  let levels[2 * trial + 1] = centre + side * offsets[floor(trial / 2) % 4]
  let expected[trial] = trial % 2
  let trial = trial + 1
end
let positive = vector(8 * trials - 2)
let positive[1] = common + levels[0] / 2
let step = 1
while step < 2 * trials
  let index = 4 * step - 2
  let positive[index] = first + step * period - period / 4
  let positive[index + 1] = common + levels[step - 1] / 2
  let positive[index + 2] = positive[index] + 1n
  let positive[index + 3] = common + levels[step] / 2
  let step = step + 1
end
let negative = 2 * common - positive
let negative[0] = 0
let step = 1
while step < 2 * trials
  let negative[4 * step - 2] = positive[4 * step - 2]
  let negative[4 * step] = positive[4 * step]
  let step = step + 1
end
alter @vinp[pwl] = positive
alter @vinn[pwl] = negative
let stop = first + 2 * trials * period
tran 10n $&stop
let trial = 0
while trial < trials
  let moment = first + (2 * trial + 1.5) * period - 10n
  let index = floor(length(time) * mean(time le moment) + 0.5) - 1
  let one = (v(outp)[index] gt half) * (v(outn)[index] lt half) * (abs(v(xdut.x1)[index] - v(xdut.x2)[index]) gt half)
  let zero = (v(outn)[index] gt half) * (v(outp)[index] lt half) * (abs(v(xdut.x1)[index] - v(xdut.x2)[index]) gt half)
  let level = levels[2 * trial + 1]
  if (one eq 0) & (zero eq 0)
    let wrong_decisions = wrong_decisions + 1
    echo "trial $&trial at $&level V: unresolved"
  else
    if one ne expected[trial]
      let wrong_decisions = wrong_decisions + 1
      echo "trial $&trial at $&level V: wrong"
    end
  end
  let trial = trial + 1
end
print tdecide_ns energy_fj wrong_decisions
.endc
.end
