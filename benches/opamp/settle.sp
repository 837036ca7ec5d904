* settle: settling of the unity-gain follower after a 10 mV step
xdut inp out out ibias vdd vss opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 pwl(0 0.495 20u 0.495 20.001u 0.505)
ibias ibias 0 100n
cload out 0 5p

.control
* A 0.1% band of 10 mV is 10 uV, so hold the error and the step well under it
option reltol=1e-6 vntol=1e-9
tran 10n 60u 0 10n
let before = v(out)[0]
let final = v(out)[length(v(out)) - 1]
let moved = abs(final - before)
if moved lt 5m
  echo "settle: the output moved $&moved V of a 10 mV step"
  quit 1
end
let band = 1e-3 * moved
let error = abs(v(out) - final)
meas tran leave when error=$&band cross=last
* The last 10 us must lie inside the band, or the record never settled
if leave gt 50u
  echo "settle: the output left its band at $&leave s, 10 us before the end or later"
  quit 1
end
let settle_us = (leave - 20u) * 1e6
print settle_us
.endc
.end
