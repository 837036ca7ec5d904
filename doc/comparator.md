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

`make comparator` sizes the block from `designs/comparator.toml` and `signoff/comparator.limits.toml`, and writes `build/comparator/sizing.json` and `build/cells/comparator.spice`. The committed copy is `cells/comparator.spice`. The sizes below come from the `make comparator` run at commit 3f057e0.

| device | role | fingers | W/L per finger (um) | set by |
|---|---|---|---|---|
| MT | PMOS tail, gate on `clk` | 1 | 0.42/0.5 | step 6 |
| M1, M2 | PMOS input pair | 4 each | 1/1.3 | step 1 |
| M3, M4 | PMOS cross pair, sources on `d1`, `d2` | 2 each | 0.5/0.5 | step 2 |
| M5, M6 | NMOS cross pair | 2 each | 0.5/0.5 | step 2 |
| MC1, MC2 | neutraliser units, gate on an input, source and drain on the opposite pair drain | 8 each | 0.42/0.15 | step 5 |
| MR1, MR2 | NMOS reset of `d1`, `d2` | 1 each | 0.42/0.3 | design |
| MR3, MR4 | NMOS reset of `x1`, `x2` | 1 each | 0.42/0.15 | design |
| MBN1, MBP1, MBN2, MBP2 | buffer inverters on `x1` and `x2` | 1 each | 0.42/0.15 n, 0.84/0.35 p | design |
| MLN1 to MLN4, MLP1 to MLP4 | NAND SR latch | 1 each | 0.42/0.35 | design |

The netlist gives each finger `ad`, `as`, `pd` and `ps` for the drawing, with a 0.37 um strip shared by two fingers or owned by one. The pair's row is A A B B B B A A with a dummy at each end. Its outer strips are the tail, so the dummies sit on the tail with their gates at `vdd`, and every strip of the row is shared. Each finger of the cross pairs is an island of its own, so it owns both its strips, and `x1` and `x2` carry equal diffusion. In an A B B A row with shared strips, the two B fingers shared one drain strip while the two A fingers had one each, which gave `x1` 0.185 um2 more drain diffusion than `x2`. Every other device is drawn in twos that share their drain, or as an island alone. An earlier netlist that gave `d1` 0.19 um2 more source diffusion than `d2` put the threshold 0.56 mV off, so both halves must carry the same diffusion and the same wiring.

## The seven steps

Each step prints its inputs and outputs. A run that ngspice cannot finish stops the sizer at the step that chose the device it names, or at the step that ran it. Every comparator row is a stretch row, so a missed row is printed with its numbers and the netlist is still written. The sizer's runs use the project's own benches, with the options of `[spice]` in `signoff/comparator.toml`, so they measure exactly what signoff measures. Every run also carries the wire capacitances of the stored extraction in `[wiring]` of the design file (see "Wiring and the neutraliser trim" below).

1. Input pair. The pair's threshold sigma is A_VT sqrt(2)/sqrt(W L) with A_VT = 5.856 mV um from the kit's models. Four fingers of 1 um a side need L = 1.3 um for the pair's share of 3.7 mV (3.63 mV). The nfet model scales its mismatch by a factor that grows for small devices (1.5 at 1/0.5 um, 4.1 at 0.42/0.15 um), and the sizer applies it. The pfet model does not.
2. Cross pairs. A 10 mV offset is put on the gate of one device of each matched pair in turn (M1, M3, M5, MR1, MR3, and MC1 once there are units), and the `cmp_offset` bench finds the threshold shift. Without neutralisers and without wiring, M1's gain read 1.000, which checks the method. With the stored wiring it reads 1.002, four search steps off, which `tests/test_comparator.py` keeps as a listed miss. M3 reads 0.072, M5 0.006, MR1 and MR3 0.0005, so two cross-pair fingers of 0.5/0.5 um give 0.84 mV and 0.08 mV and the resets 0.02 and 0.04 mV. The total is 3.74 mV against the 4 mV aim. Where no finger count reaches the aim, the count with the least total is kept.
3. Tail and reset devices come from the design file. MR1 and MR2 are 0.3 um long, because without wiring their threshold gain and the nfet factor made them the latch's largest offset term after the cross pair.
4. Buffers and SR latch come from the design file. The buffers' PMOS and every latch device are 0.35 um long. At 0.15 um their leakage at ff 85 C cost about 140 fJ a decision (334 fJ in all).
5. Neutralisers. `cmp_kick` runs at the three corners for every even unit count from 0 to 8 a side, and the count with the least worst kick is kept. The least lies at the top of the range, 8 units (7.73 mV, and 2.11 mV at 1 and 5 mV), and the sizer says so. A search to 16 units, run once from a working copy of commit 0bb88a3 with the range widened, went on falling slowly (7.67 mV at 16, and 1.33 mV at 1 and 5 mV), so the range stops at 8, where each further unit buys under 0.03 mV of the worst kick and adds to every charge of the pair drains.
6. Energy. `cmp_decide` runs at `ss_hot`, once with the stored wiring and once with the allowance of 3 fF more on each group of nets in turn (`d1` and `d2`, `x1` and `x2`, the tail, `clk`, `b1` and `b2`, `outp` and `outn`). The sum is held to 90% of the row, trying the tails 1/1, 0.42/1 and 0.42/0.5 um in turn. No tail holds it, so the one with the least estimate is kept, and step 5 runs again for it.
7. Check. Every bench runs at the three corners on the final netlist with the stored wiring, and the offset sigma is predicted from the final threshold gains (3.71 mV). `cmp_decide` also runs at ff 85 C, a crossing where leakage sets the energy, and its figure is printed (738.9 fJ).

