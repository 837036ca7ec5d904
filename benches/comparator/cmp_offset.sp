* cmp_offset: input offset and hysteresis, one mismatch sample per run
xdut inp inn clk outp outn vdd vss comparator
vdd vdd 0 {vdd}
vss vss 0 0
.include threshold.inc

.control
let vos_mv = (th0 + th1) / 2 * 1e3
let hyst_mv = abs(th1 - th0) * 1e3
print vos_mv hyst_mv
.endc
.end
