* Behavioural latched comparator, for testing the comparator testbenches only
.subckt comparator inp inn clk outp outn vdd vss vos=0 hyst=0 deadband=0 resolve=1 tau_p=10n tau_n=10n
+ cclk=0 rload=1e15 ckickp=0 ckickn=0 ckick=0 kick_up=0 kick_down=0 peak_p=1

* Copy the supply
* Every internal level comes from a B-source, so the cell draws nothing from
* vdd but rload and nothing from clk but the capacitors on it.
bhalf half vss v = v(vdd, vss) / 2
bhigh high vss v = v(vdd, vss)

* Compare against the threshold of the stored decision
* A stored 1 moves the threshold by -hyst, so hyst < 0 raises it.
* Inside the deadband the sample sits at half supply and neither side splits.
bcompare compare vss v = v(vdd, vss) * (0.5
+ + 0.5 * (v(inp, inn) - {vos} - {hyst} * (0.5 - (v(state, vss) > v(half, vss))) > {deadband})
+ - 0.5 * (v(inp, inn) - {vos} - {hyst} * (0.5 - (v(state, vss) > v(half, vss))) < -{deadband}))

* Track while clk is high, hold from the falling edge
strack compare sample clk half switch
csample sample vss 100f
bdifference difference vss v = v(inp, inn)
strackd difference held clk half switch
cheld held vss 100f

* Split the regeneration nodes while clk is low
bx1 x1 vss v = {resolve} * (v(sample, vss) > 1.5 * v(half, vss)) * v(vdd, vss) * max(0, 1 - 2 * v(clk, vss) / v(vdd, vss))
bx2 x2 vss v = {resolve} * (v(sample, vss) < 0.5 * v(half, vss)) * v(vdd, vss) * max(0, 1 - 2 * v(clk, vss) / v(vdd, vss))

* Latch the split, holding through reset
bset set vss v = v(x1, x2) - v(half, vss)
bclear clear vss v = v(x2, x1) - v(half, vss)
sset high state set vss switch
sclear state vss clear vss switch
cstate state vss 100f
rstate state vss 1e12

* Drive each output through its own time constant, outp to peak_p of the supply
* An unresolved cell leaves both outputs high, as a NAND latch with both
* inputs asserted would.
bdrivep drivep vss v = (1 - {resolve} + {resolve} * (v(state, vss) > v(half, vss))) * v(vdd, vss) * {peak_p}
bdriven driven vss v = (1 - {resolve} + {resolve} * (v(state, vss) < v(half, vss))) * v(vdd, vss)
rdrivep drivep outp {tau_p / 1p}
coutp outp vss 1p
rdriven driven outn {tau_n / 1p}
coutn outn vss 1p

* Load the supply and the clock
rload vdd vss {rload}
cclk clk vss {cclk}

* Kick the inputs from the clock and in step with the held overdrive
ckickp clk inp {ckickp}
ckickn clk inn {ckickn}
bkick kick vss v = v(held, vss) * (v(held, vss) > 0 ? {kick_up} : {kick_down}) * max(0, 1 - 2 * v(clk, vss) / v(vdd, vss))
ckick kick inp {ckick}

.model switch sw vt=0 vh=0 ron=1k roff=1e14
.ends