| tail (um) | `ss_hot` with the stored wiring | with the allowance as well |
|---|---|---|
| 1/1 | 743.0 fJ | 808.1 fJ |
| 0.42/1 | 727.5 fJ | 792.4 fJ |
| 0.42/0.5 | 724.6 fJ | 789.7 fJ |

The allowance of 3 fF costs 18.3 fJ on `d1` and `d2`, 14.5 fJ on `x1` and `x2`, 3.4 fJ on the tail, 9.5 fJ on `clk`, 9.6 fJ on `b1` and `b2` and 9.8 fJ on `outp` and `outn`. On the pair drains this is 2 C vdd squared, because both charge to `vdd` and are reset in every cycle. Before any layout the schematic gave 183.7 fJ at `ss_hot` with the 0.42/0.5 um tail, and the wiring of the drawn block, 14.6 to 28.8 fF on each switching node, puts the block about 540 fJ over it (see "Energy" below).

## Layout

`make comparator-cells` draws the block with the op-amp's placer and router (`doc/layout.md`), from the sizing of `make comparator`. Six member rows are stacked from the top, each in its own ring, inside the block's n-well guard ring on `vdd`.

| member | devices | drawing |
|---|---|---|
| `comparator_neutraliser` | MC1, MC2 | 8 units a side, common-centroid |
| `comparator_pair` | M1, M2 | A A B B B B A A with a dummy at each end |
| `comparator_cross_p` | M3, M4 | A B B A, each finger an island |
| `comparator_cross_n` | M5, M6 | A B B A, each finger an island, p-tap ring on `vss` |
| `comparator_logic_n` | reset devices, buffer and latch nfets | one half of the circuit, then the other as its mirror image, p-tap ring on `vss` |
| `comparator_logic_p` | buffer and latch pfets, with MT in the middle | the same |

Every row ends on the trunk channel at its right, and each row is symmetric about its own middle, the neutraliser units as much as the pair. The router treats `inp`/`inn`, `d1`/`d2`, `x1`/`x2`, `b1`/`b2` and `outn`/`outp` as mirror images. Each net of a pair stands between its twin and a supply in the trunk channel, the clock stands between two supplies, and no input trunk stands beside a drain trunk. In the pair row the tail bus runs between each input's bus and the drain buses. `d1` carries 18 um of dummy met3 in the channel, which nulls the threshold that the rest of the wiring leaves. Without it, the extracted block with no mismatch read +6.12 mV at `tt`, and with 20 um -0.66 mV (`signoff sim signoff/comparator.toml cmp_offset --corner tt --samples 0` on the working copies before commit 3f057e0).

The block is 41.0 x 73.7 um (3,021 um2, in the sign-off run at commit 3f057e0). `make inspect` finds every member ring of the right type and net and the centroids of M1 and M2, M3 and M4, M5 and M6, and MC1 and MC2 within 5 nm. These are the wire capacitances of `signoff extract` at commit 3f057e0, each the sum of every capacitor on the net, coupling included.

| pair | wire capacitance | difference |
|---|---|---|
| `inp` / `inn` | 17.51 / 17.46 fF | 0.3% |
| `d1` / `d2` | 27.58 / 26.55 fF | 3.9%, with the 18 um on `d1` |
| `x1` / `x2` | 26.30 / 26.36 fF | 0.2% |
| `b1` / `b2` | 28.97 / 28.42 fF | 1.9% |
| `outn` / `outp` | 30.74 / 29.64 fF | 3.7% |

Each input couples to its own drain more than to the other one (`inp` to `d1` 1.24 fF, to `d2` 0.34 fF, `inn` to `d2` 0.83 fF, to `d1` 0.41 fF). Most of it is the pair's own contacts beside its gates, which no routing removes. Drawing both inputs above the pair row and every drain strap below it was tried, and gave `inp`-`d1` 1.03 against `inn`-`d2` 0.45 fF, less alike than the drawn row.

