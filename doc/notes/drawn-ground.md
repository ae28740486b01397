# The drawn ground

## Failure

The landed core returned every cell's current through a 4 um band of Metal1 and Metal2, 1.44 mm long, about 2.5 ohm and 0.16 nH a cell pitch. Modelled as an R-L ladder joined at its middle, it took S21 at tt to 4.26 to 10.05 dB and S12 to -18.6 dB, and put cell 3 at 5.45 mA. No row saw it, because Magic extracts no inductance and every bench grounded vss ideally.

## Fix

The band now holds Metal1 to TopMetal1, stitched along its length, and a TopMetal2 plane covers the strip above it, stitched to the band by TopVia1 and TopVia2 over every block and to each cell's local bypass plate over its top edge. The plane is slit along its length and bridged every 40 um, so no plate is wider than the slitting rule allows, and it keeps 5 um from every other TopMetal2 shape. A vss pin sits on the plane at each cell's source return, at each termination, arm, bias block and the clamp. The level above joins them, either all together or each end's pins apart.

## The network

The layout script writes a record of the band's metals and cuts, the plane, every return and every vss pin beside the GDS, and `scripts/ground_network.py` turns it into an R-L network (`benches/ground/da_core_ground.sp`).

The band is cut into bins wherever the plane's or a band metal's cross-section changes along x, so a bin edge falls at each side of the 4.4 um neck under every drain tap, at each bridge of the slit and at each gap that a gate tap leaves in the band's Metal3. Further edges fall at every return's ends and every band pin. Each bin takes the narrowest section found inside it. The network has two tracks, the lower metals (Metal1 to Metal5) and the plane with the band's TopMetal1, each a series of segments from node to node. A node sits at every return's end and every band pin, and wherever a track starts or stops, and no segment is longer than 60 um. A segment's resistance is the sum of its bins' resistances, and its inductance is the sum of the partial self and mutual inductances of its bins' bars. Parallel segments, stitches and return pieces whose centres lie within 120 um are coupled.

Each node gathers the cuts from the middle of the segment on its left to the middle of the segment on its right into one stitch from Metal1 up to the plane. The stitch's resistance counts every cut level, Via1 to Via4, TopVia1 and TopVia2, because the cells' source resistors land on the band's Metal1. A return with no drawn path of its own enters the band along its whole span, and each node takes the share of its current that its stretch covers. The share is held by a current divider (a sensed current carried over by controlled sources, and a potential that is the shares' weighted mean), because resistors there would join neighbouring returns through their nodes. A return drawn with pieces of its own, such as the local bypass's walls and the plane strips beside the drain tap, has each piece cut at the same stretches into parallel branches, each with its own part of the piece's box and cuts.

The record gives each vss pin the end that it belongs to. Pins left of the middle between gain cells 2 and 3 belong to the input end, the drain-line arm's own pin at the left end among them, and the rest to the output end. The subcircuit `da_core_ground` has these ports, in this order:

