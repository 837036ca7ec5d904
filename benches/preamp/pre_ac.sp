* pre_ac: gain at 1 kHz and both cut-offs at each gain setting
.include source.inc
vin in 0 dc 0.5 ac 1

* KLU, as in the transient decks: on the extracted netlist at tt the three sweeps
* took 28 s against 78 s with Sparse, each beside a loaded machine, and the
* magnitudes agreed within 2e-5 of each other at every point
.option klu

.control
* Select each setting alone at the supply's level, sweep, and write the
* magnitude for the post script
op
let high = v(vdd)
set high = "$&high"
set wr_singlescale
set numdgt=15
set wr_vecnames
foreach setting 3 10 30
  alter v3 dc = 0
  alter v10 dc = 0
  alter v30 dc = 0
  alter v$setting dc = $high
  ac dec 20 10m 10meg
  let mag = abs(v(out))
  wrdata ac_{$setting}p.txt mag
  destroy all
end
echo "pre_ac: three sweeps written"
.endc
.end