## Wiring and the neutraliser trim

The sizer's runs carry the wiring of a stored extraction. `kimta wiring` reads an extracted netlist and prints the `[wiring]` table: each node's wire capacitance to `vss`, with its share to the inputs left out, and each input's capacitance to each pair drain. The terms in `designs/comparator.toml` come from `signoff extract` at commit 3915ee3, where the neutraliser had 2 units a side. CI sizes and draws from these stored terms, and never from a new extraction.

One iteration of size, draw and extract was run. Step 5 ran on the stored terms and moved the neutraliser from 2 to 8 units a side (commit 0bb88a3), the block was drawn again and extracted, and the terms were not stored again. The second extraction shows how far one draw moves them.

| term | stored (3915ee3, 2 units) | after the draw (0bb88a3, 8 units) | drawn block (3f057e0) |
|---|---|---|---|
| `d1`, `d2` | 21.1, 22.1 fF | 23.9, 24.8 fF | 25.9, 25.4 fF |
| `x1`, `x2` | 25.3, 26.0 fF | 25.4, 26.0 fF | 26.3, 26.4 fF |
| `inp`-`d1`, `inn`-`d2` | 1.02, 0.83 fF | 1.21, 0.83 fF | 1.24, 0.83 fF |
| `inp`-`d2`, `inn`-`d1` | 0.12, 0.13 fF | 0.34, 0.30 fF | 0.34, 0.41 fF |

The drawn block of commit 3f057e0 adds the cross pairs as islands and the dummy wire on `d1`. The allowance of step 6, 3 fF a node, covers the 2.8 fF that `d1` and `d2` gained in the one draw.

The kick at each overdrive, the worse sign of each, on the extracted netlist of each layout:

| overdrive | before: 2 units, commit 3915ee3 (`tt` / `ss_hot` / `ff_cold`) | after: 8 units, commit 3f057e0 |
|---|---|---|
| 1 mV | 2.31 / 2.53 / 1.97 mV | 2.33 / 2.52 / 2.05 mV |
| 5 mV | 2.72 / 2.97 / 2.38 mV | 2.22 / 2.39 / 1.95 mV |
| 20 mV | 2.37 / 2.56 / 2.04 mV | 1.84 / 1.99 / 1.56 mV |
| 50 mV | 1.78 / 1.79 / 1.77 mV | 2.11 / 2.12 / 2.11 mV |
| 200 mV | 7.89 / 7.58 / 7.73 mV | 7.90 / 7.77 / 7.67 mV |

The figures before come from `signoff sim signoff/comparator.toml cmp_kick --corner tt,ss_hot,ff_cold --samples 0` on the block drawn at commit 3915ee3, and those after from the `cmp_kick` runs of the sign-off run at commit 3f057e0. The layout after also differs in the cross pairs and the dummy wire on `d1`.

The neutraliser cuts the kick at 1 to 20 mV, where the pair's drains split little, and cannot cut it at 200 mV, where the two halves end the decision far apart. The worst kick is set by 200 mV at every count.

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

These figures come from `signoff run signoff/comparator.toml` at commit 3f057e0, on the netlist extracted from the layout with wire resistance and capacitance. The offset sigma is over 40 fixed-seed mismatch samples at `tt`. Beside them stand the figures on the schematic, from the sign-off run at commit 93e794c.

| row | limit | schematic, `tt` / `ss_hot` / `ff_cold` | extracted, `tt` / `ss_hot` / `ff_cold` | state |
|---|---|---|---|---|
| offset sigma | 5 mV | 4.13 mV | 3.65 mV | met |
| decision time at 1 mV | 1000 ns | 6.95 / 7.18 / 7.35 ns | 27.88 / 28.12 / 30.72 ns | met |
| energy per decision | 200 fJ | 167.3 / 183.9 / 147.3 fJ | 703.5 / 731.8 / 668.0 fJ | missed |
| kickback | 1 mV | 7.16 / 6.85 / 7.18 mV | 7.90 / 7.77 / 7.67 mV | missed |
| hysteresis | 0.5 mV | 0.0049 mV at each | 0.078 / 0.044 / 0.083 mV | met |
| wrong decisions | 0 | 0 / 0 / 0 | 0 / 0 / 0 | met |
| kick at 1 and 5 mV (no row) | | 2.27 / 2.55 / 1.88 mV | 2.33 / 2.52 / 2.05 mV | |
| common-mode kick (no row) | | 17.2 / 19.6 / 14.4 mV | 23.8 / 26.6 / 20.5 mV | |
| kick with `inn` stiff (no row) | | 17.2 / 19.6 / 14.4 mV | 23.7 / 26.5 / 20.5 mV | |

