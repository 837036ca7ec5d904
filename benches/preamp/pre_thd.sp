* pre_thd: distortion of 10 mV peak to peak at 1 kHz and at 100 Hz, 30 pF selected
.include source.inc
vin in 0 dc 0.5 sin(0.5 5m {frequency})
.param frequency = 1k

* KLU halves the transient of the extracted netlist; .noise does not run with it, so
* it is set here and not in signoff's options
.option klu

.control
* A fixed step of 1/200 period gives the post script whole periods; the
* records are long enough for the mean to settle at the slowest corner
set wr_singlescale
set numdgt=15
set wr_vecnames
tran 5u 150m 0 5u
linearize v(out)
let out = v(out)
wrdata thd_1k.txt out
destroy all
alterparam frequency = 100
reset
tran 50u 400m 0 50u
linearize v(out)
let out = v(out)
wrdata thd_100.txt out
echo "pre_thd: two records written"
.endc
.end
