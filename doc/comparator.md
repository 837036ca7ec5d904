# Comparator

The comparator is the 1-bit quantiser of the first-order modulator, clocked at 256 kHz. It is a StrongARM latch with a PMOS input pair, because its inputs sit at the front end's 0.5 V common mode. A high clock resets the latch: four NMOS devices pull both pair drains (`d1`, `d2`) and both regeneration nodes (`x1`, `x2`) to `vss`, and the PMOS tail is off. On the falling edge the tail turns on, the pair charges `d1` and `d2` at rates set by the inputs, the PMOS cross pair passes the faster drain on to its `x` node, and the NMOS cross pair regenerates. One inverter buffers each `x` node into a NAND SR latch, which holds the decision through the next reset phase. Both `x` nodes sit low during reset, so both latch inputs are high and the latch holds. The buffers keep the latch's state off the regeneration nodes, so the stored decision does not move the threshold.

| port | direction | function |
|---|---|---|
| `inp`, `inn` | input | inputs, common mode 0.5 V |
| `clk` | input | clock; high resets, and a decision starts on the falling edge |
| `outp`, `outn` | output | latched decision, `outp` high when `inp` is above `inn` by more than the threshold |
| `vdd`, `vss` | supply | 1.8 V and ground |

No clock inverter sits inside the block, and it holds no ideal element. Every finger is its own instance of `sky130_fd_pr__nfet_01v8` or `sky130_fd_pr__pfet_01v8`, and no instance carries `m=`.

## Sized devices

`make comparator` sizes the block from `designs/comparator.toml` and `signoff/comparator.limits.toml`, and writes `build/comparator/sizing.json` and `build/cells/comparator.spice`. The committed copy is `cells/comparator.spice`. The sizes below come from the `make comparator` run at commit 93e794c.

| device | role | fingers | W/L per finger (um) | set by |
|---|---|---|---|---|
| MT | PMOS tail, gate on `clk` | 1 | 0.42/0.5 | step 6 |
| M1, M2 | PMOS input pair | 4 each | 1/1.3 | step 1 |
| M3, M4 | PMOS cross pair, sources on `d1`, `d2` | 2 each | 0.5/0.5 | step 2 |
| M5, M6 | NMOS cross pair | 2 each | 0.5/0.5 | step 2 |
| MC1, MC2 | neutraliser units, gate on an input, source and drain on the opposite pair drain | 2 each | 0.42/0.15 | step 5 |
| MR1, MR2 | NMOS reset of `d1`, `d2` | 1 each | 0.42/0.3 | design |
| MR3, MR4 | NMOS reset of `x1`, `x2` | 1 each | 0.42/0.15 | design |
| MBN1, MBP1, MBN2, MBP2 | buffer inverters on `x1` and `x2` | 1 each | 0.42/0.15 n, 0.84/0.35 p | design |
| MLN1 to MLN4, MLP1 to MLP4 | NAND SR latch | 1 each | 0.42/0.35 | design |

The pair's row is A A B B B B A A with a dummy at each end. Its outer strips are the tail, so the dummies sit on the tail with their gates at `vdd`. Every other device is drawn in twos that share their drain, each two an island of its own, and an odd finger alone. The netlist gives each finger `ad`, `as`, `pd` and `ps` for that drawing, with a 0.37 um strip shared by two fingers or owned by one. Both halves of the circuit then carry the same diffusion whatever the finger order. The layout must keep to this drawing, because an earlier netlist that gave `d1` 0.19 um2 more source diffusion than `d2` put the threshold 0.56 mV off. The threshold moves by about 20 mV per fF of capacitance on `d1` alone and 5.7 mV per fF on `x1`, so `d1` and `d2`, and `x1` and `x2`, must be wired with equal length, layer and neighbours. In the row A A B B B B A A the two `d1` strips lie 9.42 um apart and the two `d2` strips 3.14 um apart, so straps that join only each net's own strips would give `d1` about 0.5 fF more than `d2`, a systematic threshold of 6 to 10 mV.

## The seven steps

Each step prints its inputs and outputs. A run that ngspice cannot finish stops the sizer at the step that chose the device it names, or at the step that ran it. Every comparator row is a stretch row, so a missed row is printed with its numbers and the netlist is still written. The sizer's runs use the project's own benches, with the options of `[spice]` in `signoff/comparator.toml`, so they measure exactly what signoff measures.