| Port | Joins |
|---|---|
| `ret_*` (25, in the record's order) | the vss terminals that `scripts/split_ground.py` puts on each return |
| `vss_in` | the input end's five pins |
| `vss_out` | the output end's six pins |

`scripts/split_ground.py` writes three wrappers of the split core and the network:

| Subcircuit | Ground ports |
|---|---|
| `da_core_grounded` | `vss`, both ends joined to it, as every ground bench uses it |
| `da_core_grounded_wired` | `vss`, both ends joined, with `lvg2` and `lgate` |
| `da_core_grounded_ends` | `vss_in` and `vss_out` in place of `vss`, for a top level whose rfin and rfout pads bring their own grounds |

## Figures

From `signoff sim signoff/pearl_ladder.toml ground --corner tt` on the drawn core (the bench has no corners), at 10 GHz with resistances at 85 C, against the first network from the same bench before the changes below:

| Figure | Budget | First network | Now |
|---|---|---|---|
| M1 source return to the plane | 5 pH, 0.1 ohm | 2.79 pH, 0.091 ohm | 1.22 pH, 0.061 ohm |
| Any other drawn return to its nearest pin | 20 pH | 14.6 pH (cell 4's local bypass) | 11.0 pH (cell 4's local bypass) |
| Port blocks' substrate return to a pin (reported) | none | 45.9 pH | 27.4 pH |

The bench also prints the band and plane alone from each band pin to the next. From one cell's pin to the next it reads 38 pH and 0.25 ohm, against 46 pH and 0.043 ohm from the first network taken the same way. The resistance at 10 GHz is several times the 45 mohm at DC, because the current moves between the lower metals and the plane as the frequency rises.

The extracted core on the network, from `signoff sim signoff/pearl_ladder.toml BENCH --corner CORNER`, against the same runs on the first network:

| Row | Limit | Corner | First network | Now |
|---|---|---|---|---|
| Least S21, 1 to 12 GHz | at least 5.5 dB | tt, slow_hot, fast_cold | 7.52, 5.78, 7.77 dB | 7.53, 5.79, 7.76 dB |
| Greatest S21, 1 to 12 GHz | at most 9.5 dB | tt, slow_hot, fast_cold | 8.32, 7.13, 9.06 dB | 8.33, 7.12, 9.07 dB |
| S11, 1 to 12 GHz | at most -7 dB | tt, slow_hot, fast_cold | -13.2, -13.7, -12.1 dB | -13.2, -13.7, -12.1 dB |
| S12, 1 to 12 GHz | at most -20 dB | tt, slow_hot, fast_cold | -27.8, -27.6, -27.8 dB | -27.6, -27.4, -27.7 dB |
| Rollett K, 0.1 to 40 GHz | above 1 | tt, slow_hot, fast_cold | 2.74, 3.38, 2.52 | 2.68, 3.31, 2.46 |
| abs(delta), 0.1 to 40 GHz | below 1 | tt, slow_hot, fast_cold | 0.8951, 0.8674, 0.9197 | 0.8952, 0.8675, 0.9197 |
| Noise figure, 2 to 10 GHz | at most 7 dB | tt, slow_hot, fast_cold | 4.62, 5.34, 4.44 dB | 4.63, 5.35, 4.44 dB |
| Cell currents | 4.75 to 5.25 mA | tt, slow_hot, fast_cold | 5.028 to 5.029, 5.013, 5.069 mA | 5.032, 5.017, 5.072 to 5.073 mA |
| Spread of the source-return potentials | at most 1 mV | tt, slow_hot, fast_cold | 0.29, 0.35, 0.26 mV | 0.19, 0.23, 0.18 mV |

With the last cell's plane stitching left out (`tests/faults/plane_stitch_missing.patch`, built with `make layout ground-netlist` in a patched copy), cell 4's source return reads 22.9 pH and 0.63 ohm to the plane, and the ground bench fails `ground_source_inductance`.

## Faults of the first network

The first network averaged away what limits the ground, in five ways. Its bins broke only at returns and pins and took the plane's mean section, so the 4.4 um neck under each drain tap was spread over a whole bin. Each return landed in one bin at its middle. The stitch counted only TopVia1 and TopVia2, though the source resistors land on Metal1. The record stopped each cell's source return at its capacitor's plate, 16 um short of the far end of Rs (60 um wide), whose contact meets the band over its whole width. And the subcircuit ended with `.ends ret_port_dout_sub`, because a loop variable took the subcircuit's name.

The network above mends the first three, the layout script now records the source return from the start of Rs to the further of Rs's contact and the capacitor's plate (the drawing and the pin are unchanged), and the subcircuit ends with its own name. Each change moves the source return's figure as follows. The figures come from the ground bench's own computation (`budget` in `ladder/ground.py`) on the drawn record, with one change left out at a time.

| Change | Source return to the plane |
|---|---|
| The network above, stitch without Via1 to Via4 | 1.17 pH, 37 mohm |
| The network above, every via level, source spans as first recorded | 1.33 pH, 66 mohm |
| The network above, every via level, source spans to the end of Rs | 1.22 pH, 61 mohm |

Spreading each return over its span lowers its figures, because the return now reaches every stitch under it, and counting Via1 to Via4 raises the source return's resistance by 24 mohm. Every budget holds, so the band, the plane and their stitching are unchanged.

## Limits

The network has no skin effect and joins each end's pins ideally, as the level above must. Its resistances follow the metals' temperature coefficient. Mutual inductance between centres more than 120 um apart is left out. With every coupling kept (`COUPLING_UM` at 3000 um in `ladder/ground.py`), the ground bench's figures move by under 1.3 pH.

The network holds 217 branches and 1478 couplings, against 242 and 963 in the first one, and the benches on it run longer. The kick bench, the longest of them, took 214 s at fast_cold against 95 s on the first network (`signoff sim signoff/pearl_ladder.toml kick --corner fast_cold`), and its ring ratio read 0.0052 against 0.0053.

## Split of a miswired cell

With the local bypass wired to vg2 (`tests/faults/gate_bypass_side.patch`), the first split stopped the build: it gave each capacitor on vg2 the next cell's vg2 return, and found eight, and it found M2's gate resistors by the label x<n>.gate2, which no longer reaches that node, so Magic names it by its place. The split now tells the local bypass from the vg2 bypasses by its plate area, read from `circuits/da_cell.sp`, and puts it on the cell's local return, where the layout draws it. It finds M2's gate resistor as the rsil on x<n>.gate2m that is not the snubber's, and Rgx as the rsil from vg2 to that resistor's other end. The fault's build then runs, and the sp bench at slow_hot gives a least S21 of 5.36 dB on its extracted core, under the 5.5 dB limit (`signoff sim signoff/pearl_ladder.toml sp --corner slow_hot` in a patched copy). The production core's split is unchanged by the rewrite (its netlist compared equal before and after).
