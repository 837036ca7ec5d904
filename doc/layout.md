# Layout

`make cells` draws every cell of `designs/opamp.toml` with `klayout.db`, from the finger counts and sizes in `build/opamp/sizing.json`, and `make comparator-cells` draws the comparator from `build/comparator/sizing.json` with its own floorplan. The layout code never reads the netlist, so signoff's LVS compares two descriptions made apart. The rule values come from `kimta/layout/tech.py`, each named after the kit's rule.

## Row cells

A row cell places the fingers of one or two devices of equal size on shared diffusion. The placer (`kimta/layout/place.py`) turns each finger so that neighbours share a strip wherever they can, and breaks the diffusion only where two neighbours have no net in common. Shared strips between different devices carry their common source. A cell with `pattern = "each"` is a row of separate devices of one polarity and bulk, each finger an island of its own, in the order the design lists them. Its second half is drawn as the mirror image of the first, so a row that lists one half of a circuit and then the other is symmetric.

| part | how it is drawn |
|---|---|
| diffusion strips | 0.37 um wide, contacted along their height with licon, li and mcon, and strapped in met1 |
| gates | every finger runs up or down to a poly head of its own with one contact in its middle; a long finger reaches its head through a stem no wider than the head, and neighbouring fingers of one net that stand closer than a head and its spacing share one head, contacted in its middle |
| gate sides | the first device's gates go up and the second's down; in a row of short fingers (under 0.43 um, where a strap would not clear a head) or of more than two gate nets, every gate goes up and every strip is strapped down, so a net with both gets a bus on each side |
| nets | every net gets its own met2 bus above or below the row, 0.65 um apart; the two nets of a differential pair get buses of one span, and a design may list the order of each side's buses (`buses`), a net listed on both sides getting a bus on each |
| dummies | one at each end, sharing the outer strip, so both its terminals sit on that strip's net, its gate tied to the ring in li |
| ring | a closed ring of tap on the bulk net (n-tap in n-well for the pfet rows, p-tap for the nfet rows) |

| cell | devices | order and buses |
|---|---|---|
| `opamp_pair` | M1 (A), M2 (B) | D A A B B B B A A D, sources on the tail; `inn`, tail, `n1` above and `inp`, tail, `out1` below |
| `opamp_load` | M3 (A), M4 (B) | D A B B A D, the dummies on M3's drain n1 with their gates at `vss`; `vss` then `out1` below |
| `opamp_mirror` | M8 (A), M5 (B), M10 (C) | B B A A C C B B B B C C A A B B, generated common-centroid |
| `opamp_m7` | M7 | 24 fingers, placed twice |
| `opamp_driver` | M6 | 3 fingers |
| `opamp_null` | M9 | 6 fingers, the gate on `vz` |
| `opamp_replica` | M11, M12 | separate devices, M12 on `vz` above M11 on `vr` |
| `opamp_cc` | Cc | `capm` on met3 with via3 to a met4 top plate, the bottom plate led out on a met3 tab |

The tail bus runs on both sides of each input pair, between the input bus and the drain bus. Each input then lies beside neither drain in the row, and the tail's coupling to the two inputs is alike.

## The block

This section describes the channel router of the static op-amp. The comparator is drawn by its own floorplan of two mirrored halves with tracks only between its rows (`kimta/layout/compact.py`), which `doc/comparator.md` describes under "Layout".


`kimta/layout/block.py` stacks the member cells from the top in the order of the design file, their right edges on a channel, and routes their nets there. Every net that joins two members, or is a port, gets a vertical met4 trunk. Each member offers landing points for each net (the right end of its met2 bus, a gate pad, or the bottom side of its ring), and a met3 stub runs from each to the trunk. The stubs of one member sit at different heights, so no two nets share a track. A closed ring of n-tap in n-well, tied to `vdd`, runs around the whole block, and each port is labelled on its trunk.

The design lists the trunks from left to right (`trunks`). A supply may appear more than once, as a shield, and every supply trunk runs the whole height of the block, so that the trunks on both sides of it see it alike. The router refuses an order in which a trunk of the input pair stands beside a trunk of the drain pair, or in which a net listed in `shielded` has no supply trunk between it and any pair net.

| block | trunks, left to right |
|---|---|
| `opamp` | `nz`, `out`, `vss`, `n1`, `out1`, `vdd`, `inn`, `inp`, `vdd`, `tail`, `ibias` |

The trunk of `nz` comes first in the op-amp, so that the top plate of Cc reaches it in met4 without crossing another trunk, and `vss` separates `out` from the first stage.

### Differential pairs

The design names its differential pairs (`pairs`), the first net of each pair in one half of the circuit. The router draws both nets of a pair alike.

- In each row their buses share one span, so both land at the same x.
- Every stub of either net runs on to the farther of the two trunks, and both trunks span the union of their landing heights.
- Where one net has more stubs beside a member than its twin, the twin gets a dummy stub of the same length beside that member.
- The shorter net is then topped up with dummy stubs in the channel until the two total lengths agree.

`block.check_pairs` then holds each pair to the same layers and to total lengths within 5%, and the block is not written otherwise. A design may also give a net extra dummy wire (`balance`, in um of met3 in the channel) for capacitance that routing cannot balance. It is kept apart from the routed length. The op-amp gives `out1` 50 um, because the load's four 1/16 um gates put their poly on `n1`. Extracted alone, `opamp_load` carries 21.6 fF of wire on `n1` and 13.3 fF on `out1`.

