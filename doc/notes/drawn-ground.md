# The drawn ground

## Failure

The landed core returned every cell's current through a 4 um band of Metal1 and Metal2, 1.44 mm long, about 2.5 ohm and 0.16 nH a cell pitch. Modelled as an R-L ladder joined at its middle, it took S21 at tt to 4.26 to 10.05 dB and S12 to -18.6 dB, and put cell 3 at 5.45 mA. No row saw it, because Magic extracts no inductance and every bench grounded vss ideally.

## Fix

The band now holds Metal1 to TopMetal1, stitched along its length, and a TopMetal2 plane covers the strip above it, stitched to the band by TopVia1 and TopVia2 over every block and to each cell's local bypass plate over its top edge. The plane is slit along its length and bridged every 40 um, so no plate is wider than the slitting rule allows, and it keeps 5 um from every other TopMetal2 shape. A vss pin sits on the plane at each cell's source return, at each termination, arm, bias block and the clamp; the level above joins them.

The layout script writes a record of the band's metals and cuts, the plane and every return beside the GDS. `scripts/ground_network.py` turns it into an R-L network (`benches/ground/da_core_ground.sp`): bins of at most 60 um along the band, a lower track (Metal1 to Metal5) and an upper one (TopMetal1 and the plane) joined in each bin by a stitch whose resistance comes from its cut counts, the partial self inductance of each piece from its box, and the mutual inductance of parallel pieces within 60 um. `scripts/split_ground.py` moves each device's vss terminal of the extracted core onto its return. The ground benches run the extracted core on that network at every corner.

## Figures

From `signoff sim signoff/pearl_ladder.toml ground` on the drawn core, resistances at 85 C:

| Figure | Budget | Drawn |
|---|---|---|
| M1 source return to the plane | 5 pH, 0.1 ohm | 2.8 pH, 0.091 ohm |
| Any other drawn return to its nearest pin | 20 pH | 14.6 pH |
| Cells' and replica's source-return potentials at tt | within 1 mV | 0.28 mV |

With the last cell's plane stitching left out (`tests/faults/plane_stitch_missing.patch`), cell 4's source return reads 35 pH and 0.58 ohm.

## Limits

The network has no skin effect and joins the pins ideally, as the level above must. Its resistances follow the metals' temperature coefficient. Mutual inductance beyond 60 um is left out, which changes the return figures by under 2 pH against a 120 um cut-off.

## Split of a miswired cell

With the local bypass wired to vg2 (`tests/faults/gate_bypass_side.patch`), the first split stopped the build: it gave each capacitor on vg2 the next cell's vg2 return, and found eight, and it found M2's gate resistors by the label x<n>.gate2, which no longer reaches that node, so Magic names it by its place. The split now tells the local bypass from the vg2 bypasses by its plate area, read from `circuits/da_cell.sp`, and puts it on the cell's local return, where the layout draws it. It finds M2's gate resistor as the rsil on x<n>.gate2m that is not the snubber's, and Rgx as the rsil from vg2 to that resistor's other end. The fault's build then runs, and the sp bench at slow_hot gives a least S21 of 5.36 dB on its extracted core, under the 5.5 dB limit (`signoff sim signoff/pearl_ladder.toml sp --corner slow_hot` in a patched copy). The production core's split is unchanged by the rewrite (its netlist compared equal before and after).
