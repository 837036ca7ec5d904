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

`make inspect` reads each built GDS back and extracts its connectivity with KLayout. It checks that exactly one closed tap ring encloses every gate, that this ring is the right tap on the right net (n-tap over n-well on `vdd` for the block and the pfet rows, p-tap on `vss` for the nfet rows), and that the area-weighted gate centroids of M1 and M2, and of M3 and M4, coincide within one 5 nm grid step. The devices are found by their gate and diffusion nets, named by the labels. The tests keep an A B A B load and an A A B B A A B B pair as cases that must fail, and rings with a floating well, on the wrong net or of the wrong tap.

DRC, LVS, extraction and the LEF check are signoff's. The block is extracted with wire resistance as well as capacitance (`parasitics = "rc"`).

## Traps met on the way

- At the corners of a tap ring, the contacts of the two sides came within 0.17 um (`licon.2`), and li enclosed the corner contact by 0.06 um on two sides (`li.5`). The top and bottom sides now take the corners, and li on the ring is 0.33 um wide.
- A block stub of 0.34 um between two buses 0.62 um apart left 0.28 um of met3 (`m3.2`), so the buses went to a 0.7 um pitch. At the trunk the stub must run 0.09 um past via3 (`via3.5`).
- An n-well ring narrower than 0.84 um (`nwell.1`) left the block's n-tap without well (Magic's `diff/tap.10` and `licon.1` on n-tap).
- signoff reads the LEF with its origin at the layout's origin, so the block is moved to put its lower-left corner there.
