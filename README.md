# kimta

kimta sizes analog blocks for the SKY130 1.8 V devices with the gm/ID method. It characterises `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` with ngspice and sizes a block from the resulting gm/ID tables. It then writes the block's SPICE netlist, draws its layout with `klayout.db` and hands both to `signoff`. The tool is proved on the micropower blocks of a hearing-aid front end, a two-stage Miller op-amp, a dynamic latched comparator and a capacitive-feedback preamplifier, following *Design and Simulation of Low Power Low Noise Analog Front End for Digital Hearing Aid*.

## Current state

The gm/ID tables of both devices are built at five corners (`make tables`, which prints its time, about 2 minutes on 5 or more cores) and committed in `data/gmid/` (33.5 MB of xz), with the fitted slope factor n and lambda in `data/gmid/fits.csv`. `doc/characterisation.md` describes the sweeps, the lookups and the fits, and `make plots` draws the report's five-step figures into `build/plots/`.

`make opamp` sizes the two-stage Miller op-amp from the committed tables in nine steps and writes `build/opamp/sizing.json` and the netlist `build/cells/opamp.spice` (committed as `cells/opamp.spice`). `doc/sizing.md` gives the steps, the sized devices and the predictions.

The three central cells of the op-amp are drawn from `designs/opamp.toml` with the finger counts and sizes of `sizing.json`.

| cell | devices | layout |
|---|---|---|
| `opamp_pair` | M1/M2 PMOS input pair, 4 fingers of 10/4 um each | common-centroid row with dummies, n-well guard ring |
| `opamp_load` | M3/M4 NMOS mirror load, 2 fingers of 1/16 um each | A B B A row, p-tap ring |
| `opamp_cc` | Cc, `sky130_fd_pr__cap_mim_m3_1` | 21 x 21 um |

The whole op-amp is drawn as the block `opamp` (`doc/layout.md`), with a LEF abstract in `lef/opamp.lef`. The testbenches in `benches/opamp/` measure every row of the specification on the extracted netlist, and three rows of the project's own in `signoff/opamp.toml`: the settling of a 10 mV step, the phase margin with the output at 0.2, 0.9 and 1.6 V, and the phase margin over 40 mismatch samples at `ff_cold`. `make opamp` also writes a behavioural Verilog-A model (`build/opamp/opamp_va.va`), which OpenVAF compiles in its test.

This is the op-amp's second revision. Its nulling device M9 is biased from a replica (M10 to M12), so that Rz follows 1/gm6 over the corners, and the sizer carries the wire capacitance of `n1`, `out1` and `out` from the last extraction. The sizer takes the compensation as a design input, and three attempts against the rejection of `vss` (`designs/opamp_cascode.toml`, `designs/opamp_buffer.toml`, `designs/opamp_cascode_fast.toml`) were sized and judged at schematic level. None was carried, and `doc/sizing.md` gives the bound that they ran into and their figures.

`make comparator` sizes the dynamic latched comparator in seven steps from `designs/comparator.toml`, running the project's own comparator benches (`benches/comparator/`) through ngspice with the wire capacitances of a stored extraction, and writes `build/comparator/sizing.json` and the netlist `build/cells/comparator.spice` (committed as `cells/comparator.spice`). Its first stage is a PMOS pair fed by a tail capacitor, which integrates a limited charge, and a separate latch stage and a NOR latch decide and hold. `make comparator-cells` draws it as two halves mirrored about a vertical axis, with the input pair as a cross-quad on the axis and tracks only between the device rows (`kimta/layout/compact.py`), with a LEF abstract in `lef/comparator.lef`, and signoff measures every row on its extracted netlist. `doc/comparator.md` gives the design, the steps, the layout and its figures at three corners beside those of the StrongARM that it replaced, and `doc/datasheets/comparator.md` its datasheet. `kimta comparator-va` writes a behavioural Verilog-A model (`build/comparator/comparator.va`) from the sign-off figures at `tt`, which OpenVAF compiles in its test. The comparator's rows are stretch rows but for the binding row `quantiser_function`, which holds every trial decision right, so signoff judges the block and signs it off. `studies/comparator_stage/study.py` runs the first-stage study and the recorded attempts of the second cut outside CI.

`make preamp` sizes the capacitive-feedback microphone preamplifier in five steps from `designs/preamp.toml` and its own op-amp from `designs/preamp_opamp.toml`, which the op-amp's sizer sizes from the preamplifier's rows. It writes `build/preamp/sizing.json` and the netlists `build/cells/preamp.spice` and `build/cells/preamp_opamp.spice` (committed in `cells/`), and runs every bench in `benches/preamp/` at three corners. `kimta premeasure` is the benches' post script, which measures the cut-offs, the band noise, the distortion once the output's mean has settled, and the recovery from the files that the decks write. `make preamp-cells` draws the preamplifier and its op-amp from those sizings (`kimta/layout/preamp.py`): one common-centroid array of the 44 capacitor units inside a ring of dummy units, the pseudo-resistor and its replicas as one group with a common centroid, the switches and the op-amp as cells, with a LEF abstract in `lef/preamp.lef`, and signoff measures every row on its extracted netlist. `make wirecap` prints the summing node's extracted capacitance to every other net. `doc/preamp.md` gives the design, the steps, the layout, the figures at three corners and the crossings, and `doc/datasheets/preamp.md` its datasheet.

