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

`make comparator` sizes the block from `designs/comparator.toml` and `signoff/comparator.limits.toml`, and writes `build/comparator/sizing.json` and `build/cells/comparator.spice`. The committed copy is `cells/comparator.spice`. The sizes below come from the `make comparator` run at commit 8854598.

| device | role | fingers | W/L per finger (um) | set by |
|---|---|---|---|---|
| MT | PMOS tail, gate on `clk` | 1 | 0.42/0.5 | step 6 |
| M1, M2 | PMOS input pair | 4 each | 1/1.3 | step 1 |
| M3, M4 | PMOS cross pair, sources on `d1`, `d2` | 2 each | 0.5/0.5 | step 2 |
| M5, M6 | NMOS cross pair | 2 each | 0.5/0.5 | step 2 |
| MC1, MC2 | neutraliser units, gate on an input, source and drain on the opposite pair drain | 0 each | 0.42/0.15 | step 6 |
| MR1 to MR4 | NMOS reset of `d1`, `d2`, `x1`, `x2` | 1 each | 0.42/0.15 | design |
| MBN1, MBP1, MBN2, MBP2 | buffer inverters on `x1` and `x2` | 1 each | 0.42/0.15 n, 0.42/0.35 p | design |
| MLN1 to MLN4, MLP1 to MLP4 | NAND SR latch | 1 each | 0.42/0.35 | design |

The netlist is trimmed against the first drawn block (commit 3f057e0). The neutraliser units are bought only inside the energy budget (step 6), the resets of `d1` and `d2` are 0.15 um long instead of 0.3 um, and the buffer PMOS is 0.42 um wide instead of 0.84 um. On the schematic this took the energy at `ss_hot` from 212.9 to 166.5 fJ (see "Figures").

The netlist gives each finger `ad`, `as`, `pd` and `ps` as the floorplan draws it, with a 0.37 um strip shared by two fingers or owned by one (`kimta.layout.compact.finger_shares`). Each quad row is one island (`d1` A `tail` B `d2` B `tail` A `d1`, and its mirror image in `d2` and `d1`), so each drain owns two end strips in one row and shares the middle strip of the other. Every other device is an island of its own with its sources outermost. An earlier netlist that gave `d1` 0.19 um2 more source diffusion than `d2` put the threshold 0.56 mV off, so both halves must carry the same diffusion and the same wiring.

## The seven steps

Each step prints its inputs and outputs. A run that ngspice cannot finish stops the sizer at the step that chose the device it names, or at the step that ran it. Every comparator row is a stretch row, so a missed row is printed with its numbers and the netlist is still written. The sizer's runs use the project's own benches, with the options of `[spice]` in `signoff/comparator.toml`, so they measure exactly what signoff measures. Every run also carries the wire capacitances of the stored extraction in `[wiring]` of the design file (see "Wiring and the neutraliser trim" below).