The sizer predicts an offset sigma of 3.71 mV from its threshold gains, and the 40 extracted samples give 3.65 mV. At 95%, the true sigma lies between 0.82 and 1.28 times a 40-sample estimate, so the two agree. The thresholds that the 40 sample runs print average -0.56 mV, so the dummy wire on `d1` leaves no threshold of note. The hysteresis rose from one search step to 16 of them with the wiring, and stays well under its row. The decision takes four times as long, because every internal node carries 15 to 31 fF of wire.

## Energy

The energy row is missed by a factor of 3.7 on the extracted netlist. The sizer's estimate holds: step 6 gives 724.6 fJ at `ss_hot` with the stored wiring of commit 3915ee3, and `cmp_decide` on the extraction of commit 3f057e0 gives 731.8 fJ, 1% more. Each fF of wire costs at `ss_hot` about 3.0 fJ on a pair drain, 2.4 fJ on a regeneration node, 3.2 fJ on the clock, 1.6 fJ on a buffer or latch output and 1.1 fJ on the tail (step 6, 3 fF a node). At these costs the block's wiring, 15 to 31 fF on each of nine switching nodes and 22 fF on the tail, comes to about 545 fJ, which is the 548 fJ between the schematic and the extraction.

The wiring comes from the floorplan, not from a few long nets. Each member row gives every net its own met2 bus across the row, each bus is led by a met3 stub to its trunk, and the trunks run the 74 um height of the stacked rows. These layouts were extracted and run with `cmp_decide` at `ss_hot`.

| layout | energy at `ss_hot` | run |
|---|---|---|
| rows right-aligned on the channel, 1.0 um trunk pitch, 1.6 um between rows, 2 neutraliser units | 706.3 fJ | `signoff sim ... cmp_decide` on the working copy before commit 3915ee3 |
| 0.8 um trunk pitch, 1.4 um between rows, the busiest nets nearest the rows, 2 units | 664.5 fJ | `signoff run` on a later working copy before commit 3915ee3 |
| drawn block, 8 units, cross pairs as islands, dummy wire on `d1` | 731.8 fJ | `signoff run` at commit 3f057e0 |

The review of commit 0bb88a3 drew the same block without the pair rules (no shared spans, no dummy stubs) and measured 626.9 fJ, so equal routing costs about 80 fJ. Neither tighter spacing nor order brings the block near 200 fJ, because a switching node may carry only about 2 fF of wire in all to meet it. That needs a floorplan of its own: two halves mirrored about a vertical axis, rows abutted in signal order, and short local straps, with channel trunks left for the supplies, the clock and the ports. It is the next layout revision of this block, and the row stays on `signoff/pending` as `unmet:energy` with the best figure until then.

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

## Views

`make comparator-cells` writes the LEF abstract `lef/comparator.lef` from the block's GDS, with `clk`, `inp` and `inn` as inputs and `outp` and `outn` as outputs, and signoff's `lef` check holds it to the layout. `make datasheet` writes `doc/datasheets/comparator.md` from the sign-off run's `spec/values.csv`.

`kimta comparator-va` writes a behavioural Verilog-A model of the block (`build/comparator/comparator.va`) for the modulator's top-level simulation. It takes its hysteresis and decision delay from the sign-off figures at `tt` (0.078 mV and 27.9 ns in the run at commit 3f057e0). Its threshold is 0, because the offset row is a sigma over samples and the nominal block is symmetric. The model samples the inputs as the clock falls through half the supply, passes the decision on after the delay, and holds it through the reset phase, with outputs between `vss` and `vdd`. It draws no supply current, so it models no energy. `tests/test_comparator_va.py` compiles it with OpenVAF and runs `cmp_offset` and `cmp_decide` on it and on `cells/comparator.spice` at `tt`: the thresholds agree within 0.2 mV and the decision times within 10%, with the model's delay taken from a figure file and not from the transistor run.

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

These come from one `make comparator-crossings` run at commit 3f057e0, which took 24 min 29 s beside other runs. No crossing stops the comparator or makes a wrong decision. The slowest decision, 42.7 ns at ss -40 C, is far inside its row. The crossings miss the energy and kickback rows as the three corners do, and by less, so they add no row to `signoff/pending`. On the schematic (`signoff sim ... --schematic` on a working copy of commit b36ce1f, before the layout), the crossings gave 145.6 fJ at ss -40 C and 136.0 fJ at ff 85 C with 1.62 V, and a kick of 6.5 to 7.2 mV.

## Open items

The specification's binding row `quantiser_function` holds every trial decision of `cmp_decide` right, so signoff's `spec` check judges this block, and the CI run at commit 7c706f5 ended in SIGNOFF PASS. The other rows are stretch rows, which signoff prints and does not gate on. The energy and kickback rows are missed and listed on `signoff/pending` with their best figures.