The router draws the two nets of each differential pair alike, and `kimta wirecap` holds their extracted wire capacitances within 10% of each other (`make wirecap`, run by CI after sign-off). `kimta wiring` prints the comparator's `[wiring]` terms from an extracted netlist.

## Tools

| tool | version | use |
|---|---|---|
| ngspice | 45 | characterisation and testbenches |
| Magic | 8.3 | DRC and extraction |
| netgen | 1.5 | LVS |
| KLayout | 0.30 | DRC, and the `klayout` Python module from PyPI, which provides `klayout.db` for layout generation |
| OpenVAF | OpenVAF-reloaded | compiles the behavioural Verilog-A model |
| `signoff` | the machine's own | runs DRC, LVS, extraction and the benches over corners and mismatch |

Only `SIGNOFF PASS` on the last line of `signoff run` means that a block is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and the block is not signed off.

The Python packages (numpy, scipy, klayout, gdstk and pytest, with matplotlib as the optional extra `plot`) are installed from PyPI into `.venv` by make. Every package named here is served by PyPI, and none is replaced by a substitute. The layout check reads the built GDS with gdstk, so that it shares no reader with the `klayout.db` generator that wrote the file.

## Getting started

Two commands set up a fresh clone. Each one creates `.venv` and installs what it needs.

To build the cells from source into `build/` and sign them off, run:

```
make signoff
```

This sizes the comparator and the preamplifier, rebuilds the gm/ID tables into `build/gmid/`, sizes the op-amp, draws the cells of the op-amp, the comparator and the preamplifier, checks the guard ring of every cell and of every member of the op-amp, judged by implant, well and net, and the gate centroids of every matched group, in the comparator its two rings, the quad's centroids and every other device against its mirror image, and in the preamplifier its unit grid, dummy ring, the centroids of each array and of the pseudo-resistor's group and its rings (`make inspect`), runs `signoff run` on `signoff/opamp.toml`, `signoff/comparator.toml` and `signoff/preamp.toml`, holds the wire capacitance of each differential pair in both extractions and prints the preamplifier's summing node against every other net, writes the comparator's Verilog-A model, and then prints the open rows of `signoff/pending`. Most of its time goes to sizing the comparator and to the signoff runs.

To run the tests, run:

```
make test
```

This runs pytest on `tests/`.

CI runs `.ci/run`, which removes any old `.venv` and `build/`, runs both steps, and fails when any signoff run, the pair wire-capacitance check, the comparator's Verilog-A model or the listing of `signoff/pending` fails. It sizes the comparator and the preamplifier once, side by side and before the tests, and the tests read those sizings through `KIMTA_COMPARATOR_BUILD` and `KIMTA_PREAMP_BUILD`. It draws every cell and runs `make inspect` next, and starts the sign-off of the comparator and the preamplifier before the tests and the tables, because their extracted benches take most of its time. The op-amp's sign-off follows the tables, which it compares with `data/gmid`. Each stage prints its time.

The comparator's sign-off solves with KLU, four times as fast as Sparse on its extracted netlist (the comparison is in `signoff/comparator.toml`), and the preamplifier's `pre_ac` and `pre_noise` read the supply from its source instead of from an operating point of their own. Before these changes the CI machine's run of commit 7868ca6 took 83 min 17 s and failed: `cmp_decide` of the comparator at tt had not finished after signoff's 30 minutes. The runs below are clean clones with an empty HOME; the 4-core run is pinned with `taskset -c 0-3`, with the other 4 cores mostly idle. Every one passed. On 8 cores CI ends in 39 min 16 s, within the 60-minute budget; on 4 cores it takes 73 min 12 s, over it, because the whole run needs about 16,500 s of processor time (16,761 s on 8 cores, 16,543 s on 4).

| stage | 8 cores (666fdc7) | 4 cores (666fdc7) | 8 cores (5d40a4f, with the extra operating points) |
|---|---|---|---|
| `make comparator` and `make preamp` side by side, with the virtual environment | 8 min 0 s | 12 min 54 s | 10 min 27 s |
| `make inspect`, with every cell drawn | 59 s | 1 min 20 s | 1 min 16 s |
| `make test` (884 passed, 5 listed misses), beside the comparator's and the preamplifier's sign-off | 15 min 30 s | 25 min 31 s | 19 min 38 s |
| `make tables` | 2 min 58 s | 6 min 0 s | 3 min 58 s |
| the op-amp's sign-off and the end of the other two | 11 min 46 s | 27 min 24 s | 21 min 7 s |
| whole run, every block ending in SIGNOFF PASS | 39 min 16 s | 73 min 12 s | 56 min 29 s |