1. Input pair. The pair's threshold sigma is A_VT sqrt(2)/sqrt(W L) with A_VT = 5.856 mV um from the kit's models. Four fingers of 1 um a side need L = 1.3 um for the pair's share of 3.7 mV (3.63 mV). The nfet model scales its mismatch by a factor that grows for small devices (1.5 at 1/0.5 um, 4.1 at 0.42/0.15 um), and the sizer applies it. The pfet model does not.
2. Cross pairs. A 10 mV offset is put on the gate of one device of each matched pair in turn (M1, M3, M5, MR1, MR3, and MC1 once there are units), and the `cmp_offset` bench finds the threshold shift. Without neutralisers and without wiring, M1's gain read 1.000, which checks the method. With the stored wiring it reads 0.998, and with the wiring of commit 3915ee3 it read 1.002, which `tests/test_comparator.py` keeps as a listed miss. M3 reads 0.078 and M5 0.007, so two cross-pair fingers of 0.5/0.5 um give 0.92 and 0.09 mV. The total is 3.74 mV against the 4 mV aim. Where no finger count reaches the aim, the count with the least total is kept.
3. Tail and reset devices come from the design file. All four resets are 0.42/0.15 um. Their threshold gains are 0.0005 (MR1) and 0.0010 (MR3), so with the nfet factor they add 0.04 and 0.08 mV.
4. Buffers and SR latch come from the design file. The buffers' PMOS and every latch device are 0.35 um long. At 0.15 um their leakage at ff 85 C cost about 140 fJ a decision (334 fJ in all).
5. Neutralisers. `cmp_kick` runs at the three corners for every even unit count from 0 to 8 a side, with the tail that step 6 chose at 0 units. The units cut the kick at 1 and 5 mV (3.34 mV at 0 units, 2.17 mV at 8) and barely move the worst kick, which the 200 mV overdrive sets (8.10 mV at 0, 7.91 mV at 8).
6. Energy. `cmp_decide` runs at `ss_hot` with the stored wiring, and once more with an allowance of 0.5 fF on each group of nets in turn (`d1` and `d2`, `x1` and `x2`, the tail, `clk`, `b1` and `b2`, `outp` and `outn`), which covers what the next draw may add. The tail is chosen first, at 0 units, trying 1/1, 0.42/1 and 0.42/0.5 um until one holds 90% of the row. Then each unit count's energy is run, and the count with the least kick at 1 and 5 mV among those inside the budget is kept. Steps 5 and 6 share the budget, so a unit is bought only for the small-overdrive kick and only inside it. No tail and no count holds 180 fJ, so the 0.42/0.5 um tail (316.2 fJ with the allowance) and 0 units are kept, and the sizer prints both misses.
7. Check. Every bench runs at the three corners on the final netlist with the stored wiring, and the offset sigma is predicted from the final threshold gains (3.73 mV). `cmp_decide` also runs at ff 85 C, a crossing where leakage sets the energy, and its figure is printed (315.3 fJ).

| tail (um) | `ss_hot` with the stored wiring | with the allowance as well |
|---|---|---|
| 1/1 | 323.4 fJ | 334.2 fJ |
| 0.42/1 | 309.1 fJ | 319.9 fJ |
| 0.42/0.5 | 305.3 fJ | 316.2 fJ |

| units a side | kick at 1 and 5 mV | worst kick | energy at `ss_hot` with the allowance |
|---|---|---|---|
| 0 | 3.34 mV | 8.10 mV | 316.2 fJ |
| 2 | 2.99 mV | 8.02 mV | 324.4 fJ |
| 4 | 2.68 mV | 7.97 mV | 331.2 fJ |
| 6 | 2.41 mV | 7.94 mV | 338.0 fJ |
| 8 | 2.17 mV | 7.91 mV | 344.9 fJ |

These come from the `make comparator` run at commit 8854598. Each two units a side cost about 7 fJ.

The allowance of 0.5 fF costs 3.0 fJ on `d1` and `d2`, 2.4 fJ on `x1` and `x2`, 0.6 fJ on the tail, 1.6 fJ on `clk` and 1.6 fJ on `b1` and `b2` and on `outp` and `outn`. On the pair drains this is 2 C vdd squared, because both charge to `vdd` and are reset in every cycle.

## Layout

`make comparator-cells` draws the block from the sizing of `make comparator` with its own floorplan (`kimta/layout/compact.py`), because a dynamic block pays for every fF of wire on every decision. The block is two halves mirrored about a vertical axis. Each device of the left half is drawn once as a cell of its own, and its twin in the right half is that cell mirrored, so every pair net has a mirror image of its devices.

| rows, top to bottom | devices | drawing |
|---|---|---|
| quad | M1, M2 | two rows on the axis, A B B A over B A A B, each one island |
| PMOS row | MT on the axis, then M3, MLP4, MLP3, MBP1 outward | in the n-well that the guard ring closes |
| NMOS row | MR3, MR1, M5, MLN4, MLN3, MBN1 outward | in a p-tap ring on `vss` |

