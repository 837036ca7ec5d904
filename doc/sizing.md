# Sizing the op-amp

`make opamp` sizes the two-stage Miller op-amp of *Design and Simulation of Low Power Low Noise Analog Front End for Digital Hearing Aid* (section 3.4.3) from the committed gm/ID tables. It reads its targets from `signoff/opamp.limits.toml` and its design inputs (lengths, finger widths, ratios, margins, the pair's operating point, the compensation and the wiring of the last extraction) from `designs/opamp.toml`. It writes `build/opamp/sizing.json` and the netlist `build/cells/opamp.spice`, whose committed copy is `cells/opamp.spice`. This is the op-amp's second revision, whose nulling device is biased from a replica (see "Second revision").

| port | function |
|---|---|
| `inp`, `inn` | non-inverting and inverting inputs |
| `out` | output of the second stage |
| `ibias` | bias input; the testbench sinks 100 nA from it |
| `vdd`, `vss` | 1.8 V and ground |

The 100 nA source belongs to the testbench, so the subcircuit holds no ideal element. Every finger is its own instance and no instance carries `m=`.

## The nine steps

Each step prints its inputs and outputs with units. A step that cannot meet its target stops the sizer with the step's number and its figures, and no netlist is written. Lookups that leave the table stop the step that made them.

1. Power budget. The reference is the 100 nA bias, the tail is twice that, and the replica of step 9 takes the reference current again. The supply limit less a 10% margin leaves 1.4 uA for the second stage.
2. Cc. Cc is 0.18 CL, a square `cap_mim_m3_1` of 21.1 um (903 fF nominal, 1.016 pF with capacitors high, 797 fF low, from the kit's `parameters_cap_*` files).
3. M1/M2. gm1 for 240 kHz (200 kHz with a 1.2 margin) with Cc high is 1.53 uS. The pair's gm/ID choice is made as a current density of 10 nA per square, on the flat part of the pfet hump where gm/ID (17.8 /V) does not pick a point. That gives four 10/4 um fingers per device and gm1 = 1.75 uS at `tt`.
4. M5. The tail is twice the reference, so M5 has 8 fingers of 2/4 um against M8's 4.
5. M7. p2 must sit at 2.2 times the `tt` GBW with the load and the wiring of `out`. At the gm/ID of M6 at VGS3 (18.8 /V) that needs 1.18 uA, so M7 is 12 times the reference, 48 fingers.
6. M8. Four 2/4 um fingers carry the reference at VSG = 0.95 V.
7. M3/M4. Two 1/16 um fingers each carry 100 nA at VGS = 0.61 V. The long fingers keep the load's flicker noise and offset down.
8. M6. At VGS6 = VGS4, M6 carries 399 nA per square, so three 1/1 um fingers carry the second-stage current with no systematic offset.
9. Nulling device. M9's gate sits on the replica M10 to M12 (see "Second revision"). Step 9 places the zero on p2 at `ff_cold` with the output at 1.2 V (`rz_output`): there Rz = (1 + CL/Cc)/gm6 is 292 kOhm, and one 1/1 um finger gives 1.75 MOhm, so M9 has 6 fingers. Rz falls as the output rises, so a zero placed with the output at the common mode would leave too little phase margin at the top of the swing.

The pair and load currents of steps 3, 5 and 7 are half the tail current. The first revision's sizer took them as the reference current, which is the same only for a tail of twice the reference. The compensation attempts below size other tails.

After step 9 the sizer writes the netlist and runs the follower's operating point at the five corners (`tt`, `ss_cold`, `ff_cold`, `ss_hot`, `ff_hot`). Any ngspice error stops it with the step that chose the failing device, which it reads from ngspice's "device instance" line.

## Sized devices

The figures come from the `make opamp` run of 2026-12-24 on the committed tables.

| device | fingers | W/L per finger (um) | ID at `tt` | gm at `tt` | report, 0.18 um (W/L um) |
|---|---|---|---|---|---|
| M1, M2 | 4 each | 10/4 | 98.8 nA | 1.75 uS | 106/2 |
| M3, M4 | 2 each | 1/16 | 98.8 nA | 1.70 uS | 26.2/2 |
| M5 | 8 | 2/4 | 198 nA | 3.36 uS | 211/2 |
| M6 | 3 | 1/1 | 1.21 uA | 22.6 uS | 105/2 |
| M7 | 48 | 2/4 | 1.21 uA | 20.5 uS | 422/2 |
| M8 | 4 | 2/4 | 100 nA | 1.70 uS | 211/2 |
| M9 | 6 | 1/1 | none | gds 2.32 uS | 0.109/10 |
| M10 | 4 | 2/4 | 99.4 nA | 1.69 uS | |
| M11, M12 | 1 each | 1/1 | 99.4 nA | 2.17 and 2.20 uS | |
| Cc | one | 21.1 x 21.1 | | 903 fF | 3 pF |

The report's sizes are only compared, never used as targets, because its process and load (10 pF written as 10 uF) differ.

## Predictions

The sizer predicts each device's point from the tables at the node voltages of the follower and then the small-signal figures below. The loop is a pole-zero model with the dominant pole, p2 and p3 of the two stages with Cc and Rz in series, the zero of Rz, the mirror's pole-zero pair at n1 and a right half-plane zero of the input pair. The three poles are the roots of the stages' nodal equations, because the usual estimates, gm6 Cc/(C1 C2 + Cc (C1 + C2)) and 1/(Rz C1), put the phase margin 2.3 to 3.0 deg under the loop bench once the wiring term was added to C1.

The mirror's zero and the pair's zero come from the charge partition of the kit's models (`xpart = 0`), which gives the drain 40% of the channel charge. The drain current of a device then lags its gate by 0.4 Cgs/gm, which for the long pair in weak inversion is a right half-plane zero near 2.3 MHz and costs about 8 degrees at the unity-gain frequency. The same lag in M4 moves the mirror's zero up from twice its pole, and the diode M3 takes its own drain share off the capacitance at n1. The output's capacitance includes the gate of M1, with half of its gate-source part because the tail follows the input by half, and the first stage's includes the source side of M9.

Each of `n1`, `out1` and `out` carries a wiring term, the node's wire capacitance in `signoff extract` of the block as drawn from `designs/opamp.toml` (51.11, 50.18 and 106.77 fF, couplings to other nets included). The first revision counted 0.2 pF on `out` alone and nothing on the first stage, while the extraction put about 50 fF on each first-stage node. With the term, the predicted third pole at `tt` falls from 9.9 to 4.0 MHz, and the predicted phase margin moves from 1.7 to 2.1 deg over the `loop` bench on the extracted netlist to 0.5 to 1.4 deg under it.

| corner | gm1/(2 pi Cc) | unity-gain frequency | p2 | zero | p3 | mirror pole and zero | phase margin | DC gain |
|---|---|---|---|---|---|---|---|---|
| `tt` | 309 kHz | 321 kHz | 696 kHz | 455 kHz | 4.04 MHz | 821 kHz, 1.98 MHz | 75.7 deg | 88.5 dB |
| `ss_hot` | 257 kHz | 276 kHz | 638 kHz | 370 kHz | 3.73 MHz | 737 kHz, 1.78 MHz | 80.7 deg | 89.1 dB |
| `ff_cold` | 425 kHz | 419 kHz | 779 kHz | 617 kHz | 4.71 MHz | 931 kHz, 2.25 MHz | 66.7 deg | 88.4 dB |

These figures come from the `make opamp` run of 2026-12-24 at commit cfaa7a7, with the follower's output at 0.5 V. The predicted supply current is 1.60 uA at every corner, and the offset sigma from the kit's matching constants is 1.18 mV. The nfet model scales its threshold mismatch by a factor that grows for short and narrow devices, 1.21 for the 1/16 um load, and the prediction applies it.

The loop bench gives no pole by itself, and ngspice's pole-zero analysis aborts on this netlist, so the third pole is judged through the phase margin that it costs. Against the `loop` bench on the extracted netlist of the same commit (76.5, 81.2 and 68.1 deg) the prediction reads 0.5 to 1.4 deg low, and its unity-gain frequency 3.6 to 4.2% high.

The tables hold no noise data, so the sizer runs the pair and the load each alone in ngspice at its predicted point, with its fingers in parallel, and reads the gate-referred density at 1 kHz. The input noise is then the pair's and the load's in root-sum-square, the load's scaled by gm3/gm1. It comes to 319, 340 and 268 nV/rtHz at `tt`, `ss_hot` and `ff_cold`, of which the load gives 216, 242 and 190 nV/rtHz at its gate. The sizer stops at step 7 when the noise times a 1.1 margin is over the limit, as it does for a load of 0.42/8 um fingers.

## Checks

| check | result at `tt`, `ss_hot`, `ff_cold` | test |
|---|---|---|
| ID, gm and gds of M1 to M8 and M10 to M12, and gds of M9, against ngspice `.op` of the written netlist | within 0.3%, and M9's gds within 2.0% | `tests/test_opamp.py` |
| predicted unity-gain frequency against an AC simulation of the netlist, within 20% | -1.8%, -1.5%, -2.7% | `tests/test_opamp.py` |
| predicted DC gain against the same AC simulation at 1 Hz, within 1 dB | +0.02, +0.04, +0.02 dB | `tests/test_opamp.py` |
| predicted phase margin against the `loop` bench on the netlist with the wiring terms added, within 3 deg | -0.1, -0.0, -0.4 deg | `tests/test_opamp.py` |
| gm1/(2 pi Cc) against a hand calculation from gm1 and the kit's MIM formula | equal | `tests/test_opamp.py` |
| offset sigma against a hand figure from the kit's `sw_mm_vth0` constants and gm3/gm1 from ngspice, within 3% | 1.183 against 1.186 mV at `tt` | `tests/test_opamp.py` |
| predicted input noise against the `noise` bench on the netlist | within 0.3% | `tests/test_opamp.py` |

The figures are from the test run of 2026-12-24 at commit cfaa7a7. The loop bench on the schematic carries the wiring terms as capacitors from each node to `vss`.

The dummies are not predicted. Their gates sit below the table's VGS range (VSG = -0.32 V for the pair's dummies, VGS = -0.61 V for the load's at `tt`), and a lookup outside the table fails by design. The test also holds each dummy's gds in ngspice below the table's gds at its lowest VGS.

## Testbenches

The decks in `benches/opamp/` run the op-amp as a unity-gain follower with a 5 pF load, the input at 0.5 V and 100 nA sunk from `ibias`. signoff supplies the models, corner and seed.

| bench | prints | method |
|---|---|---|
| `op` | `idd_ua` | operating point |
| `loop` | `gain_db`, `ugb_khz`, `pm_deg` | voltage and current injection at the break between `out` and `inn`, combined as T = (Tv Ti - 1)/(Tv + Ti + 2) |
| `noise` | `vn_1k_nv` | `.noise` at 1 kHz referred to the input source |
| `offset` | `vos_mv` | `out` minus `inp`, one mismatch sample per run |
| `cmrr` | `cmrr_100_db` | one signal on `inp` and in series with the feedback, so `out` carries Acm/(1 + Ad) of it |
| `psrr` | `psrr_vdd_1k_db`, `psrr_vss_1k_db` | a 1 V ripple on each supply in turn |
| `settle` | `settle_us` | a 10 mV step at 20 us, the time until `out` last leaves a band of 0.1% of its move |
| `loop_swing` | `pm_02_deg`, `pm_09_deg`, `pm_16_deg`, `pm_least_deg` | the `loop` injections with the output held at 0.2, 0.9 and 1.6 V by a DC shift in the feedback |

signoff runs every bench on the netlist that Magic extracts, with wire resistance and capacitance, from the block's layout. The worst values over `tt`, `ss_hot` and `ff_cold` come from `signoff run signoff/opamp.toml` at commit cfaa7a7 (also in `doc/datasheets/opamp.md`), next to the first revision's run at commit 0bb88a3.

| row | second revision | corner | first revision | limit |
|---|---|---|---|---|
| supply current | 1.605 uA | `ss_hot` | 1.506 uA | at most 2 uA |
| DC gain | 88.4 dB | `tt` | 88.4 dB | at least 70 dB |
| unity-gain bandwidth | 266 kHz | `ss_hot` | 313 kHz | at least 200 kHz |
| phase margin | 68.1 deg | `ff_cold` | 64.9 deg | at least 55 deg |
| input noise at 1 kHz | 340 nV/rtHz | `ss_hot` | 340 nV/rtHz | at most 400 nV/rtHz |
| offset sigma, 40 samples | 1.12 mV | `tt` | 1.42 mV | at most 2 mV |
| CMRR at 100 Hz (stretch) | 99.9 dB | `ff_cold` | 100.2 dB | at least 80 dB |
| CMRR, least of 40 samples (stretch) | 80.5 dB | `tt` | 80.5 dB | at least 80 dB |
| PSRR of `vdd` at 1 kHz (stretch) | 93.8 dB | `ff_cold` | 71.4 dB | at least 70 dB |
| PSRR of `vss` at 1 kHz (stretch) | 47.7 dB, missed | `ss_hot` | 47.2 dB, missed | at least 70 dB |
| area (stretch) | 14,013 um2 | | 12,537 um2 | at most 20,000 um2 |
| settling (own row) | 4.67 us | `ss_hot` | 5.78 us (`make settle`, commit 4b4d757) | at most 5.50 us |
| phase margin over the swing (own row) | 60.7 deg | `ff_cold` | not run | at least 55 deg |
| phase margin, least of 40 samples (own row) | 58.6 deg | `ff_cold` | not run | at least 55 deg |

The rows marked as own are in `signoff/opamp.toml`, not in the specification. The rejection of `vdd` rose by 22 dB because M9's gate no longer couples `vdd` into the loop. The offset figures come from different random draws, because every extraction numbers its devices in its own order, and with 40 samples each estimate carries about 11% of standard error. The 500-sample run below settles it at 1.11 mV. The CMRR row under mismatch keeps about 0.5 dB of margin.

## Second revision

The second revision keeps the first revision's stages and Miller compensation, biases the nulling device from a replica, adds rows for settling and for the phase margin over the output swing and over mismatch, states the input and output ranges, and gives the sizer a wiring term for `n1`, `out1` and `out`. Three compensation attempts against the rejection of `vss` were sized and judged, and none was carried (see "Rejection of vss").

### Rz over corners

With M9's gate at `vdd`, Rz was 589 kOhm at `ss_hot` against 309 kOhm at `ff_cold`, while 1/gm6 moves by only 1.27 to 1. The zero then fell near 266 kHz at `ss_hot`, below the crossover, and the slow doublet it left set the settling time there.

M9's gate now sits on a replica. M10, four 2/4 um fingers beside M8 and M5 in their common-centroid row, feeds the reference current into M12 on top of M11. M11 is drawn as a finger of M6 and M12 as a finger of M9. M11's drain then sits near `out1`, and M9, whose source is `out1`, sees the gate-source voltage of M12 carrying the replica current. Both M9 and M6 conduct in proportion to currents taken from the same reference, so Rz follows 1/gm6 over process and temperature. The replica costs 100 nA, which step 1 takes from the second stage's budget, and it adds two rows to the layout (M9's fingers, and M11 with M12) and M10 to the mirror row.

| corner | Rz | gm6 | Rz gm6 | M9's gate |
|---|---|---|---|---|
| `tt` | 431 kOhm | 22.6 uS | 9.76 | 1.197 V |
| `ss_hot` | 472 kOhm | 20.4 uS | 9.65 | 1.146 V |
| `ff_cold` | 362 kOhm | 26.0 uS | 9.43 | 1.279 V |
| ss -40 C | 379 kOhm | 25.6 uS | 9.72 | 1.372 V |
| ff 85 C | 460 kOhm | 20.8 uS | 9.57 | 1.048 V |

These are the sizer's predictions at commit cfaa7a7 with the output at 0.5 V. Rz gm6 spreads by 3.5% over the five corners, where the gate at `vdd` gave 12.0 at `ss_hot` against 8.0 at `ff_cold`. The gate at `vdd` also coupled `vdd` into the loop through M9's gate capacitance, and without it the rejection of `vdd` rose from 71.4 to 93.8 dB after extraction.

M9 now works below threshold, which has two costs. Its resistance moves by a factor e for every n UT (about 30 mV) that `out1` moves, and `out1` falls by 19 mV as the output rises from 0.1 to 1.7 V, because M6's drain lowers its threshold. With the zero placed on p2 at the common mode (8 fingers), the phase margin at `ff_cold` fell from 61.1 deg at 0.5 V to 53.9 deg at 1.7 V. Step 9 therefore places the zero with the output at 1.2 V, which gives 6 fingers and a zero under p2 at the common mode. The replica's single 1 um2 fingers also carry their threshold mismatch into Rz (a sigma of about 0.2 in ln Rz), where the gate at `vdd` carried almost none. Two rows of the project's own hold both: `phase_margin_swing` runs the `loop` injections with the output at 0.2, 0.9 and 1.6 V at each corner, and `phase_margin_mismatch` runs `loop` on 40 mismatch samples at `ff_cold`. After extraction they read 60.7 deg (`ff_cold`, output at 1.6 V) and 58.6 deg (sample 34). No row holds mismatch at the top of the swing.

The `settle` bench (`benches/opamp/settle.sp`) steps the follower's input by 10 mV and prints the time from the step until the output last leaves a band of 0.1% of its move about its final value. It stops without a figure if the output moves less than half the step, or is still outside the band in the last 10 us of its 40 us record. `tests/test_benches.py` checks it on a first-order follower, where it must read tau ln(1000) within 0.2%.

The row `settling` in `signoff/opamp.toml` holds each corner to 5.50 us, which is ln(1000)/(2 pi 200 kHz), the time a single-pole loop at the specification's lowest unity-gain frequency takes to settle to 0.1%. The issue asked for the spread between corners to be at most 1.5 to 1, or a limit that is stated and justified. A spread check was built and then removed, because the time to 0.1% jumps whenever a ringing lobe crosses the band. The review of this revision showed it failing the signed-off schematic (1.99 to 1, with `tt` entering the band on its first lobe) and passing a design with 49.7 deg of phase margin. The unity-gain frequency itself spreads by 1.5 to 1 between `ss_hot` and `ff_cold`, because gm1 follows 1/T at a fixed bias current.

| corner | gate at `vdd` | replica, zero at the common mode (8 fingers) | replica, zero at 1.2 V (6 fingers) |
|---|---|---|---|
| `tt` | 3.63 us | 2.85 us | 3.48 us |
| `ss_hot` | 5.78 us | 3.13 us | 4.67 us |
| `ff_cold` | 2.01 us | 2.79 us | 2.03 us |
| spread | 2.9 to 1 | 1.12 to 1 | 2.3 to 1 |

All three columns are on the extracted netlist: the first from `make settle` at commit 4b4d757, the second from the CI run at commit 7c706f5 and the third from the sign-off run at commit cfaa7a7. The zero at the common mode settles alike at every corner, but leaves too little phase margin at the top of the swing, so the signed-off design keeps part of the doublet at `ss_hot` and stays inside the row.

### Rejection of vss

A ripple on `vss` must move M6's gate with it, because M7 fixes M6's current, and Cc then carries s Cc v_ss between `out1` and the still output. The pair can supply that current only from an input error of s Cc v_ss/gm1, so the output moves by f/GBW of the ripple. Plain Miller compensation therefore bounds the rejection of `vss` at GBW/f, 48.2 dB at 1 kHz for the 257 kHz of gm1/(2 pi Cc) at `ss_hot`. The extracted op-amp reads 47.7 dB there.

The same argument holds wherever Cc returns. Say the node that Cc returns to moves by a share a of the input common mode, b of `vss` and c of `vdd`, after any share of `out` is folded into an effective Cc. Every node of the op-amp follows a common shift of all its terminals, so a + b + c = 1 at any one frequency. The pair must supply s Cc times the node's motion, so the common-mode rejection at f is about GBW/(a f) and the supply rejections are about GBW/(b f) and GBW/(c f). The `cmrr` row (80 dB at 100 Hz) then needs a of at most GBW/1 MHz, and each PSRR row (70 dB at 1 kHz) needs b and c of at most GBW/3.16 MHz. Both rows of the supplies and the common-mode row together need GBW of at least 1/(1/1 MHz + 2/3.16 MHz) = 612 kHz at the worst corner, with the shares split in exactly that ratio. A node referenced to one input alone (a = 1) needs GBW of at least 1 MHz. The first revision has 257 kHz at `ss_hot`.

The bound assumes that the shares are the same at the rows' frequencies as at the crossover. A return node whose shares change between 1 kHz and a few hundred kHz escapes it. The review of this revision showed one (Cc to a node coupled to `out` through about 9 pF and returned to `vss` through an ideal 536 kOhm): 77.6 dB of `psrr_vss` at `ss_hot` at 1.60 uA and 56.9 deg of phase margin, but 20 to 27 us of settling. It was not sized as an attempt, because it needs a resistor of that size without an ideal element and a 9 pF capacitor, and its settling time is four times the `settling` row.

Three attempts were sized by `kimta size opamp`, each from its own design file, with `compensation` as the design input that picks the structure. The sizer's other inputs are those of `designs/opamp.toml`. None of the compensations other than Miller has a loop model in the sizer, which says so and leaves the phase margin to the loop bench.

| attempt | design file | where Cc returns | bias reference | bound |
|---|---|---|---|---|
| Miller, this revision | `designs/opamp.toml` | `nz`, through M9 to `out1` | M9's gate on the replica, from `vss` | psrr_vss about GBW/f, 48.2 dB at `ss_hot` |
| 1, cascode | `designs/opamp_cascode.toml` | the source `x2` of M2's PMOS cascode (4 fingers of 10/0.5 um a side, bulk on the tail) | both cascode gates on `inp`, so `x2` follows the input | cmrr about GBW/(100 Hz), 68.2 dB at `ss_hot` |
| 2, current buffer | `designs/opamp_buffer.toml` | the source `y` of an NMOS common-gate buffer into `out1`, on 100 nA of its own bias, returned to `out1` by a PMOS source | the buffer's gate on `ibias`, so `y` follows `vdd` | psrr_vdd about GBW/f, 48.2 dB at `ss_hot` |
| 3, fast cascode | `designs/opamp_cascode_fast.toml` | as attempt 1 | as attempt 1 | as attempt 1 at four times the tail (GBW 1.03 MHz at `ss_hot`): cmrr about 80.2 dB, with the second stage left 0.9 uA for a loop above 1 MHz into 5 pF |

`make attempts` sizes each attempt and this revision's Miller design into `build/attempts/`, runs every bench of the limits file and `loop_high` and `settle` through `signoff sim signoff/opamp_attempt.toml` on the schematics at the three corners and the four crossings, and runs `offset` and `cmrr` over 40 mismatch samples at `tt`. Each cell is the worst over the seven corners, from the run at commit 7103e53. The row `settling` is the project's own. The area row needs a layout, which no attempt has.

| row | limit | Miller, this revision | 1, cascode | 2, current buffer | 3, fast cascode |
|---|---|---|---|---|---|
| supply current | at most 2 uA | 1.606 uA | 1.506 uA | 1.707 uA | 1.799 uA |
| DC gain | at least 70 dB | 88.41 dB | 89.99 dB | 86.30 dB | 90.04 dB |
| unity-gain bandwidth | at least 200 kHz | 278.5 kHz | 276.7 kHz | 316.2 kHz | 1148 kHz |
| phase margin | at least 55 deg | 71.0 deg | 79.0 deg | 99.8 deg | -149.7 deg, missed |
| phase margin, `out` at 1.2 V | | 65.7 deg | 78.9 deg | 99.7 deg | -148.5 deg |
| input noise at 1 kHz | at most 400 nV/rtHz | 339.8 nV/rtHz | 339.9 nV/rtHz | 881.9 nV/rtHz, missed | 170.0 nV/rtHz |
| offset sigma, 40 samples | at most 2 mV | 1.32 mV | 1.32 mV | 4.56 mV, missed | 0.56 mV |
| CMRR at 100 Hz | at least 80 dB | 97.8 dB | 68.5 dB, missed | 68.2 dB, missed | 80.6 dB |
| CMRR, least of 40 samples | at least 80 dB | 80.07 dB | 69.18 dB, missed | 66.75 dB, missed | 80.46 dB |
| PSRR of `vdd` at 1 kHz | at least 70 dB | 96.6 dB | 76.6 dB | 34.5 dB, missed | 88.7 dB |
| PSRR of `vss` at 1 kHz | at least 70 dB | 48.1 dB, missed | 88.3 dB | 34.8 dB, missed | 90.5 dB |
| settling | at most 5.50 us | 4.73 us | 14.3 us, and over 40 us at the cold corners, missed | the output moved 2.9 mV of the 10 mV step, missed | no figure at five corners, missed |

Attempt 1 meets both rejection rows. Its return node follows the input, so the common-mode rejection falls to the bound (68.5 dB), and the cascode node adds a slow settling tail (14.3 us at `tt`, still outside the band after 40 us at `ff_cold`). Attempt 2's bias branches put their own noise and mismatch into `out1` (882 nV/rtHz, 4.56 mV of offset sigma), and its return node follows `vdd` as the bound says, while the buffer's body and its bias branches also pass `vss` to the loop. Attempt 3 meets both rejection rows and the common-mode rows, at about the bound, but a loop that crosses near 1 MHz into 5 pF needs an output stage of about 2 pi 2.2 x 1 MHz x 5.1 pF = 70 uS, some 3.7 uA at M6's gm/ID, against the 0.9 uA that the 2 uA row leaves. It oscillates at every corner.

No attempt meets both rejection rows without losing a row that the first revision meets, so none is carried through layout, and the stretch row `psrr_vss` stays on `signoff/pending` as unmet. The best figure of a design that keeps every other row is this revision's 47.7 dB at `ss_hot` after extraction. The best figure of any attempt is attempt 3's 90.5 dB, with a loop that is not stable.

Note that the seven-corner run also held `cmrr_mismatch` at every corner, which the limits file asks only at `tt`. This revision's least sample there was 73.6 dB at ss -40 C.

## Planted faults

| fault | patch | caught by, in the fault runs of signoff at commit cfaa7a7 |
|---|---|---|
| tail mirror at a quarter of its ratio | `tests/faults/tail_quarter.patch`: M5 from 8 fingers to 2 after step 9 | unity-gain bandwidth 68.4 kHz at `ss_hot` |
| Cc cut to a quarter | `tests/faults/cc_quarter.patch`: Cc from 21.1 to 10.55 um sides after step 9 | phase margin 6.7 deg at `ff_cold` |
| router shorts the first-stage output to the output | `tests/faults/router_short.patch`: `out1` lands on the trunk of `out` | LVS of `opamp`, `out1` unmatched |
| one metal spacing narrowed | `tests/faults/narrow_metal_spacing.patch`: met2 bus pitch of the row router | `m2.2` in `opamp` |

`tests/test_faults.py` sizes a patched copy of the project and checks that each sizing fault changes its one device alone.

## Runs outside CI

`make mc500` runs the `offset` bench for 500 mismatch samples on the extracted netlist. The run of 2026-12-23 gave an offset sigma of 1.11 mV at `tt`, from -3.14 to 3.02 mV, against 1.19 mV from the threshold constants with the nfet's factor (1.05 mV without it). The 40-sample figures of the sign-off runs scatter about that value.

`make crossings` runs `op`, `loop` and `loop_high` on the extracted netlist at the crossings of the specification's ranges (`signoff/opamp_crossings.toml`). `loop_high` holds the output at 1.2 V with the inputs at 0.5 V through a 0.7 V shift in the feedback. The run of 2026-12-24 at commit cfaa7a7 gave:

| corner | supply current | unity-gain frequency | phase margin | phase margin at `out` = 1.2 V |
|---|---|---|---|---|
| `tt` | 1.603 uA | 309 kHz | 76.5 deg | 71.9 deg |
| `ss_hot` | 1.605 uA | 266 kHz | 81.2 deg | 77.0 deg |
| `ff_cold` | 1.600 uA | 402 kHz | 68.1 deg | 63.3 deg |
| ss -40 C | 1.599 uA | 372 kHz | 73.2 deg | 68.1 deg |
| ff 85 C at 1.62 V | 1.602 uA | 285 kHz | 76.6 deg | 72.5 deg |
| ss 85 C, passives low | 1.605 uA | 312 kHz | 71.6 deg | 67.7 deg |
| ff -40 C, passives high | 1.600 uA | 343 kHz | 78.1 deg | 72.8 deg |

No crossing stops the block or misses a row. Note that a resistive divider from `out` is no way to set the output level here. A 14 and 10 MOhm divider put a pole near 60 kHz with the pair's input capacitance, and the loop then showed 29 degrees at `ff_cold` that belong to the testbench.

`make ranges` runs the `ranges` bench (`benches/opamp/ranges.sp`) on the extracted netlist at `tt`, `ss_hot`, `ff_cold`, `ss_cold` and `ff_hot` (`signoff/opamp_ranges.toml`). Each range is where the follower's loop gain at 1 Hz stays at or above the `dc_gain` row's 70 dB. The input common-mode range comes from sweeping the inputs from 0 V to the supply in 10 mV steps with the output held at 0.9 V by a DC shift in the feedback, so that the output's own swing does not limit it. The output swing comes from moving the output over the supply with the inputs at 0.5 V. `kimta.ranges`, the bench's post script, finds the stretch around 0.5 V in the first sweep and around 0.9 V in the second, places each edge by linear interpolation between the two points that straddle 70 dB, and reports the rail where the gain is still above 70 dB at the end of the sweep. `tests/test_ranges.py` checks the bench on a behavioural op-amp with known edges. The run of 2026-12-24 at commit cfaa7a7 gave:

| corner | input low | input high | output low | output high |
|---|---|---|---|---|
| `tt` | 0 V (rail) | 1.131 V | 0.106 V | 1.716 V |
| `ss_hot` | 0 V (rail) | 1.240 V | 0.119 V | 1.709 V |
| `ff_cold` | 0 V (rail) | 0.989 V | 0.090 V | 1.727 V |
| ss -40 C | 0 V (rail) | 0.963 V | 0.093 V | 1.726 V |
| ff 85 C | 0 V (rail) | 1.265 V | 0.116 V | 1.710 V |

The swing agrees with the review's 0.11 to 1.71 V. The upper input edge does not: the review put it at 0.574 V at ss -40 C, where this bench reads 89.8 dB of gain, flat to within 0.15 dB up to 0.65 V. In weak inversion gm ro hardly depends on the current, so the DC gain stays high while the tail starves, and the unity-gain frequency at ss -40 C already falls under 200 kHz from 0.74 V. You should therefore take the input range for anything but DC accuracy from the bandwidth, not from this table.

`make attempts` sizes and judges the compensation attempts (see "Rejection of vss").

## Behavioural model

`make opamp` writes `build/opamp/opamp_va.va`, a Verilog-A module `opamp_va` with the ports `inp`, `inn`, `out`, `vdd` and `vss`. Its parameters come from the sizer's `tt` predictions: the DC gain, the dominant pole, p2, the zero of Rz, the pole of Rz, the mirror's pole and zero, the pair's right half-plane zero, the input capacitance of M1, the systematic offset, the supply current, and output limits 50 mV inside the rails. The limit clamps the internal first-stage node, so that Newton converges when the follower starts saturated. OpenVAF compiles it, and ngspice loads it with `pre_osdi`.

`tests/test_veriloga.py` runs the `loop` bench on the model and on the transistor netlist at `tt`, the transistors with the wiring terms on `n1`, `out1` and `out`. The model must agree with the transistors within 0.5 dB of gain, 10% of unity-gain frequency and 3 deg of phase margin. In the test run at commit cfaa7a7 the model gave 88.43 dB, 326.0 kHz and 75.5 deg against 88.41 dB, 318.9 kHz and 75.8 deg for the transistors.
