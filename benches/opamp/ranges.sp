* ranges: input common-mode range and output swing, by the follower's loop gain at 1 Hz
xdut inp inn out ibias vdd vss opamp
vss vss 0 0
vdd vdd vss {vdd}
vin inp vss 0.5
ibias ibias 0 100n
cload out 0 5p

* The feedback runs from out through the probe to top and through the shift
* to inn, so out = inp + vshift while the loop holds: the DC shift sets the
* output level apart from the inputs, as in loop_high.
vprobe top out dc 0 ac 1
vshift top inn dc 0.4

* Start every operating point near the held output level
.nodeset v(out)=0.9

.control
* Sweep the input common mode with out held 0.9 V above vss, then out with
* the inputs 0.5 V above vss, in steps of about 10 mV over the supply. The
* output sweep lowers vss, and vdd and vin with it, instead of raising out, so
* that out stays where the nodeset puts it; no element of the op-amp refers
* to ground. Voltage injection alone reads the loop gain at 1 Hz, because top
* drives only gates (both injections differ by under 1e-4 dB), and the tight
* tolerances hold the steep edges to 1e-4 dB where the default left 0.14 dB.
option reltol=1e-6 vntol=1e-9 klu
op
set first = $curplot
setplot const
let supply = {$first}.vdd - {$first}.vss
let steps = floor(supply / 10m + 0.5)
let points = steps + 1
let level = vector(points) * supply / steps
let gain_in = vector(points)
let gain_out = vector(points)
let held = 0.9
let nominal = 0.5
destroy all

let k = 0
while k < 2 * points
  if k < points
    let vcm = level[k]
    let shift = held - vcm
    let low = 0
  else
    let vcm = nominal
    let shift = level[k - points] - nominal
    let low = held - level[k - points]
  end
  alter vss dc = $&low
  alter vin dc = $&vcm
  alter vshift dc = $&shift
  ac lin 1 1 1
  let gain = db(-v(out) / v(top))
  if k < points
    let gain_in[k] = gain
  else
    let gain_out[k - points] = gain
  end
  destroy all
  let k = k + 1
end

* Two columns each, the level in V and the gain in dB, for the post script
setscale level
set wr_singlescale
wrdata ranges_input.txt gain_in
wrdata ranges_output.txt gain_out
echo "ranges: $&points points a sweep written"
.endc
.end