The PMOS and NMOS rows are drawn as columns, listed from the axis outward in `[cell.comparator]` of the design file, and the devices of one column share their gate. An li strap joins the gate heads below each PMOS device to those above the NMOS device beneath, across the top side of the p-tap ring, which is bare tap so that li and met1 may cross it. The sources on `vss` drop straight onto the ring. Every other net is a met2 track in one of the channels between the rows, reached by met1 from each strip and gate pad and by a met3 riser where it has tracks in two channels. No net runs to a trunk, and only the `vdd` track spans the block, to reach the guard ring at both sides. A gate is reached from the channel below the PMOS row where its pad keeps clear of the strips that pass it, so the cross pair, buffer, resets and one latch device of each half are wired below the PMOS row and only `b1` and `b2` need the channel above it. Each net of a pair takes the track after its twin where the two overlap, so that both lie beside the same neighbours.

The block is 28.66 x 18.94 um (542.8 um2 in the sign-off run at commit 8439915), against 3,021 um2 for the stacked rows of commit 3f057e0. `make inspect` finds the n-tap guard ring on `vdd` around every gate, one p-tap ring on `vss` around every NMOS gate and no PMOS gate, the centroids of M1 and M2 within 5 nm, and every other device within 5 nm of its twin's mirror image about the quad's axis (MT of its own). `tests/test_mirror.py` keeps a per-half device shifted by 0.5 um, a quad with two fingers swapped and the NMOS ring taken out as cases that must fail.

These are the wire capacitances of the extraction of the sign-off run at commit 8439915. The wire of each net comes from `kimta wiring`, which leaves out its share to the inputs, and the difference of each pair from `make wirecap`, which counts every capacitor on the net.

| net | wire | net | wire | difference |
|---|---|---|---|---|
| `d1` | 5.79 fF | `d2` | 5.96 fF | 3.0% |
| `x1` | 9.90 fF | `x2` | 9.43 fF | 5.0% |
| `b1` | 2.74 fF | `b2` | 2.74 fF | 0.0% |
| `outn` | 6.68 fF | `outp` | 6.60 fF | 1.2% |
| `sn` | 1.04 fF | `sp` | 1.11 fF | |
| `tail` | 4.37 fF | `clk` | 4.18 fF | |
| `inp` | 4.83 fF | `inn` | 4.97 fF | 3.0% |

In all the twelve switching nets carry 64 fF, against 26 to 31 fF on each in the stacked rows. Each input couples to its own drain more than to the other one (`inp` to `d1` 0.53 fF, to `d2` 0.11 fF, `inn` to `d2` 0.84 fF, to `d1` 0.39 fF), because each drain's track in the channel below the quad runs between the quad's inputs.

## Wiring and the neutraliser trim

The sizer's runs carry the wiring of a stored extraction. `kimta wiring` reads an extracted netlist and prints the `[wiring]` table: each node's wire capacitance to `vss`, with its share to the inputs left out, and each input's capacitance to each pair drain. The terms in `designs/comparator.toml` come from `signoff extract` of the mirrored block drawn at commit 1008d20, whose sizing still rested on the terms of the stacked rows. CI sizes and draws from these stored terms, and never from a new extraction.

One iteration of size, draw and extract was run. The sizer ran on the stored terms (commit 8854598), which left every size as it was, and the block was drawn again with each pair's tracks side by side (commit 8439915) and extracted.

| term | stored (1008d20) | after the draw (8439915) |
|---|---|---|
| `d1`, `d2` | 5.52, 5.77 fF | 5.79, 5.96 fF |
| `x1`, `x2` | 10.00, 9.13 fF | 9.90, 9.43 fF |
| `tail`, `clk` | 4.29, 3.68 fF | 4.37, 4.18 fF |
| `b1`, `b2` | 2.77, 2.64 fF | 2.74, 2.74 fF |
| `outp`, `outn` | 6.58, 6.77 fF | 6.60, 6.68 fF |
| `sp`, `sn` | 0.84, 1.46 fF | 1.11, 1.04 fF |
| `inp`-`d1`, `inn`-`d2` | 0.52, 0.49 fF | 0.53, 0.84 fF |
| `inp`-`d2`, `inn`-`d1` | 0.42, 0.86 fF | 0.11, 0.39 fF |

