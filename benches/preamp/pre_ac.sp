* pre_ac: gain at 1 kHz and both cut-offs at each gain setting
.include source.inc
vin in 0 dc 0.5 ac 1

* No KLU here, unlike the transient decks: with KLU the extracted netlist's
* 10 pF magnitude at ff_cold came out 0.6% low from 5 Hz to 100 kHz against
* Sparse (sign-off runs at commits f2cc3c2 and 5d40a4f), while the other
* eight sweeps agreed within 6e-5. The cause was not found; an AC sweep has
* no Newton loop to correct an inexact solve, as a DC or transient run has.

.control
* Select each setting alone at the supply's level, sweep, and write the
* magnitude for the post script
* The supply's level is read from its source, because an operating point only
* for it took a quarter of pre_ac's time on the extracted netlist
let high = @vdd[dc]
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
