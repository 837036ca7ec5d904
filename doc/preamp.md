# Preamplifier

The preamplifier is an inverting capacitive-feedback amplifier around an op-amp of its own. The microphone drives `in`, the selected input array couples it to the op-amp's inverting input (the summing node `sum`), and one unit of feedback capacitance and an NMOS pseudo-resistor join `sum` to `out`. The op-amp's non-inverting input sits at `vcm`. The gain is the ratio of unit counts, and the pseudo-resistor with the feedback unit sets the lower cut-off.

| port | direction | function |
|---|---|---|
| `in` | input | microphone signal, DC level 0.5 V |
| `vcm` | input | 0.5 V reference of the op-amp and the replica, from at most 100 kOhm |
| `vpark` | input | 0.5 V, holds the plates of unselected arrays; at most 10 kOhm |
| `s3`, `s10`, `s30` | input | gain select, CMOS levels |
| `out` | output | amplified signal around 0.5 V, up to 2 pF |
| `ibias` | input | sink 100 nA from it |
| `vdd`, `vss` | supply | 1.8 V and ground |

`vcm` carries one replica's current (about 1.4 nA, so 0.14 mV across 100 kOhm) and no signal current. `vpark` carries the signal current of the parked arrays (100 nA for 50 mV peak at 8 kHz at the 3 pF setting, where 40 units are parked), so it must come from a low-impedance source. Tie it to the same 0.5 V as `vcm` through its own buffer or a large decoupling capacitor, because a gain change moves an array's plate from `vpark` to `sum`, and any difference between the two steps the output by that difference times the array's units.

## Gain setting

Each select pin joins its own array to `sum` through an NMOS switch and parks it on `vpark` through a second switch when low. An inverter per pin drives the park switch. The decode is therefore one array per pin.

| s3 | s10 | s30 | input units | gain |
|---|---|---|---|---|
| 1 | 0 | 0 | 3 | 9.54 dB |
| 0 | 1 | 0 | 10 | 20.00 dB |
| 0 | 0 | 1 | 30 | 29.54 dB |
| two or three high | | | sum of their units | 20 log of the sum |
| 0 | 0 | 0 | none | `out` follows `vcm`, no gain |

Two pins high give the sum of their ratios, for example 13 units (22.28 dB) for `s3` and `s10`. The upper cut-off then falls as the summing node's capacitance rises, and the specification's rows hold only the three single settings.

## Pseudo-resistor

The report's pair of diode-connected PMOS devices passes only picoamperes in this process, so its junctions set the resistance. kimta uses a balanced, replica-biased NMOS element instead. Two nfet_01v8 fingers of 0.42/10 um in series (MP1 from `sum` to `mid`, MP2 from `mid` to `out`) carry the feedback. Each has a replica at its outer end: MR is a row of diode-connected fingers of the same size with their sources at `vcm`, which sets MP1's gate `vg`, and MR2 is a second such row with its sources at `out`, which sets MP2's gate `vg2`. Each replica is fed from the op-amp's reference by a chain of the reference device's own 2/4 um fingers in series (MF and MF2), about 1.4 nA each. The replica at `out` carries its feed into the op-amp's output, which drives it.

Both devices sit in weak inversion, and each outer end's gate-source voltage is that of its replica. Near zero bias the element's resistance is therefore

R = 2 U_T N / I_feed

for N fingers in each replica, and the lower cut-off is 1 / (2 pi R C_f). With a large signal across it, whichever device has its source at the outer end saturates at I0 = I_feed / N = 2 U_T / R, in both directions. A first cut with both gates on one replica at `vcm` saturated only when `out` rose above `sum` and conducted exponentially the other way, so it rectified the signal. Its output's mean rode up by about 100 mV under 10 mV peak to peak, its distortion at 100 Hz was 3.5 to 6.5%, and it took 170 to 270 ms to recover from the burst (see "Distortion at 100 Hz" below).

The n+ junctions on `sum` and `mid` leak towards `vss` at 85 C, and the pseudo-resistor must supply that current from `out`, so the sizer holds I0 at three times the summed leakage with a margin of 1.2.

## Sizing

`make preamp` sizes the block from `designs/preamp.toml`, the op-amp from `designs/preamp_opamp.toml`, and the rows of `signoff/preamp.limits.toml`. It prints each step.