The 2-core run of commit f1a43b6 passed in 38 min 12 s, with the comparator signed off on its schematic and the first revision of the op-amp. CI has not been timed on 2 cores since the comparator moved to its extracted netlist and the op-amp gained its settling and phase-margin rows.

Seven more targets run outside CI. `make preamp-crossings` runs the preamplifier's `pre_op` and `pre_ac` on its extracted netlist at its corners and the crossings. `make datasheet` writes `doc/datasheets/opamp.md`, `doc/datasheets/comparator.md` and `doc/datasheets/preamp.md` from the last sign-off runs and from `make ranges`, which measures the op-amp's input common-mode range and output swing at five corners, `make attempts` sizes and judges the compensation attempts, `make mc500` runs 500 mismatch samples of the op-amp's offset bench, `make crossings` runs the op-amp at the crossings of corners and passives and with its output at 1.2 V, and `make comparator-crossings` runs `cmp_kick` and `cmp_decide` on the comparator's extracted netlist at its corners and the crossings.

## Tree

| folder | contents |
|---|---|
| `kimta/` | the Python package: kit data, ngspice runner, characterisation, gm/ID lookups, fits, the shared sizer helpers, the op-amp, comparator and preamplifier sizers, design file, netlist writer, the range measurement of the op-amp's DC sweeps, the preamplifier benches' measurements, the wire-capacitance checks of pairs and of single nets, and command line |
| `kimta/layout/` | layer and rule values, device primitives, placer, row router, cell generators, block assembly, the comparator's and the preamplifier's floorplans, and the checks of rings, centroids and the preamplifier's unit array |
| `kimta/views/` | LEF, Verilog-A and datasheet writers |
| `benches/opamp/` | ngspice testbenches that signoff runs: `op`, `loop`, `noise`, `offset`, `cmrr`, `psrr`, `settle`, `loop_swing`, and outside CI `loop_high` and `ranges` |
| `benches/comparator/` | the comparator's testbenches `cmp_offset`, `cmp_decide` and `cmp_kick`, and the threshold search they share |
| `benches/preamp/` | the preamplifier's testbenches `pre_op`, `pre_ac`, `pre_noise`, `pre_thd` and `pre_burst`, and the sources they share |
| `designs/` | design inputs per block, with the first-cut sizes and the cell patterns |
| `data/gmid/` | committed gm/ID tables and fits, which signoff's `[[rebuilt]]` check holds to the ones just built in `build/gmid/` |
| `lef/` | committed LEF abstracts of the drawn blocks, held to the ones just built |
| `cells/` | committed netlists with a generator header. signoff's `[[rebuilt]]` check holds them to the ones just built in `build/cells/`. |
| `signoff/` | sign-off configuration, locked limits files and `pending` |
| `tests/` | pytest, with `tests/cases` (inputs the project writes), `tests/fixtures` (files taken from elsewhere) and `tests/faults` (planted faults) |
| `doc/` | method notes, with the findings of the design review in `doc/design_review.rst` |
| `studies/comparator_stage/` | the comparator's first-stage study and recorded attempts: the runner, its variants and the figures of its last run |

Generated netlists in `cells/` and abstracts in `lef/` must not be edited. Change `designs/opamp.toml`, `designs/comparator.toml`, `designs/preamp.toml` or `designs/preamp_opamp.toml`, or the generator, run `make cells`, `make comparator`, `make comparator-cells`, `make preamp` or `make preamp-cells`, and copy the files from `build/cells/` and `build/lef/`.

## Open items

`signoff/pending` holds one row for each open item. Rows under `opamp`, `comparator` and `preamp` are read by signoff, and a reason that starts with `tool:` marks an item that signoff cannot judge for this design. Rows under `unmet` are built rows that miss their limit, with the best figure. Rows under `unbuilt` are the project's own list of what the specification asks for and does not exist yet. A row must be removed once nothing fails under it. No release is cut while the file holds a row.

A test case that still fails is kept as a listed miss. It is marked with `listed_miss` in `tests/conftest.py`, which pytest reports as xfail in its summary, and it fails the run once it passes, so that the list only shrinks. `kimta inspect` keeps its own list of matched pairs that the drawn layout misses, prints their distances on every run and fails once one meets the check. These misses are listed now.

| miss | figure | where |
|---|---|---|
| M7's gate centroid against M8, M5 and M10 in the block | 22.830 um against one grid step | `tests/test_layout.py`, `kimta/layout/inspect.py` |
| `make wirecap` holds each pair's total wire capacitance, not each net's coupling to every switching net | the first draw of the second cut held `d1` and `d2` within 8.1% in total with 1.51 and 0.56 fF to `tail` | `kimta/wirecap.py`, `doc/design_review.rst` row 132 |
| `block.check_pairs` holds a pair's total length and set of layers, not the length on each layer | at commit 0bb88a3, `d1` had 31.6 um of met1 against 44.6 um for `d2` | `tests/test_routing.py` |
| `block.check_trunk_order` takes the inputs from the first pair and the drains from the second | a design that lists its pairs in another order is not checked | `tests/test_routing.py` |