1. Input pair. The pair's threshold sigma is A_VT sqrt(2)/sqrt(W L) with A_VT = 5.856 mV um from the kit's models. Four fingers of 1 um a side need L = 1.3 um for the pair's share of 3.7 mV (3.63 mV). The nfet model scales its mismatch by a factor that grows for small devices (1.5 at 1/0.5 um, 4.1 at 0.42/0.15 um), and the sizer applies it. The pfet model does not.
2. Cross pairs. A 10 mV offset is put on the gate of one device of each matched pair in turn (M1, M3, M5, MR1, MR3, and MC1 once there are units), and the `cmp_offset` bench finds the threshold shift. Without neutralisers M1's gain reads 1.000, which checks the method. M3 reads 0.102, M5 0.011, MR1 0.023 and MR3 0.002, so two cross-pair fingers of 0.5/0.5 um give 1.20 mV and 0.15 mV, the `d` resets 0.84 mV and the `x` resets 0.15 mV. The total is 3.92 mV against the 4 mV aim. Where no finger count reaches the aim, the count with the least total is kept.
3. Tail and reset devices come from the design file. MR1 and MR2 are 0.3 um long, because their threshold gain and the nfet factor make them the latch's largest offset term after the cross pair.
4. Buffers and SR latch come from the design file. The buffers' PMOS and every latch device are 0.35 um long. At 0.15 um their leakage at ff 85 C cost about 140 fJ a decision (334 fJ in all).
5. Neutralisers. `cmp_kick` runs at the three corners for every even unit count from 0 to 8 a side, and the count with the least worst kick is kept (2 units, 7.22 mV).
6. Energy. `cmp_decide` runs at `ss_hot`, once as drawn and once with 2 fF of wiring on each group of nets in turn (`d1` and `d2`, `x1` and `x2`, the tail, `clk`, `b1` and `b2`, `outp` and `outn`). The sum is held to 90% of the row, trying the tails 1/1, 0.42/1 and 0.42/0.5 um in turn. No tail holds it, so the one with the least estimate is kept, and step 5 runs again for it.
7. Check. Every bench runs at the three corners on the final netlist, and the offset sigma is predicted from the final threshold gains. `cmp_decide` also runs at ff 85 C, a crossing where leakage sets the energy, and its figure is printed (190.6 fJ).

| tail (um) | `ss_hot` as drawn | with the wiring allowance |
|---|---|---|
| 1/1 | 201.5 fJ | 246.6 fJ |
| 0.42/1 | 188.4 fJ | 232.7 fJ |
| 0.42/0.5 | 183.7 fJ | 228.6 fJ |

The allowance costs 13.5 fJ on `d1` and `d2`, 9.7 fJ on `x1` and `x2`, 2.5 fJ on the tail, 6.3 fJ on `clk`, 6.3 fJ on `b1` and `b2` and 6.7 fJ on `outp` and `outn`, each for 2 fF a net. On the pair drains this is 2 C vdd squared, because both charge to `vdd` and are reset in every cycle. With the allowance the estimate is over the 200 fJ row, so the extraction will decide the row, and the layout must keep these nets short.

## Testbenches

| bench | prints | method |
|---|---|---|
| `cmp_offset` | `vos_mv`, `hyst_mv` | two bisections, one after a stored 0 and one after a stored 1; `vos_mv` is their mean and `hyst_mv` the magnitude of their difference |
| `cmp_decide` | `tdecide_ns`, `energy_fj`, `wrong_decisions` | thresholds as in `cmp_offset`, then toggling decisions 1 mV past the worse threshold of each polarity, and 16 trials at 0.5, 1, 2 and 5 mV each side of the mean threshold |
| `cmp_kick` | `kick_mv`, `kick_small_mv`, `kick_cm_mv`, `kick_stiff_mv` | each input held by 1 pF through 1 GOhm, overdrives of 1, 5, 20, 50 and 200 mV each way |

Both threshold benches include `benches/comparator/threshold.inc`, which holds the clock, the input sources and the search. The inputs move differentially about 0.5 V. Each trial is one transient: a discarded decision at 100 mV sets the stored state, the input moves in the middle of the reset phase, and the trial decision is read 10 ns before the clock rises. A decision counts only when both outputs and both `x` nodes have split by half the supply, so an output that kept its stored state is never taken for a decision. The search covers 40 mV each side in 14 steps of 4.9 uV, and a threshold outside that range stops the run with an error.

The decision time runs from the clock's falling edge at half supply to the rising latch output at 90%, and the slowest of four toggling decisions is reported. The first decision of the run is left out. The energy is the charge from `vdd` over the four periods of those decisions plus `vdd` times the charge that the clock delivers while it is high, per decision, because an ideal source takes back on the falling edge what a CMOS driver spends. In `cmp_kick`, the kick is the peak change of `inp` - `inn` over the second cycle of each run. `kick_small_mv` is the worst at 1 and 5 mV, `kick_cm_mv` the worst change of either input alone, and `kick_stiff_mv` the differential kick with `inn` on an ideal source. These three have no row. The modulator will need them.

Every run uses `method=gear reltol=1e-5 chgtol=1e-16`. With the trapezoidal default, and with gear at the default `reltol`, decisions at 1 mV came out inverted or froze. With gear at `reltol=1e-4` and the default `chgtol` of 1e-14 C, the threshold read -0.886 mV where `reltol=1e-6` gave -0.564 mV, and two decisions at 0.5 mV came out wrong. With `chgtol=1e-16` the threshold of a mismatch sample still moved 20 uV from `reltol=1e-4` to 1e-5, and 2.5 uV from 1e-5 to 1e-6. `tests/test_comparator.py` holds that sample to a shift under 10 uV when `reltol` is cut tenfold, and the nominal netlist to right decisions at 0.25 mV each side.

A bench that cannot measure stops without printing its figure: a threshold outside the search range, or a decision whose output does not reach 90% of the supply within the half period.