The draw moved no net by more than the 0.5 fF allowance of step 6, and it took the energy at `ss_hot` from 294.0 to 301.6 fJ (the sign-off runs on both layouts), mostly on `clk`. With no units the neutraliser terms do not set any count, and the kick at 200 mV rules the row at every count.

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

The extracted figures come from `signoff run signoff/comparator.toml`, on the netlist extracted from the layout with wire resistance and capacitance, before (stacked rows, commit 3f057e0) and after (mirrored halves and the trimmed netlist, commit 8439915). The schematic figures before come from `signoff sim signoff/comparator.toml cmp_decide cmp_kick --schematic` and `cmp_offset --samples 40` at commit 56e4d81, whose netlist is that of 3f057e0 and 8f444aa. The schematic figures after come from the same runs on the netlist of commit 8439915. The offset sigma is over 40 fixed-seed mismatch samples at `tt`, and every other figure is given at `tt` / `ss_hot` / `ff_cold`.

| row | limit | schematic before | schematic after | extracted before | extracted after | state |
|---|---|---|---|---|---|---|
| offset sigma | 5 mV | 3.80 mV | 4.89 mV | 3.65 mV | 3.58 mV | met |
| decision time at 1 mV | 1000 ns | 8.44 / 8.64 / 8.99 ns | 6.17 / 6.41 / 6.49 ns | 27.88 / 28.12 / 30.72 ns | 12.53 / 12.74 / 13.67 ns | met |
| energy per decision | 200 fJ | 194.1 / 212.9 / 171.6 fJ | 151.1 / 166.5 / 132.6 fJ | 703.5 / 731.8 / 668.0 fJ | 284.1 / 301.6 / 262.1 fJ | missed |
| kickback | 1 mV | 7.26 / 7.19 / 7.14 mV | 7.15 / 6.71 / 7.32 mV | 7.90 / 7.77 / 7.67 mV | 8.33 / 7.90 / 8.40 mV | missed |
| hysteresis | 0.5 mV | 0.0049 mV | 0.0049 mV | 0.078 / 0.044 / 0.083 mV | 0.034 / 0.034 / 0.029 mV | met |
| wrong decisions | 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | met |
| kick at 1 and 5 mV (no row) | | 1.49 / 1.69 / 1.24 mV | 2.57 / 2.83 / 2.21 mV | 2.33 / 2.52 / 2.05 mV | 3.58 / 3.93 / 3.15 mV | |
| common-mode kick (no row) | | 19.3 / 21.9 / 16.4 mV | 16.5 / 18.9 / 13.7 mV | 23.8 / 26.6 / 20.5 mV | 19.1 / 21.6 / 16.3 mV | |
| kick with `inn` stiff (no row) | | 19.3 / 21.9 / 16.4 mV | 16.5 / 18.9 / 13.7 mV | 23.7 / 26.5 / 20.5 mV | 18.2 / 20.7 / 15.4 mV | |

An earlier version of this page gave 167.3 and 183.9 fJ on the schematic at `tt` and `ss_hot`. Those belonged to the netlist of commit 93e794c (2 neutraliser units, smaller cross-pair drains), and the netlist that was drawn at commit 3f057e0 already missed the row on the schematic (212.9 fJ at `ss_hot`), so the layout was not the only cause of the miss.

The sizer predicts an offset sigma of 3.73 mV from its threshold gains, and the 40 extracted samples give 3.58 mV. At 95%, the true sigma lies between 0.82 and 1.28 times a 40-sample estimate, so the two agree. The thresholds of the 40 extracted samples average 0.25 mV. On the schematic the trimmed netlist reads 4.89 mV, because without wire on `d1` and `d2` the 0.15 um resets of the pair drains take a larger threshold gain, and the nfet model scales their mismatch by 4.1. The sizer's runs and the row carry the wiring, but a layout with much less wire would bring that term back, so the resets' length must be chosen again with the next floorplan. The decision takes twice as long as on the schematic, against four times in the stacked rows. Without the neutraliser units the kick at 1 and 5 mV rose from about 2.3 to 3.6 mV, which no row holds.

