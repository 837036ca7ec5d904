* Behavioural op-amp with known range edges, for testing the ranges bench only
* The loop gain at 1 Hz is 90 dB, less 200 dB/V beyond 0.1 V inside each
* edge, in the input common mode v(inp, vss) and in the output level
* v(out, vss), with 20 dB at least. It is 70 dB at the edges: input 0.153 and
* 0.617 V, output 0.127 and 1.683 V, and linear in dB between the two sweep
* points that straddle each.
* gm drives an integrator, so at DC the loop holds inp = inn exactly and the
* dependence of gm on the levels adds nothing to the small signal; at 1 Hz
* the 1/(2 pi) nF capacitor is 1 GOhm, so the loop gain is gm times 1e9.
* Every element refers to vss, as the bench's output sweep lowers vss.
.subckt opamp inp inn out ibias vdd vss
bgm vss n1 i = 1e-9 * pow(10, max(20, 90 + min(0, min(200 * (v(inp, vss) - 0.253), 200 * (0.517 - v(inp, vss))))
+ + min(0, min(200 * (v(out, vss) - 0.227), 200 * (1.583 - v(out, vss))))) / 20) * (v(inp) - v(inn))
c1 n1 vss 0.1591549431n
eout out vss n1 vss 1
rbias ibias vss 1meg
rsupply vdd vss 1.2meg
.ends
