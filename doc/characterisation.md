# Characterisation

kimta sizes every device from tables that ngspice writes for `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`. You rebuild them with `make tables`, which writes `build/gmid/`. CI compares that folder with the committed copies in `data/gmid/`, and `make update-tables` copies a new run over them.

## Sweeps

One ngspice run covers one device at one corner. Its deck holds one instance of every finger width and length in parallel, because loading the model library costs about 5 s per run. Each run steps the drain and bulk sources and sweeps the gate, and the device probes (`@m.xN.m...[gm]` and so on) give every quantity of every instance at once.

| axis | values |
|---|---|
| finger width | 0.42, 1, 2, 4 and 10 um |
| length | 0.5, 1, 2, 4, 8, 10 and 16 um |
| VGS | 0 to 1.8 V in 25 mV steps |
| VDS | 0, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.6, 0.9, 1.2, 1.5 and 1.8 V |
| VSB | 0, 0.3, 0.6 and 0.9 V |

| corner | model section | temperature |
|---|---|---|
| `tt` | tt | 27 C |
| `ss_hot` | ss | 85 C |
| `ff_cold` | ff | -40 C |
| `ss_cold` | ss | -40 C |
| `ff_hot` | ff | 85 C |

VDS reaches 1.8 V because the source of M7 sits 1.3 V from its drain in the follower. Below 0.3 V the grid is densest, because gds changes fastest there, and the tail source M5 sits at 0.21 V at `ff_cold` and 0.41 V at `ss_hot`. VSB reaches 0.9 V because the nulling devices' source is the first-stage output, 0.55 to 0.69 V over the corners. The width is an axis of the table and is never scaled, because the model's bins disagree from one width to the next. Each point holds ID, gm, gds, gmb, cgg, cgs, cgd, cdb, the overlap capacitances cgso and cgdo, vth and vdsat as ngspice's BSIM4 probes give them. The probe `cgg` is the intrinsic gate capacitance alone, so the sizers use cgg + cgso + cgdo (the lookup's `cgate`). The overlaps add 12 to 23% to the nfet's cgg at L of 1 um and below, and 4 to 7% to the pfet's. The source is grounded, and for the pfet every voltage is a magnitude. The probes already return ID, vth and vdsat of the pfet as positive numbers.

Every table is a CSV file of 143,080 rows, stored xz-compressed as `DEVICE.CORNER.csv.xz` (3.2 to 3.5 MB, 33.5 MB for all ten). The VGS step of 25 mV is the coarsest that keeps every lookup and prediction test within its tolerance, and it keeps the committed tables under 40 MB. The compression uses fixed settings, so a rebuilt table is byte-equal to the committed one. Its header names the generator, the model section, the temperature and the columns with their units.

The ten runs took 64 s on 5 workers and 5 min 31 s of CPU in the run of commit 41e9d03 that wrote the committed tables, and the fits another 34 s, so expect about 4 minutes on 2 cores. `make tables` prints the time of its runs. Each run has its own folder under `build/characterise/` with a `.spiceinit` that sets one thread.

## Lookups

`kimta.gmid` reads a table and answers at a drawn finger width and length, which must lie on the grid exactly. Any value outside the grid raises `TableError`, because kimta never extrapolates.

Between grid points of VGS and VSB, ID, gm, gds, gmb and cgg are interpolated geometrically (linearly on their logarithm), and the other quantities linearly. In weak inversion these quantities change by a constant factor per step, so a straight line between two VSB points read ID 45% high for a 1/1 um nfet at VSB = 0.15 V, and the geometric form reads it within 1% of ngspice. Along VDS a monotone cubic runs through the grid points above 0 V, on the logarithm of the same quantities. A straight line would miss gds badly, because the tail source's gds halves between 0.3 and 0.6 V, and a linear interpolation there was 23% high against ngspice. A lookup by current density (`Table.by_density`) finds the VGS of the density on each neighbouring grid curve before it interpolates, so the body effect's threshold shift is not smeared.

A lookup by gm/ID (`Table.by_gmid`) finds every VGS where the curve crosses the target. The pfet's gm/ID falls to about 17 /V near 5 nA per square, stays there to about 100 nA per square with a small dip and rise, and then falls again. A target inside that band has several answers, so you must name the branch by a range of ID/(W/L). A lookup whose answer is not unique fails with the current density of each branch.

## The five steps

