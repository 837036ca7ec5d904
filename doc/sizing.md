# Sizing the op-amp

`make opamp` sizes the two-stage Miller op-amp of *Design and Simulation of Low Power Low Noise Analog Front End for Digital Hearing Aid* (section 3.4.3) from the committed gm/ID tables. It reads its targets from `signoff/opamp.limits.toml` and its design inputs (lengths, finger widths, ratios, margins and the pair's operating point) from `designs/opamp.toml`. It writes `build/opamp/sizing.json` and the netlist `build/cells/opamp.spice`, whose committed copy is `cells/opamp.spice`.

| port | function |
|---|---|
| `inp`, `inn` | non-inverting and inverting inputs |
| `out` | output of the second stage |
| `ibias` | bias input; the testbench sinks 100 nA from it |
| `vdd`, `vss` | 1.8 V and ground |

The 100 nA source belongs to the testbench, so the subcircuit holds no ideal element. Every finger is its own instance and no instance carries `m=`.

## The nine steps

Each step prints its inputs and outputs with units. A step that cannot meet its target stops the sizer with the step's number and its figures, and no netlist is written. Lookups that leave the table stop the step that made them.

1. Power budget. The reference is the 100 nA bias and the tail is twice that. The supply limit less a 10% margin leaves 1.5 uA for the second stage.
2. Cc. Cc is 0.18 CL, a square `cap_mim_m3_1` of 21.1 um (903 fF nominal, 1.016 pF with capacitors high, 797 fF low, from the kit's `parameters_cap_*` files).
3. M1/M2. gm1 for 240 kHz (200 kHz with a 1.2 margin) with Cc high is 1.53 uS. The pair's gm/ID choice is made as a current density of 10 nA per square, on the flat part of the pfet hump where gm/ID (17.8 /V) does not pick a point. That gives four 10/4 um fingers per device and gm1 = 1.75 uS at `tt`.
4. M5. The tail is twice the reference, so M5 has 8 fingers of 2/4 um against M8's 4.
5. M7. p2 must sit at 2.2 times the `tt` GBW. At the gm/ID of M6 at VGS3 (18.8 /V) that needs 1.2 uA, so M7 is 12 times the reference, 48 fingers.
6. M8. Four 2/4 um fingers carry the reference at VSG = 0.95 V.
7. M3/M4. Two 1/16 um fingers each carry 100 nA at VGS = 0.61 V. The long fingers keep the load's flicker noise and offset down.
8. M6. At VGS6 = VGS4, M6 carries 398 nA per square, so three 1/1 um fingers carry the second-stage current with no systematic offset.
9. Nulling device. Rz = (1 + CL/Cc)/gm6 at `ff_cold` is 288 kOhm. Two 0.42/10 um devices in series give 308 kOhm there. Rz is set at the cold fast corner because it falls faster than 1/gm6 from `tt`.

After step 9 the sizer writes the netlist and runs the follower's operating point at the five corners (`tt`, `ss_hot`, `ff_cold`, `ss_cold`, `ff_hot`). Any ngspice error stops it with the step that chose the failing device, which it reads from ngspice's "device instance" line.

## Sized devices

The figures come from the `make opamp` run of 2026-12-23 on the committed tables.

| device | fingers | W/L per finger (um) | ID at `tt` | gm at `tt` | report, 0.18 um (W/L um) |
|---|---|---|---|---|---|
| M1, M2 | 4 each | 10/4 | 98.9 nA | 1.75 uS | 106/2 |
| M3, M4 | 2 each | 1/16 | 98.9 nA | 1.71 uS | 26.2/2 |
| M5 | 8 | 2/4 | 198 nA | 3.36 uS | 211/2 |
| M6 | 3 | 1/1 | 1.21 uA | 22.7 uS | 105/2 |
| M7 | 48 | 2/4 | 1.21 uA | 20.5 uS | 422/2 |
| M8 | 4 | 2/4 | 100 nA | 1.70 uS | 211/2 |
| M9 | 2 in series | 0.42/10 | none | gds 4.58 uS each | 0.109/10 |
| Cc | one | 21.1 x 21.1 | | 903 fF | 3 pF |

The report's sizes are only compared, never used as targets, because its process and load (10 pF written as 10 uF) differ.

## Predictions

The sizer predicts each device's point from the tables at the node voltages of the follower and then the small-signal figures below. The unity-gain frequency and the phase margin come from a pole-zero model of the loop with the dominant pole, p2, the zero of Rz, the pole of Rz with the first-stage capacitance, the mirror's pole-zero pair at n1 and a right half-plane zero of the input pair.

The last two come from the charge partition of the kit's models (`xpart = 0`), which gives the drain 40% of the channel charge. The drain current of a device then lags its gate by 0.4 Cgs/gm, which for the long pair in weak inversion is a right half-plane zero near 2.3 MHz and costs about 8 degrees at the unity-gain frequency. The same lag in M4 moves the mirror's zero up from twice its pole, and the diode M3 takes its own drain share off the capacitance at n1. The output's capacitance includes the gate of M1, with half of its gate-source part because the tail follows the input by half.

| corner | gm1/(2 pi Cc) | unity-gain frequency | p2 | zero | mirror pole and zero | phase margin | DC gain |
|---|---|---|---|---|---|---|---|
| `tt` | 309 kHz | 326 kHz | 617 kHz | 449 kHz | 972 kHz, 2.44 MHz | 77.5 deg | 88.5 dB |
| `ss_hot` | 257 kHz | 317 kHz | 562 kHz | 290 kHz | 874 kHz, 2.19 MHz | 86.6 deg | 89.1 dB |
| `ff_cold` | 425 kHz | 404 kHz | 702 kHz | 739 kHz | 1.10 MHz, 2.76 MHz | 65.3 deg | 88.4 dB |

The predicted supply current is 1.50 uA at every corner, and the offset sigma from the kit's matching constants is 1.18 mV. These figures come from the sizer run on the tables of commit 41e9d03. The nfet model scales its threshold mismatch by a factor that grows for short and narrow devices, 1.21 for the 1/16 um load, and the prediction applies it.

The tables hold no noise data, so the sizer runs the pair and the load each alone in ngspice at its predicted point, with its fingers in parallel, and reads the gate-referred density at 1 kHz. The input noise is then the pair's and the load's in root-sum-square, the load's scaled by gm3/gm1. It comes to 320, 340 and 269 nV/rtHz at `tt`, `ss_hot` and `ff_cold`, of which the load gives 216, 242 and 190 nV/rtHz at its gate. The sizer stops at step 7 when the noise times a 1.1 margin is over the limit, as it does for a load of 0.42/8 um fingers.

Note that Rz at `ss_hot` is nearly twice its `ff_cold` value (589 against 308 kOhm), so the zero falls below gm1/(2 pi Cc) there. The unity-gain frequency at `ss_hot` is then higher than gm1/(2 pi Cc) suggests, and the phase margin higher too.

## Checks

| check | result at `tt`, `ss_hot`, `ff_cold` | test |
|---|---|---|
| ID, gm and gds of M1 to M8, and gds of M9, against ngspice `.op` of the written netlist | within 0.3% | `tests/test_opamp.py` |
| predicted unity-gain frequency against an AC simulation of the netlist, within 20% | -2.3%, -4.6%, -1.7% | `tests/test_opamp.py` |
| predicted DC gain against the same AC simulation at 1 Hz, within 1 dB | +0.01, +0.02, +0.01 dB | `tests/test_opamp.py` |
| predicted phase margin against the `loop` bench on the netlist with the output wiring added, within 3 deg | -1.5, -1.5, -1.3 deg | `tests/test_opamp.py` |
| gm1/(2 pi Cc) against a hand calculation from gm1 and the kit's MIM formula | equal | `tests/test_opamp.py` |
| offset sigma against a hand figure from the kit's `sw_mm_vth0` constants and gm3/gm1 from ngspice, within 3% | 1.183 against 1.186 mV at `tt` | `tests/test_opamp.py` |
| predicted input noise against the `noise` bench on the netlist | within 0.1% | `tests/test_opamp.py` |

The figures are from the test run of the same tables. The loop bench adds the 0.2 pF of output wiring that the prediction counts for the layout. Without it the bench reads about 0.8 deg more.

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

signoff runs every bench on the netlist that Magic extracts, with wire resistance and capacitance, from the block's layout. The worst values over `tt`, `ss_hot` and `ff_cold` come from the `signoff run signoff/opamp.toml` at commit 95983d1 (also in `doc/datasheets/opamp.md`), next to the same benches on the schematic in an earlier run that day.

| row | worst after extraction | corner | on the schematic | limit |
|---|---|---|---|---|
| supply current | 1.506 uA | `ss_hot` | 1.506 uA | at most 2 uA |
| DC gain | 88.4 dB | `tt` | 88.4 dB | at least 70 dB |
| unity-gain bandwidth | 309 kHz | `tt` | 328 kHz | at least 200 kHz |
| phase margin | 64.6 deg | `ff_cold` | 67.4 deg | at least 55 deg |
| input noise at 1 kHz | 340 nV/rtHz | `ss_hot` | 340 nV/rtHz | at most 400 nV/rtHz |
| offset sigma, 40 samples | 1.27 mV | `tt` | 1.07 mV | at most 2 mV |
| CMRR at 100 Hz (stretch) | 100.0 dB | `ff_cold` | 100.2 dB | at least 80 dB |
| PSRR of `vdd` at 1 kHz (stretch) | 71.6 dB | `ss_hot` | 72.3 dB | at least 70 dB |
| PSRR of `vss` at 1 kHz (stretch) | 47.0 dB, missed | `ss_hot` | 47.5 dB | at least 70 dB |
| area (stretch) | 14,014 um2 | | | at most 20,000 um2 |

The stretch row `cmrr_mismatch` holds the `cmrr` bench to 80 dB on each of 40 mismatch samples at `tt`. signoff at commit 48144d1 (a CI run on a clean clone), whose op-amp is the one above, gave 40 values from 79.34 to 111.1 dB after extraction, and sample 34 misses by 0.66 dB. The row stands as `unmet:cmrr_mismatch` on `signoff/pending`, and no design change has been tried for it.

The two offset figures come from different random draws, because the extracted netlist numbers its devices in another order, and earlier extractions gave 1.52 mV. With 40 samples each estimate carries about 11% of standard error. The 500-sample run below settles it at 1.11 mV. The rejection of `vss` sits near GBW/f, the bound of plain Miller compensation, and stays open in `signoff/pending`.

## Planted faults

| fault | patch | caught by, in the fault run of 2026-12-23 |
|---|---|---|
| tail mirror at a quarter of its ratio | `tests/faults/tail_quarter.patch`: M5 from 8 fingers to 2 after step 9 | unity-gain bandwidth 68.5 kHz at `ss_hot` |
| Cc cut to a quarter | `tests/faults/cc_quarter.patch`: Cc from 21.1 to 10.55 um sides after step 9 | phase margin 5.7 deg at `ff_cold` |
| router shorts the first-stage output to the output | `tests/faults/router_short.patch`: `out1` lands on the trunk of `out` | LVS of `opamp`, `out1` unmatched |
| one metal spacing narrowed | `tests/faults/narrow_metal_spacing.patch`: met2 bus pitch of the row router | `m2.2` in `opamp` |

`tests/test_faults.py` sizes a patched copy of the project and checks that each sizing fault changes its one device alone.

## Runs outside CI

`make mc500` runs the `offset` bench for 500 mismatch samples on the extracted netlist. The run of 2026-12-23 gave an offset sigma of 1.11 mV at `tt`, from -3.14 to 3.02 mV, against 1.19 mV from the threshold constants with the nfet's factor (1.05 mV without it). The 40-sample figures of the sign-off runs scatter about that value.

`make crossings` runs `op`, `loop` and `loop_high` on the extracted netlist at the crossings of the specification's ranges (`signoff/opamp_crossings.toml`). `loop_high` holds the output at 1.2 V with the inputs at 0.5 V through a 0.7 V shift in the feedback, which leaves M9 on the first-stage side and Cc's bottom plate on `out`. The run of 2026-12-23 gave:

| corner | supply current | unity-gain frequency | phase margin | phase margin at `out` = 1.2 V |
|---|---|---|---|---|
| `tt` | 1.504 uA | 310 kHz | 76.2 deg | 75.4 deg |
| `ss_hot` | 1.506 uA | 313 kHz | 83.9 deg | 83.4 deg |
| `ff_cold` | 1.501 uA | 377 kHz | 64.5 deg | 63.5 deg |
| ss -40 C | 1.500 uA | 465 kHz | 74.6 deg | 74.3 deg |
| ff 85 C at 1.62 V | 1.503 uA | 315 kHz | 79.1 deg | 78.5 deg |
| ss 85 C, passives low | 1.506 uA | 352 kHz | 73.7 deg | |
| ff -40 C, passives high | 1.501 uA | 320 kHz | 74.3 deg | |

No crossing stops the block or misses a row. Note that a resistive divider from `out` is no way to set the output level here. A 14 and 10 MOhm divider put a pole near 60 kHz with the pair's input capacitance, and the loop then showed 29 degrees at `ff_cold` that belong to the testbench.

`make settle` runs the `settle` bench (`benches/opamp/settle.sp`) on the extracted netlist at the three corners. It steps the follower's input by 10 mV and prints the time from the step until the output last leaves a band of 0.1% of its move about its final value. The bench stops without a figure if the output moves less than half the step or is still outside the band in the last 10 us of its 40 us record. `tests/test_benches.py` checks it on a first-order follower, where it must read tau ln(1000) within 0.2%. The run on the layout of commit 4b4d757, with M9's gate on `vdd`, gave 3.63 us at `tt`, 5.78 us at `ss_hot` and 2.01 us at `ff_cold`, a spread of 2.9 to 1 between corners. The bench has no row yet.

## Behavioural model

`make opamp` writes `build/opamp/opamp_va.va`, a Verilog-A module `opamp_va` with the ports `inp`, `inn`, `out`, `vdd` and `vss`. Its parameters come from the sizer's `tt` predictions: the DC gain, the dominant pole, p2, the zero of Rz, the pole of Rz, the mirror's pole and zero, the pair's right half-plane zero, the input capacitance of M1, the systematic offset, the supply current, and output limits 50 mV inside the rails. The limit clamps the internal first-stage node, so that Newton converges when the follower starts saturated. OpenVAF compiles it, and ngspice loads it with `pre_osdi`.

`tests/test_veriloga.py` runs the `loop` bench on the model and on the transistor netlist at `tt`, both with the 0.2 pF of output wiring. The model must agree with the transistors within 0.5 dB of gain, 10% of unity-gain frequency and 3 deg of phase margin. In the test run on the tables of commit 41e9d03 the model gave 88.43 dB, 325.7 kHz and 77.5 deg against 88.42 dB, 327.1 kHz and 78.9 deg for the transistors.
