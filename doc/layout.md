# Layout

`make cells` draws every cell of `designs/opamp.toml` with `klayout.db`, from the finger counts and sizes in `build/opamp/sizing.json`. The layout code never reads the netlist, so signoff's LVS compares two descriptions made apart. The rule values come from `kimta/layout/tech.py`, each named after the kit's rule.

## Row cells

A row cell places the fingers of one or two devices of equal size on shared diffusion. The placer (`kimta/layout/place.py`) turns each finger so that neighbours share a strip wherever they can, and breaks the diffusion only where two neighbours have no net in common. Shared strips between different devices carry their common source.

| part | how it is drawn |
|---|---|
| diffusion strips | 0.37 um wide, contacted along their height with licon, li and mcon, and strapped in met1 |
| gates | the first device's gates join a poly bus above the row, the second's a bus below, each contacted once |
| nets | every net on diffusion gets its own met2 bus above or below the row, 0.7 um apart |
| dummies | one at each end, sharing the outer strip, so both its terminals sit on that strip's net, its gate tied to the ring in li |
| ring | a closed ring of tap on the bulk net (n-tap in n-well for the pfet rows, p-tap for the nfet rows) |

| cell | devices | order |
|---|---|---|
| `opamp_pair` | M1 (A), M2 (B) | D A A B B B B A A D, sources on the tail |
| `opamp_load` | M3 (A), M4 (B) | D A B B A D, the dummies on M3's drain n1 with their gates at `vss` |
| `opamp_mirror` | M8 (A), M5 (B) | B B A A B B B B A A B B, generated common-centroid |
| `opamp_m7` | M7 | 24 fingers, placed twice |
| `opamp_driver` | M6 | 3 fingers |
| `opamp_null` | M9 | two fingers in series on one diffusion, the middle strip being the series node |
| `opamp_cc` | Cc | `capm` on met3 with via3 to a met4 top plate, the bottom plate led out on a met3 tab |

## The block

`kimta/layout/block.py` stacks the cells from the top in the order of the design file and routes their nets in a channel to the right. Every net that joins two cells, or is a port, gets one vertical met4 trunk there. Each cell offers one landing point per net (the end of its met2 bus, a gate pad, or the bottom side of its ring), and a met3 stub runs from it to the trunk. The stubs of one cell sit at different heights, so no two nets share a track, and the trunk of `nz` comes first so that the top plate of Cc reaches it in met4 without crossing another trunk. A closed ring of n-tap in n-well, tied to `vdd`, runs around the whole block. Each port is labelled on its trunk.

The block is 128.6 x 109.0 um (14,014 um2, against the 20,000 um2 stretch row), from the `make cells` run of 2026-12-23.

## Checks of the project's own

`make inspect` reads each built GDS with gdstk, so that the check shares no reader with the KLayout code that wrote it, and extracts the connectivity of a flat copy with KLayout. The devices are found by their gate and diffusion nets, named by the labels.

Every ring is checked, the cell's own and, in a block, that of every placed member. A cell's own ring must be the one closed tap ring that encloses every gate, and a member's ring the one closed tap ring around that member's gates and no others. A ring counts as n-tap if it is nsdm tap lying wholly in n-well and as p-tap if it is psdm tap lying wholly outside n-well, and any other ring fails. The block and the pfet rows need n-tap on `vdd`, the nfet rows p-tap on `vss`. A failure names the ring by its cell and devices, for example `opamp_driver (M6)`.

The area-weighted gate centroids of matched devices must coincide within one 5 nm grid step. Devices match when they share a row cell, or when they have one model and finger size and share gate, source and bulk (a mirror), so the groups are M1 and M2, M3 and M4, and M8, M5 and M7. In a group of more than two devices every two of them must meet the limit, so no device's centroid may lie more than one grid step from another's.

| pairs | cells checked in | result |
|---|---|---|
| M1, M2 | `opamp_pair`, `opamp` | pass |
| M3, M4 | `opamp_load`, `opamp` | pass |
| M8, M5 | `opamp_mirror`, `opamp` | pass |
| M8, M7 and M5, M7 | `opamp` | listed miss |

The block misses the last row because it stacks both `opamp_m7` placements below `opamp_mirror`, which puts M7's centroid 31.1 um from the mirror's in the `make inspect` run of 2026-12-23. `make inspect` prints the distance of each listed miss and fails once one of them meets the limit, so that you take it off `LISTED_MISSES` in `kimta/layout/inspect.py`. With no cells named, `kimta inspect` checks the block and the row cells whose finger order the design file fixes. Name a cell, such as `opamp_mirror`, to check its own GDS.

The tests keep an A B A B load and an A A B B A A B B pair as cases that must fail, and they compare the centroid distance of both with the finger pitch of the row. Rings that float, sit on the wrong net, lack an implant or lie on the wrong side of the n-well must fail too. So must edits of a built block, namely its ring turned to psdm, the M6 ring cut, turned to nsdm or drawn over n-well, the mirror's n-well removed and one `opamp_m7` placement removed.

DRC, LVS, extraction and the LEF check are signoff's. The block is extracted with wire resistance as well as capacitance (`parasitics = "rc"`).

## Traps met on the way

- At the corners of a tap ring, the contacts of the two sides came within 0.17 um (`licon.2`), and li enclosed the corner contact by 0.06 um on two sides (`li.5`). The top and bottom sides now take the corners, and li on the ring is 0.33 um wide.
- A block stub of 0.34 um between two buses 0.62 um apart left 0.28 um of met3 (`m3.2`), so the buses went to a 0.7 um pitch. At the trunk the stub must run 0.09 um past via3 (`via3.5`).
- An n-well ring narrower than 0.84 um (`nwell.1`) left the block's n-tap without well (Magic's `diff/tap.10` and `licon.1` on n-tap).
- signoff reads the LEF with its origin at the layout's origin, so the block is moved to put its lower-left corner there.
