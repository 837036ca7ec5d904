* pre_noise: input-referred noise at 1 kHz at 30 and 3 pF, and over the band at 30 pF
.include source.inc
vin in 0 dc 0.5 ac 1

.control
* The supply's level is read from its source, as in pre_ac, which spent a
* quarter of its time on the extracted netlist on an operating point only for it
let high = @vdd[dc]
set high = "$&high"
set wr_singlescale
set numdgt=15
set wr_vecnames
foreach setting 30 3
  alter v3 dc = 0
  alter v30 dc = 0
  alter v$setting dc = $high
  noise v(out) vin dec 20 10 100k
  setplot noise1
  wrdata noise_{$setting}p.txt onoise_spectrum inoise_spectrum
  destroy all
end
echo "pre_noise: two spectra written"
.endc
.end