## Energy

The energy row is missed by half on the extracted netlist. The trimmed netlist alone draws 166.5 fJ at `ss_hot`, and the 64 fF of wire on the twelve switching nets adds 135 fJ, about 2.1 fJ a fF. The row leaves about 31 fJ for wire, or 1.3 fF a net, against the 4.9 fF a net that the mirrored block carries. The sizer's estimate holds: step 6 gives 305.3 fJ at `ss_hot` with the stored wiring of commit 1008d20, and the sign-off run at commit 8439915 gives 301.6 fJ.

These layouts were drawn and extracted, and `cmp_decide` was run at `ss_hot`.

| layout | wire on the switching nets | energy at `ss_hot` | run |
|---|---|---|---|
| stacked member rows, each in its own ring, every net to a trunk channel, 8 units | 15 to 31 fF a net | 731.8 fJ | `signoff run` at commit 3f057e0 |
| mirrored halves with the trimmed netlist, tracks between every row, each device's gates above it | 86 fF in all (0.5 to 12.3 fF a net) | not run | `signoff extract` on the working copy before commit 1008d20 |
| mirrored halves, PMOS over NMOS columns with li gate straps, the resets between the cross pair and the buffer | 61 fF in all | 305.3 fJ | `signoff sim ... cmp_decide` on the working copy before commit 1008d20 |
| the same with the resets on the axis and the buffer outermost | 64 fF in all | 294.0 fJ | `signoff run` on the working copy before commit 8439915 |
| the same with each pair's tracks side by side | 64 fF in all | 301.6 fJ | `signoff run` at commit 8439915 |

The side-by-side tracks cost 7.6 fJ, mostly on `clk`, but the layout before them held `x1` and `x2` only 9.6% apart, next to the 10% that `make wirecap` allows, and showed 0.117 mV of hysteresis, against 0.034 mV after. Moving the columns changed the energy by under 4%, because every net still runs in channels whose height is set by 3 to 8 tracks, and its met1 drops and met3 risers cross that height. The latch outputs cross the whole block, because each half's NAND gate takes the other half's output, and `x1` and `x2` cross the axis to the other half's cross pair. Meeting 1.3 fF a net needs the pair drains to stop charging to `vdd` on every decision, and the next revision changes the first stage to one whose integration stops by itself (issue 18). Until then the row stays on `signoff/pending` as `unmet:energy` with the best figure.

## Kickback

The row holds the kick to 1 mV at every overdrive from 1 to 200 mV, and the 200 mV overdrive sets it. At 0.5 V the pair is in weak inversion during reset and in strong inversion at the end of a decision, and at 200 mV the two halves end the decision far apart. The kick grows as about 0.03 times the overdrive. To meet 1 mV at 200 mV, the gate capacitance that switches would have to stay under about 5 fF, against about 36 fF of gate oxide in a pair sized for 4 mV. Neutralisers match the pair for small inputs, and at 200 mV they barely move the kick (8.10 mV at 0 units, 7.91 mV at 8 in step 5). These attempts were recorded.

| attempt | kick at 1 / 200 mV, worst corner | other rows | outcome |
|---|---|---|---|
| neutraliser units of 0.42/0.15 um, 0 to 16 a side (sizer runs on an earlier sizing with a 1/1.2 um pair, before commit e373401) | 2.7 to 0.94 / 6.66 to 6.81 mV | 14 units cut the kick at 1 and 5 mV to 0.94 mV but raised the energy at `ss_hot` to 223.5 fJ | the row is missed at every count |
| switches between the pair's drains and the latch, pair sources on `vdd` (study netlist) | 0.52 / 0.47 mV | offset 152 mV over 8 samples, because the pair never integrates | offset row lost |
| double tail: an NMOS first stage with a clocked tail and precharged drains, and a small PMOS StrongARM behind it (study netlist) | 0.04 / 0.77 mV | offset 5.85 mV over 16 samples, decision 170 ns at ff -40 C, energy at most 194 fJ | offset row lost; a larger first stage raised the 200 mV kick over 1 mV |

