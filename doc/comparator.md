# Comparator

The comparator is the 1-bit quantiser of the first-order modulator, clocked at 256 kHz. Its first stage is a PMOS input pair, because the inputs sit at the front end's 0.5 V common mode, and the pair takes a limited charge from a tail capacitor. A separate latch stage decides from the pair's drains, and a NOR SR latch holds the decision.

A high clock resets both stages. MRT1 and MRT2 charge the tail capacitor (`ct`, the gate capacitance of MCT1 and MCT2) to `vdd`, MT is off, MR1 and MR2 pull the pair's drains `d1` and `d2` to `vss`, and MR3 to MR6 preset the latch stage's nodes `x1`, `x2`, `p1` and `p2` to `vdd`. On the falling edge MT joins `ct` to the pair's tail, and the pair charges `d1` and `d2` at rates set by the inputs until the drains reach the falling tail. M7 and M8 turn on as the drains rise, pull `p1` and `p2` down, and the regenerating pair (M5 and M6 to `p1` and `p2`, M3 and M4 to `vdd`) takes one `x` node to `vss`. The pair's drains drive only the gates of M7 and M8, so the latch never pulls on them. One inverter on each `x` node gives `b1` and `b2`, which are low in reset, and the NOR latch (`outp` = NOR(`b1`, `outn`), `outn` = NOR(`b2`, `outp`)) holds the decision through the next reset. With `inp` above `inn`, `d2` rises faster, `x2` falls, `b2` rises and `outp` goes high. An inverter in each half (MIN1 and MIP1, MIN2 and MIP2) gives `clkb` for the recharge and the presets.

| port | direction | function |
|---|---|---|
| `inp`, `inn` | input | inputs, common mode 0.5 V, held by the modulator within 0.4 to 0.6 V |
| `clk` | input | clock with edges of 1 ns or faster; high resets, and a decision starts on the falling edge |
| `outp`, `outn` | output | latched decision, `outp` high when `inp` is above `inn` by more than the threshold |
| `vdd`, `vss` | supply | 1.8 V and ground |

