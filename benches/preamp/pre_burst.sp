* pre_burst: recovery after 20 ms of 50 mV at 1 kHz, 30 pF selected
.include source.inc
* The second source starts 20 whole periods later in opposite phase, so the
* burst ends at 20 ms on a zero crossing
vin in stop sin(0.5 50m 1k 0 0 0)
vstop stop 0 sin(0 -50m 1k 20m 0 0)

* KLU halves the transient of the extracted netlist; .noise does not run with it, so
* it is set here and not in signoff's options
.option klu

.control
* Fifteen digits keep the time points apart where the steps shrink to 0.1 us
set wr_singlescale
set numdgt=15
set wr_vecnames
tran 10u 1.5 0 100u
let out = v(out)
wrdata burst.txt out
echo "pre_burst: record written"
.endc
.end
