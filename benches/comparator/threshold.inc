* Comparator stimulus and threshold search, included by cmp_offset and cmp_decide
vclk clk 0 pulse({vdd} 0 0.1u 1n 1n 1.952125u 3.90625u)
vinp inp 0 pwl(0 0.5 1u 0.5)
vinn inn 0 pwl(0 0.5 1u 0.5)

.control
* The first decision starts at 0.1 us, then one every period. The inputs sit
* at common +- x/2, so x is the differential input.
let period = 3.90625u
let first = 0.1u
let common = 0.5
let preset = 0.1
let range = 0.04
let steps = 14

* Each trial is one tran: a discarded decision at x = +-preset sets the stored
* state, x moves in the middle of the reset phase, and the trial decision is
* read 10 ns before the clock rises again
let change = first + 0.75 * period
let settled = change + 1n
let read = first + 1.5 * period - 10n
let positive = vector(6)
let negative = vector(6)
let positive[2] = change
let negative[2] = change
let positive[4] = settled
let negative[4] = settled

let th0 = 0
let th1 = 0
let stored = 0
while stored < 2
  let low = -range
  let high = range
  let step = 0
  while step < steps
    let middle = (low + high) / 2
    let positive[1] = common + (stored - 0.5) * preset
    let positive[3] = positive[1]
    let positive[5] = common + middle / 2
    let negative[1] = 2 * common - positive[1]
    let negative[3] = negative[1]
    let negative[5] = 2 * common - positive[5]
    alter @vinp[pwl] = positive
    alter @vinn[pwl] = negative
    tran 10n $&read
    let last = length(time) - 1
    let half = v(vdd)[last] / 2
    let one = (v(outp)[last] gt half) * (v(outn)[last] lt half) * (abs(v(xdut.x1)[last] - v(xdut.x2)[last]) gt half)
    if one
      let high = middle
    else
      let low = middle
    end
    destroy $curplot
    let step = step + 1
  end

  * A search that never left one end of its range has no threshold inside it,
  * so the run stops without a figure
  if (low eq -range) | (high eq range)
    echo "Error: threshold after a stored $&stored lies outside +-$&range V"
    quit 1
  end
  if stored eq 0
    let th0 = (low + high) / 2
  else
    let th1 = (low + high) / 2
  end
  echo "threshold after a stored $&stored: $&low to $&high V"
  let stored = stored + 1
end
.endc