The block holds no ideal element. Every finger is its own instance of `sky130_fd_pr__nfet_01v8` or `sky130_fd_pr__pfet_01v8`, and no instance carries `m=`. The clock inverter draws a crowbar current that grows with the edge time (165.0 fJ at ss 85 C with 1 ns edges, 208.8 fJ with 20 ns in the review's study of finding 127), so the modulator's clock driver must keep the edges that every bench uses.

This is the second cut of the block (issue 18). The first, a StrongARM latch, was signed off at commit 8439915 and is kept below as a recorded attempt.

## Why this stage

A schematic study (`studies/comparator_stage/study.py`, each switching net carrying 1 fF, the project's benches at the three corners) compared latch stages behind the same first stage, before any sizing. A NAND latch straight on the `x` nodes gave 0.5 to 0.9 mV of hysteresis, because its state loads them. One inverter a side and a NOR latch gave 0.005 mV, as two inverters and a NAND did with more energy. Four tail units of 1/1 um in all decided in 36 to 82 ns, three in 46 to 181 ns, and the energy was 150 to 165 fJ at every count, against 166.5 fJ for the trimmed StrongARM with no wire at all. The worst kick fell from 7 to 8 mV to 2.2 to 2.6 mV and the kick at 1 and 5 mV from 2.6 mV to under 0.2 mV, while the offset stayed with the pair, because M7's threshold sigma (10.1 mV at 1/0.5 um) is divided by the first stage's gain of 11 to 14. The stage was chosen for its kick and its offset. Its energy on the schematic matched the StrongARM's, and after extraction it is higher (see "Energy").

The plan of this stage was reviewed from the requirements alone before sizing (findings 125 to 131 of `doc/design_review.rst`), which gave the common-mode window, the ff 85 C runs of steps 6 and 7, the repeated step 2 and the gain test.

## Sized devices

`make comparator` sizes the block from `designs/comparator.toml` and `signoff/comparator.limits.toml`, and writes `build/comparator/sizing.json` and `build/cells/comparator.spice`. The committed copy is `cells/comparator.spice`. The sizes below come from the last `make comparator` run of issue 18, on the stored wiring of the layout that it draws (see "Wiring").

| device | role | fingers | W/L per finger (um) | set by |
|---|---|---|---|---|
| M1, M2 | PMOS input pair, a cross-quad on the axis | 4 each | 1/1.3 | step 1 |
| MCT1, MCT2 | tail capacitor, NMOS gate on `ct`, source, drain and bulk on `vss` | 2 each | 1/1 | step 6 |
| MT | tail switch from `ct` to `tail`, gate on `clk` | 2 | 0.42/0.5 | design |
| MRT1, MRT2 | recharge of `ct` to `vdd`, gate on `clkb` | 1 each | 0.42/0.15 | design |
| MR1, MR2 | NMOS reset of `d1`, `d2` | 1 each | 0.42/0.15 | design |
| M7, M8 | latch stage input, gates on `d1`, `d2` | 1 each | 1/0.5 | step 2 |
| M5, M6 | NMOS regenerating pair, sources on `p1`, `p2` | 2 each | 0.5/0.5 | design |
| M3, M4 | PMOS regenerating pair, sources on `vdd` | 2 each | 0.5/0.5 | design |
| MR3 to MR6 | PMOS presets of `x1`, `x2`, `p1`, `p2`, gate on `clkb` | 1 each | 0.42/0.15 | design |
| MIN1, MIP1, MIN2, MIP2 | clock inverters for `clkb`, one in each half | 1 each | 0.42/0.15 | design |
| MBN1, MBP1, MBN2, MBP2 | buffer inverters on `x1` and `x2` | 1 each | 0.42/0.15 n, 0.42/0.35 p | design |
| MLN1 to MLN4, MLP1 to MLP4 | NOR SR latch | 1 each | 0.42/0.35 | design |

The buffers' PMOS and every latch device are 0.35 um long, because at 0.15 um their leakage at ff 85 C cost about 140 fJ a decision in the first cut.

The netlist gives each finger `ad`, `as`, `pd` and `ps` as the floorplan draws it, with a 0.37 um strip shared by two fingers or owned by one (`kimta.layout.compact.finger_shares`). Each quad row is one island (`d1` A `tail` B `d2` B `tail` A `d1`, and its mirror image in `d2` and `d1`), so each drain owns two end strips in one row and shares the middle strip of the other. Every other device is an island of its own with its sources outermost. Both halves must carry the same diffusion and the same wiring, because an earlier netlist that gave `d1` 0.19 um2 more source diffusion than `d2` put the threshold 0.56 mV off.

## The seven steps

Each step prints its inputs and outputs. A run that ngspice cannot finish stops the sizer at the step that chose the device it names, or at the step that ran it. The comparator's rows are stretch rows but for `quantiser_function`, so a missed stretch row is printed with its numbers and the netlist is still written. The sizer's runs use the project's own benches, with the options of `[spice]` in `signoff/comparator.toml`, so they measure exactly what signoff measures. Every run also carries the wire capacitances of the stored extraction in `[wiring]` of the design file. `stage = "tail_capacitor"` names the first stage, and the sizer knows no other.

1. Input pair. The pair's threshold sigma is A_VT sqrt(2)/sqrt(W L) with A_VT = 5.856 mV um from the kit's models. Four fingers of 1 um a side need L = 1.3 um for the pair's share of 3.7 mV (3.63 mV). The nfet model scales its mismatch by a factor that grows for small devices (1.5 at 1/0.5 um, 4.1 at 0.42/0.15 um), and the sizer applies it. The pfet model does not.
2. Latch input. With the design file's tail count, a 10 mV offset is put on the gate of one device of each matched pair in turn (M1, M7, M5, M3, MR1, MR3 and MR5), and `cmp_offset` at `tt` finds the threshold shift. Each option of `second_stage_options` is tried for M7 and M8 until the predicted offset meets the 4 mV aim. M7's gain is then measured at `ss_hot` and `ff_cold` as well, and the first stage's gain (M1's threshold gain over M7's) is printed at each corner. The step runs again once step 6 has chosen another count.
3. Clock inverter, tail switch, recharge, resets and presets come from the design file and are printed.
4. Buffers and NOR latch come from the design file and are printed.
5. Allowance. `cmp_decide` runs at `ss_hot` with the stored wiring, and once more with 0.5 fF more on each group of nets in turn (`d1` and `d2`, `p1` and `p2`, `x1` and `x2`, `tail` and `ct`, `clk` and `clkb`, `b1` and `b2`, `outp` and `outn`, `sp` and `sn`), which covers what the next draw may add.
6. Tail capacitor. Every count from 2 to 5 units a side runs `cmp_decide` at the three corners and `cmp_kick` at the three corners and at ff 85 C, where the tail floats lowest through reset. A count with a wrong decision, or with no decision within the half period, is refused, and wrong decisions at every count stop the sizer, because `quantiser_function` is binding. Among the counts whose energy at `ss_hot` with the allowance holds 90% of the row and whose slowest decision holds half of its row, the one with the least worst kick is kept, the fewer units on a tie. Where none holds both budgets, the count with the least energy is kept and the miss is printed.
7. Check. Every bench runs at the three corners on the final netlist with the stored wiring, and the offset sigma is predicted from the final threshold gains. `cmp_decide` also runs at ff 85 C, where leakage sets the energy, and at both ends of the common-mode window (0.4 and 0.6 V) at `ss_hot` and `ff_cold`. These figures are printed and have no row.

These figures come from the last `make comparator` run of issue 18.

| step | figure |
|---|---|
| 2 | threshold gains at `tt`: M1 1.000, M7 0.0874, M5 0.0034, M3 0.0020, MR1 0.0010, MR3 and MR5 0.0000; predicted offset 3.74 mV (pair 3.63, M7 0.88, MR1 0.08, M5 0.05 mV) |
| 2 | first stage's gain: 11.44 at `tt`, 10.40 at `ss_hot`, 13.39 at `ff_cold` |
| 5 | 349.2 fJ at `ss_hot` with the stored wiring; 0.5 fF more costs 1.7 fJ on `d1` and `d2`, 2.4 on `p1` and `p2`, 2.5 on `x1` and `x2`, 0.3 on `tail` and `ct`, 3.2 on `clk` and `clkb`, 1.5 on `b1` and `b2`, 1.6 on `outp` and `outn` and 1.2 on `sp` and `sn` (14.4 fJ in all) |
| 7 | energy at ff 85 C 434.5 fJ; at 0.4 V common mode 38.0 ns and 348.0 fJ at `ss_hot`, 145.9 ns and 325.5 fJ at `ff_cold`; at 0.6 V 118.1 ns and 356.1 fJ at `ss_hot`, 1104 ns and 439.6 fJ at `ff_cold` |

| units a side | worst kick (ff 85 C) | slowest decision | energy at `tt` / `ss_hot` / `ff_cold` | `ss_hot` with the allowance |
|---|---|---|---|---|
| 2 | 3.12 mV | 379.9 ns | 342.6 / 349.2 / 349.2 fJ | 363.5 fJ |
| 3 | 4.12 mV | 128.8 ns | 345.8 / 355.2 / 327.0 fJ | 369.5 fJ |
| 4 | 4.91 mV | 63.6 ns | 352.4 / 362.5 / 334.0 fJ | 376.8 fJ |
| 5 | 5.53 mV | 39.0 ns | 358.7 / 369.3 / 343.6 fJ | 383.7 fJ |

No count holds 180 fJ, and every count holds the decision budget of 500 ns, so the sizer keeps 2 units a side, the least kick, and prints both misses. At 0.6 V and `ff_cold` the decision takes 1104 ns, past the 1 us row, so the modulator should hold the comparator's inputs nearer 0.5 V than the window's top. More units give a faster decision and a larger kick, because the pair moves more charge. The first stage's gain matches its charge: `tests/test_comparator.py` weights M1's gm/ID by its current from the falling edge to the instant `p1` falls through half the supply, multiplies it by the voltage of `d1` then, and holds the result within 0.7 to 1.4 times M1's threshold gain over M7's on the final netlist at `tt`.

## Layout

`make comparator-cells` draws the block from the sizing of `make comparator` with its own floorplan (`kimta/layout/compact.py`), because a dynamic block pays for every fF of wire on every decision. The block is two halves mirrored about a vertical axis. Each device of the left half is drawn once as a cell of its own, and its twin in the right half is that cell mirrored, so every pair net has a mirror image of its devices.

| column, from the axis | PMOS row | NMOS row |
|---|---|---|
| axis | MT | |
| 1 | MIP1 | MIN1 |
| 2 | MR3 | MR1 |
| 3 | MR5 | M7 |
| 4 | MRT1 | MCT1 |
| 5 | M3 | M5 |
| 6 | MBP1 | MBN1 |
| 7 | MLP1 | MLN1 |
| 8 | MLP2 | MLN2 |

The quad (M1 and M2, A B B A over B A A B, each row one island) sits above the PMOS row on the axis. The PMOS row lies in the n-well that the guard ring closes, and the NMOS row in a p-tap ring on `vss`. The columns are listed from the axis outward in `[cell.comparator]` of the design file. Where the two devices of a column share their gate, an li strap joins the gate heads below the PMOS device to those above the NMOS device, across the top side of the p-tap ring, which is bare tap so that li and met1 may cross it. Where they do not (MR3 over MR1, MR5 over M7, MRT1 over MCT1), the NMOS gate is reached from a pad in the channel below the PMOS row and the PMOS gate from the channel above it. The sources on `vss` drop straight onto the ring. Every other net is a met2 track in one of the channels between the rows, reached by met1 from each strip and gate pad and by a met3 riser where it has tracks in two channels. A landing that comes within 0.14 um of its own strap or pad is joined to it, so that met1 leaves no notch.

In this stage the drains integrate the input, so any charge that a switching net couples into one drain and not the other is an offset, and a history-dependent one where that net's level depends on the last decision. The floorplan therefore keeps each drain's coupling to every switching net alike, not only its total.

- MT has two fingers, with its drain (`tail`) on the axis, and each half has its own clock inverter, so that `clkb` starts at mirror positions.
- Each net of a pair takes the track after its twin where the two overlap, and the same track where they do not (`p1` and `p2`, `b1` and `b2`, `sp` and `sn`).
- A net that is its own mirror image (`tail`, `clkb`) rises on the axis or at mirror positions (`clkb` on the axis, `tail` at 1.04 um each side). Where its drops in a channel lie more than a track gap outside those of every pair, it runs there in two halves, each to its own riser, so that it does not cross the pairs' tracks. The first layout with the clock inverter on the axis split `clkb` so.
- The tail's track leads each channel (`lead` in the design file). Below the first quad row it runs beside the long track of `d1`, and below the second beside that of `d2`.

The order of the columns was chosen by swapping pairs of columns and drawing each order, with the drawn length of the nets that swing rail to rail (`x1`, `p1`, `b1`, `outp`, `sp`, `clk`, `clkb`) and a quarter of that of `d1`, `ct` and `tail` as the measure. The first order tried (clock inverter, recharge and tail capacitor next to the axis, then the presets and M7) gave 205.8 um, the chosen one 188.9 um, and other pairings of the PMOS-only and NMOS-only devices 188.9 to 190.3 um. The cross pair next to the axis shortened `x1` and `x2` but lengthened `clk` and `clkb`, and gave more in all.

The block is 41.03 x 21.37 um (876.8 um2), against 28.66 x 18.94 um for the mirrored StrongARM. `make inspect` finds the n-tap guard ring on `vdd` around every gate, one p-tap ring on `vss` around every NMOS gate and no PMOS gate, the centroids of M1 and M2 within 5 nm, and every other device within 5 nm of its twin's mirror image about the quad's axis (MT of its own). `tests/test_mirror.py` keeps a per-half device shifted by 0.5 um, a quad with two fingers swapped and the NMOS ring taken out as cases that must fail, a column of two gates whose NMOS gate has no room for a pad, which the floorplan must refuse, and the track and riser rules above.

## Wiring

The sizer's runs carry the wiring of a stored extraction. `kimta wiring` reads an extracted netlist and prints the `[wiring]` table: each node's wire capacitance to `vss`, with its share to the inputs left out, and each input's capacitance to each pair drain. CI sizes and draws from the stored terms, and never from a new extraction.

The first draw of the second cut used the design file's sizes (3 tail units a side). The sizer ran on its terms and chose 2 units, and that layout was drawn and extracted. Its first sign-off run made a wrong decision at `tt` (finding 132 of `doc/design_review.rst`), so the floorplan was changed to keep each drain's coupling to the switching nets alike (with MT's two fingers and a clock inverter in each half in the design file), and the new layout at 2 units was extracted and its terms stored. The sizer ran again on them and left every size as it was, so the drawn block is the one whose terms are stored, and its sign-off extraction gives them again exactly.

| net | first draw (3 units) | stored, the signed-off layout (2 units) | net | first draw | stored |
|---|---|---|---|---|---|
| `d1` | 5.07 fF | 6.19 fF | `d2` | 5.72 fF | 6.05 fF |
| `p1` | 4.48 fF | 3.56 fF | `p2` | 4.36 fF | 3.59 fF |
| `x1` | 14.05 fF | 12.39 fF | `x2` | 13.08 fF | 12.53 fF |
| `b1` | 3.42 fF | 3.24 fF | `b2` | 3.34 fF | 3.16 fF |
| `outp` | 11.12 fF | 11.50 fF | `outn` | 10.97 fF | 12.20 fF |
| `sp` | 0.77 fF | 0.59 fF | `sn` | 0.75 fF | 0.59 fF |
| `tail` | 5.14 fF | 5.27 fF | `ct` | 9.29 fF | 9.79 fF |
| `clk` | 4.21 fF | 7.66 fF | `clkb` | 7.74 fF | 7.87 fF |
| `inp`-`d1` | 0.61 fF | 0.37 fF | `inn`-`d2` | 0.71 fF | 0.71 fF |
| `inp`-`d2` | 0.17 fF | 0.06 fF | `inn`-`d1` | 0.43 fF | 0.30 fF |

The sixteen switching nets carry 106 fF in all, against 64 fF on the twelve of the mirrored StrongARM. `make wirecap`, which counts every capacitor on a net, holds each pair within 10%: `inp`/`inn` 4.2%, `d1`/`d2` 0.7%, `p1`/`p2` 0.7%, `x1`/`x2` 1.1%, `b1`/`b2` 2.5% and `outp`/`outn` 6.1%. Each drain now couples alike to the nets that move while it integrates: 0.64 fF to `clk` and to `clkb`, 1.74 and 1.65 fF to `tail`, 0.08 fF to `ct`, and 0.28 fF to its own `p` node. The inputs still couple unequally (`inp` 0.37 fF to `d1` and 0.06 fF to `d2`, `inn` 0.71 fF to `d2` and 0.30 fF to `d1`), because each input's track in the quad's channels runs beside another drain track. This moves the kick and not the threshold, since the inputs are held while the drains integrate.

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

The extracted figures come from `signoff run signoff/comparator.toml` on the netlist extracted from the layout with wire resistance and capacitance, and the schematic figures from `signoff sim signoff/comparator.toml cmp_decide cmp_kick --schematic` at the three corners and `cmp_offset` at `tt` (40 samples), both on the second cut of issue 18 as committed with this page. The StrongARM's figures come from its sign-off run at commit 8439915 and from the same `signoff sim` runs on its netlist. The offset sigma is over 40 fixed-seed mismatch samples at `tt`, and every other figure is given at `tt` / `ss_hot` / `ff_cold`. The limits are those of `signoff/comparator.limits.toml`.

| row | StrongARM, schematic | StrongARM, extracted | second cut, schematic | second cut, extracted | state |
|---|---|---|---|---|---|
| offset sigma | 4.89 mV | 3.58 mV | 3.16 mV | 4.48 mV | met |
| decision time at 1 mV | 6.17 / 6.41 / 6.49 ns | 12.53 / 12.74 / 13.67 ns | 21.5 / 15.0 / 48.7 ns | 81.9 / 43.7 / 232.2 ns | met |
| energy per decision | 151.1 / 166.5 / 132.6 fJ | 284.1 / 301.6 / 262.1 fJ | 139.6 / 145.7 / 132.8 fJ | 351.2 / 350.7 / 358.1 fJ | missed |
| kickback | 7.15 / 6.71 / 7.32 mV | 8.33 / 7.90 / 8.40 mV | 2.72 / 3.03 / 2.66 mV | 2.88 / 3.22 / 2.75 mV | missed |
| hysteresis | 0.0049 mV | 0.034 / 0.034 / 0.029 mV | 0.0049 mV at `tt` | 0.044 / 0.010 / 0.034 mV | met |
| wrong decisions | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | met |
| kick at 1 and 5 mV (no row) | 2.57 / 2.83 / 2.21 mV | 3.58 / 3.93 / 3.15 mV | 0.17 / 0.21 / 0.07 mV | 0.66 / 0.80 / 0.53 mV | |
| common-mode kick (no row) | 16.5 / 18.9 / 13.7 mV | 19.1 / 21.6 / 16.3 mV | 4.47 / 5.01 / 3.79 mV | 5.08 / 5.63 / 4.32 mV | |
| kick with `inn` stiff (no row) | 16.5 / 18.9 / 13.7 mV | 18.2 / 20.7 / 15.4 mV | 4.47 / 5.00 / 3.79 mV | 5.07 / 5.62 / 4.32 mV | |

The binding row `quantiser_function` holds at every corner, and the sign-off run of the second cut ended in SIGNOFF PASS. It took 39 min 52 s on 6 cores, 2391 s of it in the spec check.

The sizer predicts an offset sigma of 3.74 mV, the schematic's 40 samples give 3.16 mV and the extracted ones 4.48 mV. At 95%, the true sigma lies between 0.82 and 1.28 times a 40-sample estimate, so the extracted estimate puts it between 3.67 and 5.73 mV, and the prediction sits at the low edge of that band. The extracted thresholds average -1.74 mV, a systematic offset that the schematic (0 mV) does not have and that the sizer's runs with the stored wiring (-0.21 mV at `tt`) do not show either, because they put each net's wire to `vss` and leave out its coupling to the nets that move while the drains integrate. The second cut decides 5 to 17 times slower than the StrongARM, because the drains rise only as fast as the tail capacitor's charge allows, and 3.8 times slower after extraction than on the schematic, because the drains carry 6 fF of wire each.

## Energy

The energy row is missed on the extracted netlist by 75%, more than the StrongARM missed it. The second cut's netlist alone draws 139.6 fJ at `tt`, 11.5 fJ less than the trimmed StrongARM, and every drain charges only to the falling tail. But the second cut has sixteen switching nets against twelve, a clock inverter in each half, and a block 41 um wide against 29 um, and its wire (106 fF in all) costs about 2 fJ a fF. The rail-to-rail nets carry most of it: `x1` and `x2` 12.4 and 12.5 fF, `outp` and `outn` 11.5 and 12.2 fF, `clk` and `clkb` 7.7 and 7.9 fF, and step 5 prices 0.5 fF on each pair of them at 1.5 to 3.2 fJ. The row leaves about 60 fJ for wire, or 0.4 fF a net, which the channel router cannot give, because each net runs as a met2 track in a channel whose height is set by up to 16 tracks and its met1 drops cross that height.

These attempts were recorded. The second cut's attempts run the project's benches on the sized netlist with the stored wiring (`studies/comparator_stage/study.py`, its figures in `studies/comparator_stage/attempts.txt`), and their offset is predicted from the threshold gains of M1 and M7 as the sizer does.

| attempt | offset (predicted) | decision time | energy | kick | hysteresis | wrong decisions |
|---|---|---|---|---|---|---|
| the StrongARM, mirrored halves, extracted (commit 8439915) | 3.58 mV (40 samples) | 12.5 / 12.7 / 13.7 ns | 284.1 / 301.6 / 262.1 fJ | 8.33 / 7.90 / 8.40 mV | 0.034 / 0.034 / 0.029 mV | 0 / 0 / 0 |
| second cut as sized, stored wiring | 3.74 mV | 114.3 / 64.0 / 379.9 ns | 342.6 / 349.2 / 349.2 fJ | 2.79 / 2.93 / 2.73 mV | 0 / 0 / 0 mV | 0 / 0 / 0 |
| without the presets of `p1` and `p2` (MR5, MR6) | 3.79 mV | 108.2 / 61.5 / 349.1 ns | 328.6 / 336.0 / 332.8 fJ | 2.79 / 2.94 / 2.72 mV | 0.22 / 0 / 0.38 mV | 0 / 0 / 0 |
| buffer PMOS and latch devices 0.15 um long | 3.74 mV | 109.2 / 60.6 / 360.6 ns | 394.7 / 365.1 / 642.3 fJ | 2.79 / 2.93 / 2.73 mV | 0 / 0 / 0 mV | 0 / 0 / 0 |
| 3 to 5 tail units a side (step 6) | | 128.8 to 39.0 ns at the slowest corner | 345.8 to 369.3 fJ at `ss_hot` | 4.12 to 5.53 mV at ff 85 C | | 0 |

Dropping the `p` presets saves 13 fJ and lets the stored state move the threshold by 0.38 mV at `ff_cold`, near the 0.5 mV row. Short latch devices leak through the half period. Neither reaches 200 fJ, and the first drawn floorplans of the second cut (column orders and pairings, in "Layout") moved the rail-to-rail wire by under 10%. Meeting the row needs a floorplan whose nets run as local straps between abutted devices rather than as channel tracks, which the present generator does not draw. The row stays on `signoff/pending` as `unmet:energy` with the StrongARM's 301.6 fJ as the best figure.

## Kickback

The row holds the kick to 1 mV at every overdrive from 1 to 200 mV, and the 200 mV overdrive sets it. The second cut took the worst kick from 8.40 to 3.22 mV after extraction, the kick at 1 and 5 mV from 3.93 to 0.80 mV, and the common-mode kick from 21.6 to 5.6 mV, because the drains no longer swing rail to rail and the latch never pulls them. What remains has two parts. When MT joins the full tail capacitor to the tail, which floats through reset, the tail jumps by about 0.5 V and couples through the gate of the pair device that conducts. Later the winning drain reaches the tail and its device leaves saturation, so its gate-to-drain capacitance grows. A tail capacitor of 2 units a side is the least kick that step 6 finds, and more units give more kick (3.12 to 5.53 mV at ff 85 C).

| attempt, on the sized netlist with the stored wiring | offset (predicted) | decision time | energy | kick | hysteresis | wrong decisions |
|---|---|---|---|---|---|---|
| 2 neutraliser units of 0.42/0.15 um a side | 3.74 mV | 144.4 / 78.5 / 500.7 ns | 351.4 / 353.2 / 367.9 fJ | 2.79 / 2.79 / 2.73 mV | 0 / 0 / 0 mV | 0 / 0 / 0 |
| tail switch 2 um long | 3.74 mV | 250.8 / 129.3 / 982.1 ns | 376.1 / 368.5 / 422.7 fJ | 2.68 / 2.76 / 2.37 mV | 0 / 0 / 0 mV | 0 / 0 / 0 |
| the pair's bulk on `tail` | 3.74 mV | 105.5 / 52.8 / 271.2 ns | 344.4 / 348.7 / 334.0 fJ | 2.59 / 2.94 / 2.10 mV | 0 / 0 / 0 mV | 0 / 0 / 0 |

The neutraliser units cut only the kick at small overdrive. The long tail switch slows the surge and brings the decision at `ff_cold` to 982 ns, at the edge of its row. The bulk on the tail lowers the kick at `ff_cold` and doubles the common-mode kick (7.8 mV at `ss_hot`), and the review found that it loses the threshold at 0.7 V of common mode (finding 125). A first study netlist with the tail reset to `vss` in reset gave 1.84 / 2.11 / 1.35 mV but decided in 1375 ns at `tt` and lost the threshold at `ff_cold`. None meets 1 mV, and the row stays on `signoff/pending` as `unmet:kickback` with 3.22 mV.

With `inn` held stiff, the kick on `inp` is 5.6 mV at worst after extraction, against 20.7 mV for the StrongARM.

## For the modulator

The comparator's rows hold both inputs alike. The modulator will drive them otherwise, and must judge these cases by its own benches.

| case | effect |
|---|---|
| input common mode | the sizer's step 7 gives 145.9 ns at 0.4 V and 1104 ns at 0.6 V at `ff_cold` with the stored wiring; above about 0.6 V the first stage runs out of headroom (finding 125) |
| clock edges | the clock inverters draw more energy with slower edges (208.8 fJ at ss 85 C with 20 ns edges against 165.0 fJ with 1 ns in the review's study netlist) |
| `inn` held stiff, as a reference would be | kick on `inp` 5.6 mV at `ss_hot` after extraction |
| systematic threshold | -1.74 mV on average over the extracted samples, from the coupling of the drains to the switching nets |

The StrongARM's cases of the earlier review (a 1 pF source through 100 kOhm, an integrator 0.3 to 0.4 V from the threshold) were not run again on the second cut.

## Views

`make comparator-cells` writes the LEF abstract `lef/comparator.lef` from the block's GDS, with `clk`, `inp` and `inn` as inputs and `outp` and `outn` as outputs, and signoff's `lef` check holds it to the layout. `make datasheet` writes `doc/datasheets/comparator.md` from the sign-off run's `spec/values.csv`.

`kimta comparator-va` writes a behavioural Verilog-A model of the block (`build/comparator/comparator.va`) for the modulator's top-level simulation. It takes its hysteresis and decision delay from the sign-off figures at `tt` (0.044 mV and 81.9 ns in the sign-off run of the second cut). Its threshold is 0, because the offset row is a sigma over samples. The model samples the inputs as the clock falls through half the supply, passes the decision on after the delay, and holds it through the reset phase, with outputs between `vss` and `vdd`. It draws no supply current, so it models no energy. `tests/test_comparator_va.py` compiles it with OpenVAF and runs `cmp_offset` and `cmp_decide` on it and on `cells/comparator.spice` at `tt`: the thresholds agree within 0.2 mV and the decision times within 10%, with the model's delay taken from a figure file (the schematic's 21.5 ns) and not from the transistor run.

## Crossings

`make comparator-crossings` runs `cmp_kick` and `cmp_decide` on the extracted netlist at the three corners and the crossings of the specification's ranges (`signoff/comparator_crossings.toml`). It was last run at commit 3f057e0 on the stacked StrongARM, and it was not run on the second cut. The slowest crossing then was ss -40 C, and the second cut's decision at `ff_cold` (232 ns after extraction) and at 0.6 V of common mode (1104 ns in the sizer's run) suggest that ss -40 C and ff 85 C at 1.62 V must be run before the modulator relies on the 1 us row there.


## The StrongARM, a recorded attempt

The first cut was a StrongARM latch with a PMOS input pair (issues 9 to 17). A high clock pulled both pair drains and both regeneration nodes to `vss` through four NMOS resets. On the falling edge a PMOS tail on `clk` turned on, the PMOS cross pair (sources on `d1` and `d2`) passed the faster drain to its `x` node, and the NMOS cross pair regenerated. One inverter buffered each `x` node into a NAND SR latch. Its last sizing (commit 8854598) had the same pair (4 fingers of 1/1.3 um a side), a 0.42/0.5 um tail, cross pairs of 2 fingers of 0.5/0.5 um, 0.42/0.15 um resets and no neutraliser units. It was drawn as mirrored halves of 28.66 x 18.94 um with 64 fF of wire on its twelve switching nets, and signed off at commit 8439915.

In the StrongARM both pair drains charged to `vdd` on every decision, and at the end of a 200 mV decision they sat 1.8 V apart while the pair was in triode, which set its kick of about 0.03 times the overdrive. Neutraliser units matched the pair for small inputs and barely moved the kick at 200 mV (8.10 mV at 0 units, 7.91 mV at 8 in the sizer's runs at commit 8854598). Two study netlists (switches between the drains and the latch, and a double tail) met the kick row only by losing the offset row (152 mV over 8 samples, and 5.85 mV over 16). Its figures stand beside the second cut's in "Figures".

## Open items

The specification's binding row `quantiser_function` holds every trial decision right, so signoff's `spec` check judges this block, and the sign-off run of the second cut ended in SIGNOFF PASS. The other rows are stretch rows, which signoff prints and does not gate on. The energy and kickback rows are missed and listed on `signoff/pending` with their best figures.