## Figures

These figures come from `signoff run signoff/comparator.toml` at commit 93e794c, on the schematic, because the comparator has no layout yet. The offset sigma is over 40 fixed-seed mismatch samples at `tt`.

| row | `tt` | `ss_hot` | `ff_cold` | limit | state |
|---|---|---|---|---|---|
| offset sigma | 4.13 mV | | | 5 mV | met |
| decision time at 1 mV | 6.95 ns | 7.18 ns | 7.35 ns | 1000 ns | met |
| energy per decision | 167.3 fJ | 183.9 fJ | 147.3 fJ | 200 fJ | met |
| kickback | 7.16 mV | 6.85 mV | 7.18 mV | 1 mV | missed |
| hysteresis | 0.0049 mV | 0.0049 mV | 0.0049 mV | 0.5 mV | met |
| wrong decisions | 0 | 0 | 0 | 0 | met |
| kick at 1 and 5 mV (no row) | 2.27 mV | 2.55 mV | 1.88 mV | | |
| common-mode kick (no row) | 17.2 mV | 19.6 mV | 14.4 mV | | |
| kick with `inn` stiff (no row) | 17.2 mV | 19.6 mV | 14.4 mV | | |

The hysteresis reads one search step, which is the resolution of the two searches. The sizer predicts an offset sigma of 3.84 mV from its threshold gains, and the 40 samples give 4.13 mV. At 95%, the true sigma lies between 0.82 and 1.28 times a 40-sample estimate, so the two agree.

## Kickback

The row holds the kick to 1 mV at every overdrive from 1 to 200 mV, and the 200 mV overdrive sets it. At 0.5 V the pair is in weak inversion during reset and in strong inversion at the end of a decision, and at 200 mV the two halves end the decision far apart. The kick grows as about 0.03 times the overdrive. To meet 1 mV at 200 mV, the gate capacitance that switches would have to stay under about 5 fF, against about 36 fF of gate oxide in a pair sized for 4 mV. Neutralisers match the pair for small inputs, and at 200 mV they only add to the kick. These attempts were recorded.

| attempt | kick at 1 / 200 mV, worst corner | other rows | outcome |
|---|---|---|---|
| neutraliser units of 0.42/0.15 um, 0 to 16 a side (sizer runs on an earlier sizing with a 1/1.2 um pair, before commit e373401) | 2.7 to 0.94 / 6.66 to 6.81 mV | 14 units cut the kick at 1 and 5 mV to 0.94 mV but raised the energy at `ss_hot` to 223.5 fJ | the row is missed at every count |
| switches between the pair's drains and the latch, pair sources on `vdd` (study netlist) | 0.52 / 0.47 mV | offset 152 mV over 8 samples, because the pair never integrates | offset row lost |
| double tail: an NMOS first stage with a clocked tail and precharged drains, and a small PMOS StrongARM behind it (study netlist) | 0.04 / 0.77 mV | offset 5.85 mV over 16 samples, decision 170 ns at ff -40 C, energy at most 194 fJ | offset row lost; a larger first stage raised the 200 mV kick over 1 mV |

The two study netlists were simulated at the three corners with the same definitions as `cmp_kick` and `cmp_decide`, outside the project, and are not part of it. The double tail is the structural way to the kick row. It changes the architecture, and its offset needs a larger first stage with its neutralisers tuned again, so it is left for a revision that goes through the design review. Until then the row is listed on `signoff/pending` as `unmet:kickback` with its best figure.

With `inn` held stiff, the common-mode kick on `inp` arrives before the latch settles. In the study a decision at 1 mV of one polarity came out wrong at every corner, for the first cut and for every StrongARM attempt. The modulator must therefore not hold its reference side stiff, or must judge its decisions with its own kick in place.

## For the modulator

The comparator's rows hold both inputs alike. The modulator will drive them otherwise, and these cases, run on the schematic, must be judged by its own benches.

| case | effect |
|---|---|
| `inp` held by 1 pF through 100 kOhm, `inn` on an ideal source | threshold -4.86, -5.26 and -4.28 mV at `tt`, ss 85 C and ff -40 C (-2.44 mV with 2 pF) |
| `inn` held stiff, as a reference would be | a decision at 1 mV of one polarity came out wrong at every corner in the study |
| integrator at 0.3 to 0.4 V from the threshold | kick 12.1 mV at 400 mV and 21.6 mV at 800 mV at `tt`, beyond the bench's 200 mV |
| input common mode from 0.3 to 0.7 V | energy 197.7 fJ at 0.3 V and 159.1 fJ at 0.7 V at ss 85 C, against 172.4 fJ at 0.5 V |

These figures come from the review of the sizing at commit e373401 and were not run again on the present one.

## Open items

The layout, its DRC, LVS and extraction, the LEF, the datasheet and the Verilog-A model follow in issue 10, with the crossings study. signoff's `spec` check ends in "no binding row is measured by a bench" for this block, because every row is a stretch row. That stands as a `tool:` row on `signoff/pending`, and CI runs `kimta measured` after signoff, which fails unless every row of `signoff/comparator.limits.toml` has a number in signoff's report.