`kimta wirecap` reads signoff's extracted netlist and holds the wire capacitance of each pair within 10% of the smaller value. The wire capacitance of a net is the sum of every capacitor on any of its nodes, coupling to other nets included. CI runs it on both blocks after sign-off (`make wirecap`). These figures come from `signoff extract` of the layouts at commit 0bb88a3.

| block | pair | wire capacitance | difference |
|---|---|---|---|
| `opamp` | `inn` / `inp` | 19.96 / 19.70 fF | 1.3% |
| `opamp` | `n1` / `out1` | 51.30 / 49.37 fF | 3.9% |
| `comparator` | five pairs, see `doc/comparator.md` (extraction of commit 8439915) | within 5.0% | |

The review of the first op-amp layout had found `n1` at 51.6 fF and `out1` at 75.9 fF, 47% apart, with 10.07 fF from the tail to `out1` against 0.86 fF to `n1`. With the new routing but without the balance wire, a `signoff extract` run before commit 3915ee3 read the pair at 49.53 and 42.52 fF (16.5%).

The op-amp block is 122.8 x 102.1 um (12,537 um2, against the 20,000 um2 stretch row) in the sign-off run at commit 0bb88a3, and the comparator 41.0 x 73.7 um (3,021 um2) in the one at commit 3f057e0.

## Checks of the project's own

`make inspect` reads each built GDS with gdstk, so that the check shares no reader with the KLayout code that wrote it, and extracts the connectivity of a flat copy with KLayout. The devices are found by their gate and diffusion nets, named by the labels. It checks both blocks.

Every ring is checked, the cell's own and, in a block, that of every placed member. A cell's own ring must be the one closed tap ring that encloses every gate, and a member's ring the one closed tap ring around that member's gates and no others. A ring counts as n-tap if it is nsdm tap lying wholly in n-well and as p-tap if it is psdm tap lying wholly outside n-well, and any other ring fails. The blocks and the pfet rows need n-tap on `vdd`, the nfet rows p-tap on `vss`. A failure names the ring by its cell and devices, for example `opamp_driver (M6)`.

The area-weighted gate centroids of matched devices must coincide within one 5 nm grid step. Devices match when they share a row cell, or when they have one model and finger size and share gate, source and bulk (a mirror). A row of separate devices places single fingers as mirror images, which have no common centroid, so its devices join no group, and their symmetry is not checked. In a group of more than two devices every two of them must meet the limit, so no device's centroid may lie more than one grid step from another's.

| pairs | cells checked in | result |
|---|---|---|
| M1, M2 | `opamp_pair`, `opamp` | pass |
| M3, M4 | `opamp_load`, `opamp` | pass |
| M8, M5 | `opamp_mirror`, `opamp` | pass |
| M8, M7 and M5, M7 | `opamp` | listed miss |
| M1, M2; M3, M4; M5, M6; MC1, MC2 | `comparator` | pass |

The op-amp misses the fourth row because the block stacks both `opamp_m7` placements below `opamp_mirror`, which puts M7's centroid 31.1 um from the mirror's. `make inspect` prints the distance of each listed miss and fails once one of them meets the limit, so that you take it off `LISTED_MISSES` in `kimta/layout/inspect.py`. With no cells named, `kimta inspect` checks the block and the row cells whose finger order the design file fixes. Name a cell, such as `opamp_mirror`, to check its own GDS.

The tests keep an A B A B load and an A A B B A A B B pair as cases that must fail, and they compare the centroid distance of both with the finger pitch of the row. Rings that float, sit on the wrong net, lack an implant or lie on the wrong side of the n-well must fail too. So must edits of a built block, namely its ring turned to psdm, the M6 ring cut, turned to nsdm or drawn over n-well, the mirror's n-well removed and one `opamp_m7` placement removed. `tests/test_routing.py` holds the trunk order, the gate heads, the pair buses and lengths, and the rings and centroids of the comparator.

DRC, LVS, extraction and the LEF check are signoff's. Both blocks are extracted with wire resistance as well as capacitance (`parasitics = "rc"`).

## Traps met on the way

- At the corners of a tap ring, the contacts of the two sides came within 0.17 um (`licon.2`), and li enclosed the corner contact by 0.06 um on two sides (`li.5`). The top and bottom sides now take the corners, and li on the ring is 0.33 um wide.
- A block stub of 0.34 um between two buses 0.62 um apart left 0.28 um of met3 (`m3.2`), so the buses lie 0.65 um apart. At the trunk the stub must run 0.09 um past via3 (`via3.5`).
- An n-well ring narrower than 0.84 um (`nwell.1`) left the block's n-tap without well (Magic's `diff/tap.10` and `licon.1` on n-tap).
- signoff reads the LEF with its origin at the layout's origin, so the block is moved to put its lower-left corner there.
- A dummy stub of the shortest length, 0.705 um, had 0.2397 um2 of met3 (`m3.6`), and one that did not reach its own trunk left via3 without met3 (`via3.4`). Dummy stubs are now at least 0.71 um long and always run over every trunk of their net.
- A poly extension as wide as a 16 um finger, up to its head, put several fF of poly on the load's gate net, so the stems are no wider than a head.