1. The unit capacitor is a square MIM of 22.22 um (1.001 pF nominal, 1.125 pF high, 0.883 pF low). The arrays hold 1 unit of feedback and 3, 10 and 30 units of input.
2. The switches are single 0.42/0.15 um nfet fingers. ngspice gives their on-resistance at every corner and the leakage of one drawn strip at 85 C. The switch's pole with the 30-unit array must lie 20 times above the upper cut-off's target. Seven strips of diffusion sit on `sum` and `mid` with the 30-unit array selected (the pseudo-resistor's end, three select switches, the selected plate once for each of its two switches, and `mid`).
3. The feeds' series count (25) is the reference finger's current over the design input of 1 nA, and each chain delivers 1.39 to 1.45 nA over five corners. A run of the element fed as in the block gives I0 at 85 C, and the replicas' finger count follows from I0 proportional to 1/N, rounded down to a multiple of four, so that each replica's pairs of fingers lie in rows mirrored about the element. A second run confirms the count and gives the resistance and the lower cut-off at five corners.
4. The op-amp's rows come from the preamplifier's. Its unity-gain bandwidth at ss_hot with capacitors high must reach the upper cut-off's target (8 kHz times 1.15 for extraction) times the noise gain at the 30 pF setting. Its noise must leave room for the `vcm` source's thermal noise at every setting, and its supply must fit the 2 uA with the feed. The op-amp sizer then runs on its own design file (a 3 pF load and Cc at 0.25 of it), and the predicted upper cut-off adds the pair's gate capacitance to the summing node.
5. The netlists are written, an operating point runs at five corners, and every row's bench runs at the three corners of the limits file on the written netlists.

The preamplifier's op-amp is sized by the same sizer as the signed-off `opamp`, with a lighter load (2 pF and at most 1 pF through the feedback unit) and a smaller Cc. It draws 1.30 uA, against 1.61 uA for the signed-off op-amp, and reaches a higher bandwidth. Its netlist carries the junctions of every finger, as does the preamplifier's. Its wiring terms are the signed-off op-amp's extraction.

## Benches

Every bench runs at 1.8 V with 100 nA sunk from `ibias`, `in` at 0.5 V, 2 pF on `out`, `vcm` from 0.5 V through 100 kOhm and `vpark` through 10 kOhm. Both resistors add their noise. `[spice]` of `signoff/preamp.toml` lowers gmin to 1e-16 S, because the default 1e-12 S puts 0.5 pA across every junction. The post scripts are `python -m kimta.premeasure`.

| bench | prints | method |
|---|---|---|
| `pre_op` | `idd_ua`, `out_dc_v` | operating point at the 30 pF setting |
| `pre_ac` | `gain_3p_db`, `gain_10p_db`, `gain_30p_db`, `f_low_max_hz`, `f_low_min_hz`, `f_high_khz` | AC from 10 mHz to 10 MHz at each setting; gain at 1 kHz; cut-offs where the gain falls 3 dB under it, walking out from 1 kHz |
| `pre_noise` | `vn_1k_30p_nv`, `vn_1k_3p_nv`, `vn_band_uv` | `.noise` referred to `in`; the output noise from 100 Hz to 8 kHz at 30 pF over the gain at 1 kHz |
| `pre_thd` | `thd_1k_pct`, `thd_100_pct`, `out_mean_1k_v`, `out_mean_100_v` | 10 mV peak to peak at `in`, 30 pF; each period's mean of `out`, and once it changes by at most 0.2 mV from one period to the next, THD of harmonics 2 to 10 over the four whole periods that follow; fails when the mean never settles |
| `pre_burst` | `recovery_ms` | 50 mV peak at 1 kHz for 20 ms at 30 pF; time from the burst's end until `out` stays within 10 mV of its level before the burst |

## Sizes

| device | role | size |
|---|---|---|
| CF, C3, C10, C30 | feedback and input arrays | 1, 3, 10 and 30 units of 22.22 x 22.22 um |
| MP1, MP2 | pseudo-resistor, `sum` to `mid` to `out` | 1 finger each of 0.42/10 um |
| MR, MR2 | replicas, diodes from `vg` to `vcm` and from `vg2` to `out` | 160 fingers each of 0.42/10 um |
| MF, MF2 | feeds, from `vdd` to `vg` and `vg2`, gates on `ibias` | 25 fingers each of 2/4 um in series |
| MS3, MS10, MS30 | select switches, plate to `sum` | 1 finger each of 0.42/0.15 um |
| MK3, MK10, MK30 | park switches, plate to `vpark` | 1 finger each of 0.42/0.15 um |
| MN3 to MQ30 | select inverters | 0.42/0.15 um |
| `preamp_opamp` | the op-amp | pair 4 fingers of 10/4 um each, M7 36 fingers of 2/4 um, M6 2 fingers of 1/1 um, M9 7 fingers of 1/1 um, Cc 19.25 x 19.25 um |

Each feed carries 1.39 to 1.45 nA over five corners. The element measures 5.5 to 7.9 GOhm and its ceiling 8.5 to 9.0 pA (step 3 of `make preamp` at commit fb2a144), so the sizer predicts a lower cut-off of 17.9 Hz at `ss_hot`, 24.3 Hz at `tt` and 32.7 Hz at `ff_cold`. The summing node and `mid` carry seven strips of n+ diffusion, which leak 2.39 pA at 85 C against a ceiling of 8.76 pA at `ss_hot`. The switch measures 6.35 kOhm at `ss_hot`, so its pole with the 30-unit array lies at 742 kHz. The predicted upper cut-off at `ss_hot` is 9.75 kHz, with the pair's 0.41 pF of gate capacitance and 218 fF of extracted wiring on the summing node.

## Layout

`make preamp-cells` draws `preamp_opamp` and `preamp` from the sizings that `make preamp` wrote (`kimta/layout/preamp.py`), and writes the preamplifier's netlist again from the same sizing, so that the netlist and the layout always come from one finished sizing. The block measures 289.7 by 362.0 um inside its n-tap guard ring on `vdd` (the LEF check of the sign-off run at commit 49c4ed6).

The 44 units form one array of 9 by 5 places at a pitch of 25.62 by 24.82 um, inside a ring of 32 dummy units (11 by 7 places in all). C30 fills six columns in three mirrored pairs and C10 the two columns beside the middle one. The middle column holds CF on the array's centre, C3 in the two places below it and the one above, and a spare dummy at its top. The centroids of CF, C10 and C30 lie on the array's centre, and that of C3 lies two thirds of a row pitch (16.5 um) below it, as `make inspect` prints. Each unit's top plate (met4) reaches its column's channel through a short stub, and every column but the middle one holds a single array, so each channel carries one top-plate net. The summing node runs in the channel to the right of the middle column, with a `vss` wire on its far side, and `p3` in the channel to its left. The bottom plates (met3) are joined within each column and leave through a met3 wire in the column's channel, and the middle column's C3 plates are joined to the C10 column on their left. CF's bottom plate drops to `out` on met2 under the middle column. Under the array, `in` is gathered on met2, and `p30` and `p10` on met3.

A dummy has both plates on `vss`, tied through one via3 on a tab of its bottom plate. The dummies are joined around the ring on met3, and the bottom row is tied to a met1 bus. A dummy carries the unit's capm and plates, but only 16 via3 in its middle, because the full array of a shorted unit made Magic's resistance extraction split each dummy into about 1,750 resistors (57,824 on `vss` in the sign-off run of commit 0e5b911, against 7,708 resistors in all at commit 49c4ed6).

MP1 and MP2 share `mid` in one island on the centre of the element group. Twelve rows of replica islands lie above it and twelve below, each island two fingers on a shared drain, with MR and MR2 rows in the order A B B A outward from the middle, so that both replicas and the element share one centroid. P-tap strips lie between the rows, which the latch-up rule (LU.2) asks for, inside one p-tap ring. The feeds are two rows of series fingers in an n-well ring below the group, and the group's nets run to met3 trunks on its left. The summing node leaves the element upward on met4 over a met3 `vss` shield.

The switches and inverters are one island each, drawn by the block generator as `preamp_switches`, with the summing node's trunk between two `vss` trunks. The op-amp is drawn by the same generator as the signed-off `opamp` and placed as a cell, and its trunks are extended up out of its top. Under the switches, horizontal runs join the summing node, `out`, `vcm`, `ibias`, `vss` and `vdd` of the three cells.

The netlists carry no diode for the n-well. Magic extracts none, so LVS would fail on it, and the diode lies between `vdd` and `vss`, where it adds only to the supply current.

`make inspect` checks the unit grid, the dummy ring, the count and the centroid of each array, the common centroid of MR, MR2 and the element, the block's n-tap ring and a p-tap ring on `vss` around every NMOS group.

## Figures

The table gives every row at the three corners of the limits file on the extracted netlist, from `signoff run signoff/preamp.toml` at commit 49c4ed6, which signs the block off, with the schematic's figures from step 5 of `make preamp` at commit fb2a144 (the same sizing) in brackets.

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| supply_current | at most 2 uA | 1.305 (1.305) uA | 1.306 (1.306) uA | 1.301 (1.301) uA |
| output_level | 0.4 to 0.6 V | 0.5002 (0.5002) V | 0.5151 (0.5151) V | 0.5002 (0.5002) V |
| gain_3p | 9.24 to 9.84 dB | 9.572 (9.574) dB | 9.574 (9.574) dB | 9.569 (9.571) dB |
| gain_10p | 19.7 to 20.3 dB | 20.039 (20.03) dB | 20.038 (20.03) dB | 20.038 (20.03) dB |
| gain_30p | 29.24 to 29.84 dB | 29.561 (29.55) dB | 29.546 (29.54) dB | 29.573 (29.56) dB |
| low_cutoff | at most 100 Hz | 26.52 (27.64) Hz | 19.64 (20.39) Hz | 34.70 (36.39) Hz |
| low_cutoff_floor | at least 1 Hz | 26.38 (27.48) Hz | 19.47 (20.19) Hz | 34.63 (36.28) Hz |
| high_cutoff | at least 8 kHz | 11.18 (11.57) kHz | 9.27 (9.59) kHz | 15.42 (16.01) kHz |
| noise_30p | at most 450 nV/rtHz | 338.2 (336.6) | 358.9 (357.6) | 285.8 (283.9) |
| noise_3p | at most 600 nV/rtHz | 474.6 (467.0) | 497.5 (490.3) | 409.4 (402.3) |
| noise_band | at most 30 uVrms | 24.78 (24.71) | 26.17 (26.15) | 20.94 (20.80) |
| distortion | at most 1% | 0.241 (0.208)% | 0.213 (0.202)% | 0.260 (0.226)% |
| recovery | at most 1000 ms | 25.7 (22.6) ms | 41.3 (39.2) ms | 23.9 (20.8) ms |
| distortion_100 (stretch) | at most 1% | 0.95 (0.98)% | 1.40 (1.45)%, missed | 1.12 (1.16)%, missed |
| low_cutoff_mismatch (stretch) | at most 100 Hz | 23.7 to 32.2 Hz over 40 samples | | |
| area (stretch) | at most 60,000 um2 | 104,864 um2, missed | | |

Both planted faults are caught in the same run. Two feedback units give `gain_30p` 23.54 dB at `ss_hot`, and the feeds cut to 2 fingers in series give `low_cutoff` 311.7 Hz at `ff_cold`.

The extraction adds 44 fF a unit to every array (`make wirecap`), so the feedback unit grows by 4.4% and the lower cut-off falls by about the same share, from 27.64 to 26.52 Hz at `tt`. The gains keep their ratios. The summing node carries 124.4 fF of wire, 43.4 fF of it to `out` beside the feedback unit, which is that unit's own term (the input arrays carry 43.4 to 44.7 fF a unit). Its next largest terms are 40.3 fF to `vss` and 9.8 fF to `vdd`, and it has 7.0 fF to `vcm`, 0.84 fF to `in` and at most 0.25 fF to each select line. `mid` carries 0.13 fF. The upper cut-off falls by 3.3% at `ss_hot` (9.27 against 9.59 kHz). The extraction adds both the summing node's wiring and the same term on the op-amp's own Cc, and this run does not separate the two.

The output sits 15 mV above rest at 85 C, because the leakage of `sum` holds the element off zero. The noise rows include the thermal noise of the 100 kOhm `vcm` source, about 45 nV/rtHz at 85 C before the noise gain of each setting.

## Crossings

`signoff sim signoff/preamp_crossings.toml pre_op pre_ac` (the commands of `make preamp-crossings`) ran once on the extracted netlist of commit 075fbbb, on four cores beside a CI run, at the corners and the crossings. Every row that these benches measure holds at every case. The run also started 40 mismatch samples of `pre_ac` at each case for `low_cutoff_mismatch`. It was stopped after the 40 at `tt` and 27 at `ss_hot`, because the samples at all seven cases would have taken over two hours.

| case | supply | out DC | gain 30 pF | lower cut-off, least to greatest | upper cut-off | lower cut-off over mismatch samples |
|---|---|---|---|---|---|---|
| tt | 1.305 uA | 0.5002 V | 29.561 dB | 26.38 to 26.52 Hz | 11.18 kHz | 23.7 to 32.2 Hz, 40 samples |
| ss 85 C | 1.306 uA | 0.5151 V | 29.546 dB | 19.47 to 19.64 Hz | 9.27 kHz | 17.9 to 23.4 Hz, 27 samples |
| ff -40 C | 1.301 uA | 0.5002 V | 29.573 dB | 34.63 to 34.70 Hz | 15.42 kHz | not run |
| ss -40 C | 1.300 uA | 0.5002 V | 29.567 dB | 30.01 to 30.11 Hz | 13.52 kHz | not run |
| ff 85 C, 1.62 V | 1.306 uA | 0.5149 V | 29.557 dB | 22.19 to 22.33 Hz | 10.40 kHz | not run |
| ss 85 C, passives low | 1.306 uA | 0.5151 V | 29.575 dB | 24.68 to 24.79 Hz | 11.69 kHz | not run |
| ff -40 C, passives high | 1.301 uA | 0.5002 V | 29.556 dB | 27.38 to 27.50 Hz | 12.18 kHz | not run |

The schematic of commit ca57881, with 188 replica fingers, spread the lower cut-off over its 40 samples from 15.8 Hz (`ss_hot`) to 34.2 Hz (`ff_cold`).

## Distortion at 100 Hz

The stretch row `distortion_100` is missed at `ss_hot` only. At 100 Hz the feedback unit's impedance (1.6 GOhm) is comparable to the element's resistance, so the element's own nonlinearity carries a large part of the feedback current. Four designs were run at the three corners on the schematic with `pre_op`, `pre_ac`, `pre_thd` and `pre_burst`. The first three are edits of the first cut's netlist (commit 5143601, both gates on one replica, `vcm` through 1 MOhm), each with the replica's finger count set for the same resistance or, in the third, three times it. The fourth is the design now in `cells/preamp.spice`.

| attempt | `distortion_100` tt / ss_hot / ff_cold | `distortion` (1 kHz) | other rows |
|---|---|---|---|
| first cut: 2 devices in series, 104 replica fingers | 5.60 / 3.48 / 6.55% | 0.62 / 0.39 / 0.73% | all binding rows met; mean under signal 0.60 V; recovery 173 to 271 ms |
| 1: 4 devices in series, 52 replica fingers | 5.77 / 3.50 / 6.71% | 0.71 / 0.46 / 0.83% | two more strips on the middle nodes take the ceiling under three times the leakage |
| 2: 8 devices in series, 26 replica fingers | 5.84 / 3.28 / 6.80% | 0.86 / 0.53 / 0.97% | `gain_30p` 29.76 dB at ff_cold, near its 29.84 dB bound |
| 3: 2 devices, 312 replica fingers (a third of the current a finger) | 1.90% / no figure / 2.24% | 0.22% at tt, no figure at ss_hot | at ss_hot the lower cut-off falls to 3.4 Hz, `out` sits at 0.540 V, the 1 kHz mean never settles within 0.2 mV a period, and `out` does not recover within the 1.5 s record; the ceiling is 1.2 times the leakage |
| 4, carried: balanced, 188 fingers in each replica (160 in the drawn block) | 0.84 / 1.20 / 0.99% | 0.20 / 0.18 / 0.22% | all binding rows met; recovery 24 to 41 ms |

More devices in series spread the swing, but the shared gate still lets the device at `out` conduct exponentially when `out` falls, so attempts 1 and 2 change nothing. A lower cut-off helps (attempt 3), but the leakage ceiling forbids it. The balanced element saturates alike in both directions, so its distortion is mostly third order, and it was carried. The best figure was 1.20% at `ss_hot` on the schematic with 188 replica fingers (make preamp at commit ca57881). The seventh strip on `sum` and `mid` took the replicas to 160 fingers, which raised the lower cut-off, and the drawn block gives 1.40% at `ss_hot` on its extracted netlist (sign-off run at commit 49c4ed6), which stands in `signoff/pending`.