The two study netlists were simulated at the three corners with the same definitions as `cmp_kick` and `cmp_decide`, outside the project, and are not part of it. A first stage that isolates the latch from the pair is the structural way to the kick row, and it goes through its own design review (issue 18). Until then the row is listed on `signoff/pending` as `unmet:kickback` with its best figure.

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

## Views

`make comparator-cells` writes the LEF abstract `lef/comparator.lef` from the block's GDS, with `clk`, `inp` and `inn` as inputs and `outp` and `outn` as outputs, and signoff's `lef` check holds it to the layout. `make datasheet` writes `doc/datasheets/comparator.md` from the sign-off run's `spec/values.csv`.

`kimta comparator-va` writes a behavioural Verilog-A model of the block (`build/comparator/comparator.va`) for the modulator's top-level simulation. It takes its hysteresis and decision delay from the sign-off figures at `tt` (0.034 mV and 12.5 ns in the run at commit 8439915). Its threshold is 0, because the offset row is a sigma over samples and the nominal block is symmetric. The model samples the inputs as the clock falls through half the supply, passes the decision on after the delay, and holds it through the reset phase, with outputs between `vss` and `vdd`. It draws no supply current, so it models no energy. `tests/test_comparator_va.py` compiles it with OpenVAF and runs `cmp_offset` and `cmp_decide` on it and on `cells/comparator.spice` at `tt`: the thresholds agree within 0.2 mV and the decision times within 10%, with the model's delay taken from a figure file and not from the transistor run.

## Crossings

`make comparator-crossings` runs `cmp_kick`, the shortest bench, and `cmp_decide`, which alone measures decision time, energy and wrong decisions, on the extracted netlist at the three corners and the crossings of the specification's ranges (`signoff/comparator_crossings.toml`). The comparator holds no passive device, so its extracted wiring is its only passive part, and signoff passes the extracted R and C through unchanged at every corner. The crossings with the passives skewed therefore repeat `ss_hot` and `ff_cold`.

| corner | decision time | energy | kickback | wrong decisions |
|---|---|---|---|---|
| `tt` | 27.88 ns | 703.5 fJ | 7.90 mV | 0 |
| `ss_hot` | 28.12 ns | 731.8 fJ | 7.77 mV | 0 |
| `ff_cold` | 30.72 ns | 668.0 fJ | 7.67 mV | 0 |
| ss -40 C (`ss_cold`) | 42.68 ns | 662.9 fJ | 7.47 mV | 0 |
| ff 85 C at 1.62 V (`ff_hot_low_supply`) | 32.66 ns | 584.0 fJ | 7.14 mV | 0 |
| ss 85 C, passives low (`ss_hot_passives_low`) | 28.12 ns | 731.8 fJ | 7.77 mV | 0 |
| ff -40 C, passives high (`ff_cold_passives_high`) | 30.72 ns | 668.0 fJ | 7.67 mV | 0 |

These come from one `make comparator-crossings` run at commit 3f057e0, on the stacked rows, which took 24 min 29 s beside other runs. They were not run again on the mirrored block of commit 8439915. No crossing stops the comparator or makes a wrong decision. The slowest decision, 42.7 ns at ss -40 C, is far inside its row. The crossings miss the energy and kickback rows as the three corners do, and by less, so they add no row to `signoff/pending`. On the schematic (`signoff sim ... --schematic` on a working copy of commit b36ce1f, before the layout), the crossings gave 145.6 fJ at ss -40 C and 136.0 fJ at ff 85 C with 1.62 V, and a kick of 6.5 to 7.2 mV.

## Open items

The specification's binding row `quantiser_function` holds every trial decision of `cmp_decide` right, so signoff's `spec` check judges this block, and the sign-off run at commit 8439915 ended in SIGNOFF PASS. The other rows are stretch rows, which signoff prints and does not gate on. The energy and kickback rows are missed and listed on `signoff/pending` with their best figures.