`make plots` draws the five figures of *Design and Simulation of Low Power Low Noise Analog Front End for Digital Hearing Aid*, section 3.4.2, for each device at `tt` into `build/plots/`, at W = 2 um and VDS = 0.6 V for every length.

1. ID against VGS.
2. gm against VGS, with the numerical derivative of ID drawn as dots over ngspice's gm.
3. gm/ID against VGS.
4. ID/(W/L) against VGS.
5. gm/ID against ID/(W/L), with the weak-inversion choice marked.

The choice of step 5 is taken at 10 nA per square, which puts the pfet on the flat part of its hump. The values below come from the committed tables.

| device | finger | VGS | gm/ID |
|---|---|---|---|
| nfet_01v8 | 2/4 um | 0.418 V | 24.6 /V |
| nfet_01v8 | 10/4 um | 0.410 V | 25.0 /V |
| pfet_01v8 | 2/4 um | 0.856 V | 17.2 /V |
| pfet_01v8 | 10/4 um | 0.901 V | 17.5 /V |

## Slope factor and channel-length modulation

`data/gmid/fits.csv` holds n and lambda for every device, corner, finger width and length.

- n comes from a straight-line fit of ln(ID) against VGS over five points (100 mV) centred on the steepest slope, at VDS = 0.6 V and VSB = 0, so n = 1/(slope kT/q). The steepest slope lies in deep subthreshold (ID of 1e-19 to 1e-13 A), where no device of the blocks works, so `n_10na` also gives n = 1/(UT gm/ID) at 10 nA per square.
- lambda comes from a straight-line fit of ID against VDS at 0.3, 0.6, 0.9 and 1.2 V, ID = I0 (1 + lambda VDS), the form of the report's equation 3.6. It is taken at the VGS where ID/(W/L) at 0.6 V is nearest 100 nA per square.

The table compares the fits at `tt` for 2 um fingers with the report's 0.18 um values. The report's values are only compared, never used as pass marks.

| length | nfet n | nfet n at 10 nA | nfet lambda | pfet n | pfet n at 10 nA | pfet lambda |
|---|---|---|---|---|---|---|
| 0.5 um | 1.455 | 1.602 | 0.193 /V | 1.261 | 2.251 | 0.144 /V |
| 1 um | 1.356 | 1.517 | 0.186 /V | 1.237 | 2.216 | 0.041 /V |
| 2 um | 1.429 | 1.559 | 0.176 /V | 1.259 | 2.209 | 0.020 /V |
| 4 um | 1.444 | 1.573 | 0.112 /V | 1.284 | 2.247 | 0.017 /V |
| 16 um | 1.438 | 1.571 | 0.082 /V | 1.274 | 2.257 | 0.009 /V |
| report, 0.18 um | 1.479 | | 0.15 /V | 1.602 | | 0.057 /V |

The nfet's n lies within 2 to 8% of the report's value, and the pfet's is about 20% lower. At 10 nA per square, where the blocks work, n is higher, because gm/ID there is below its weak-inversion peak, and the pfet's hump lowers its gm/ID to about 17 /V (n = 2.2). The steepest slope of both SKY130 devices sits within 60 mV of VGS = 0, where the model has no leakage floor to flatten it. Note that lambda depends on the bin as much as on the length. A 10 um pfet finger gives 0.012 /V at L = 4 um but 0.070 /V at L = 8 um and above, so the sizer must read lambda, like every other quantity, at the drawn width.

## Checks

| check | tolerance | test |
|---|---|---|
| ID times dln(ID)/dVGS against ngspice's gm, one weak and one strong point per device | 2% | `tests/test_gmid.py` |
| a middle and a far-edge table point, with cgate, against a separate ngspice `.op` of a single nfet | 1% | `tests/test_gmid.py` |
| ID, gm and gds of 279 lookups per device between grid points (W = 1 um, tt) against ngspice `.op` at each looked-up bias | 10% | `tests/test_lookups.py` |
| n at 10 nA per square against the ln(ID) slope over two grid steps either side | 5% | `tests/test_fits.py` |
| fitted n against ln(I2/I1) over VGS2 - VGS1 at the ends of the fit window | 2% | `tests/test_fits.py` |
| fitted lambda against the two-point form of equation 3.6 at 0.3 and 1.2 V | 5% | `tests/test_fits.py` |
| pfet gds/ID at W = 2 and 10 um, L = 4 um and equal density | must differ by over 20% | `tests/test_gmid.py` |
