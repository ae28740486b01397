# Drawn core

`layout/da_core.py` draws da_core with gdstk from the kit's PCells. It reads every device's type and size from the subcircuits in `circuits/`, so a re-sized cell needs only a rerun. The roles of the devices are found by their nets (the transistor gated by g is M1, the resistor from M1's source to vss is the degeneration, and so on), and the script stops on any element that it has no place for, such as an estimated wire load. You build it and its picture with:

```
make layout        # build/layout/da_core.gds, in $PYTHON_EXE with KLayout
make layout-png    # doc/da_core_layout.png, in the project's Python
```

![da_core](da_core_layout.png)

## Floorplan

The core is one strip, 1708.4 x 62.1 um. From left to right it holds the drain line's end arm and termination, the input port block, the cascode bias, the four gain cells at a pitch of 129.71 um, the output port block, the current mirror with its ibias bypass and Rfeed, the bias input clamp, and the gate line's end arm and termination. The gate taps of the cells sit along the bottom edge and the drain taps along the top edge, so the lines run along the two long edges. The vss band runs along the gate edge under a TopMetal2 ground plane (see Ground below), and the vg2 line runs on Metal2 along the drain edge.

In each cell M1 lies below M2 in one orientation, with a dummy finger tied to vss at each end of both rows, substrate-tie walls on both sides and a 1 um substrate tie under the middle of the vss band along the column. The walls alone would leave the middle of each 41 um row 22.8 um from the nearer tie, past the 20 um of LU.b. The band's tie is 4.5 um below M1's row. Each finger is contacted on its own poly head, because a poly bus along the row put about 1.5 fF more on each gate. M1's gate bus faces the gate edge. Its sources reach an over-active strap on Metal2 to Metal4 that runs right, over the 60 um degeneration rppd lying along the band, to the source capacitor's stack. The strap's Metal4 stops short of the x bus. M1's drains and M2's sources meet on the x bus between the rows. M2's drains rise in via stacks to a Metal5 collector over the row, and the drain tap goes up to TopMetal2 from the middle of that collector, so the drain never crosses a gate bus and has no lower-metal wire outside the row. M2's gate bus is 0.26 um of Metal1 along the row's top edge, and the 22 ohm rsil stands on its middle and feeds it there. The snubber's 4.5 um rsil stands on the same bus to its left, and its 0.3 pF MIM lies just above M2's row over the column's left half. From the 22 ohm rsil's far end the gate2 strap runs right on Metal2 above the cell's walls to Rgx, which runs up to the vg2 line. The 2 pF local bypass spans the column's width above the snubber, its bottom plate on the substrate-tie walls, which are carried up to Metal5, and its top plate stacks straight down onto the gate2 strap at the rsil, so no wire stands between the bypass and M2's gate resistor. M1's source strap adds Metal5 over Metal4 and leaves the column through a gap in its right wall's Metal5. The cell's vg2 bypass from the cascode bias is drawn to the right of Rgx. If a schematic wires the local bypass to the cell's vg2 pin instead, ahead of Rgx, the script draws it in the same place with its top plate stacked up to the vg2 line beside the drain tap, and the gate2 strap ends at Rgx. This keeps such a wiring fault drawable, so that it is simulated on the extracted core instead of stopping the build.

Each 10 pF port block is drawn as MIM pieces under the area limit, their bottom plates joined on Metal5 and taken to the line's pin (gin at the gate edge, dout at the drain edge), and their top plates joined on TopMetal2 and taken to the port's pin (rfin, rfout). The bottom plate is on the line side, where its capacitance to the substrate takes the place of the line end's m-derived arm (`doc/notes/port-blocks.md`). The band is open above Metal2 under each block. The two arm capacitors of the terminated ends stand at the strip's ends, each with a Metal3 pin for its top plate (gend_arm, dend_arm) and its bottom plate on vss.

The bias input clamp (`ibias_clamp`) is placed right of the mirror, and the mirror's ibias line on Metal3 continues through it. Its stacked pair stands in one column between substrate-tie walls, each device in ten fingers of 4 um, the lower device (XMc2) beside the left wall that takes its source, and the mid node joined on Metal2 in the gap between the two rows. The upper device's drains rise on Metal3 to the ibias line. The pull-up XRup is drawn as the kit's rhigh meander, ten 34 um segments over the pair, with both contacts at its foot just above the ibias line. The clamp gate leaves the pair's gate strap on Metal3 along the bottom of the block, and rises on Metal2 in a channel right of the pair to XRup's other contact. Below the ibias line a via stack on that riser meets a Metal5 tab from the bottom plate of the 15 um MIM (XCup). The release transistor XMrel stands in walls of its own, its gate on top and its drains below on the clamp gate's Metal3, and its gate runs straight up on Metal2 to the vg2 line, which is extended from the mirror. The 6 um long follower XMf is drawn from the kit PCell's shapes beside XMrel's right wall, whose ties hold its body. Its gate is contacted on one poly head under the middle of the channel and rises on Metal3 to the ibias line. XCup lies over the comparator, its top plate stacked down to the ibias line above XMf's gate. The reference meander XRref (four 15 um segments) comes last, with one contact on the band and the other back to XMf's source on Metal2. Rfeed's link to the gate line's end runs on Metal4 under the block, clear of its walls and of the vdd pin.

vdd has one Metal3 pin, on the gate edge at the cascode bias. The bias clamp, about 780 um to the right, takes its supply from that pin through the 1.1 kohm rppd XRvc and a track along the strip. An earlier core had a second vdd pin at the clamp, and a top level that fed only the cascode bias's pin left the clamp's comparator without a supply. The clamp then stayed on and took 318 of the 500 uA of bias at slow_cold on the schematic, which left every cell at 1.84 mA (`doc/notes/vdd-join.md`).

From the pin a 1 um Metal4 riser climbs 12 um and jogs left to XRvc, which stands beside it clear of the pull-up's Metal2 to the vg2 line. A second riser climbs from XRvc's upper contact to a 2 um Metal3 track, and a third comes down from the track to the clamp's follower. The track runs along the strip from the cascode bias to the clamp, 52.6 to 54.6 um above the gate edge. Over each gain cell it lies under the bottom plate of the local bypass, which is on vss and shields it from the drain tap, and 1.1 um below the plate's top edge, where the plane is stitched down. Between the cells and over the mirror it lies under the plane. It crosses the Metal2 risers of vg2, passes under the output port block's Metal5 riser to dout and clears the top of XRup's meander by 1.4 um. The clamp's riser stands beside the reference meander, about 1 um from XCup's bottom plate, because that plate is the clamp gate, which hangs on 1.1 Mohm and is pulled down through any coupling when the supply falls (`doc/notes/vdd-join.md`). No g or d tap and no line end is crossed, and the join takes no area of the band or the plane, so the ground record is unchanged. The track's capacitance to vss, about 0.1 pF, sits behind XRvc and not on vdd, because on vdd it resonated with 100 pH of common ground inductance near 34 GHz (`doc/notes/vdd-join.md`). The layout script enters the risers, the track and their Via3 arrays in the wire record with the core's own DC current from vdd, which is the most that the join can carry.

Each termination's 20 pF block is drawn as three equal MIM devices of the strip's capacitor height, because one MIM device may not exceed 5625 um2 (MIM.g). The total area equals the schematic's, which is what LVS compares.

### Ground

The vss band is 4 um of Metal1 to TopMetal1 along the gate edge, stitched through its whole stack. Above Metal2 it is opened at the port blocks and on Metal3 where a gate tap crosses it. A TopMetal2 plane covers the strip over the band's closed spans. It is slit along its length and bridged every 40 um, so that no piece is wider than the slitting rule allows, and it keeps 5 um from every other TopMetal2 shape, such as the drain taps and the port blocks' straps. TopVia1 and TopVia2 stitch it to the band over every block, and over each gain cell it is stitched to the top edge of the local bypass's bottom plate too. The drain line's end arm is stitched to it below the capacitor, only over the part that lies 5 um clear of the termination's TopMetal2, so that its one TopVia2 lies inside the plane. Eleven vss pins sit on the plane, at each cell's source return, at each termination and arm, at the bias blocks and at the clamp.

`layout/da_core.py` writes two records beside the GDS. `build/layout/da_core.ground.json` holds the band's metals and cuts, the plane and every return (where each block's vss current enters the band, and through which pieces). `scripts/ground_network.py` turns it into the R-L network that the _ground benches use (`doc/notes/drawn-ground.md`). `build/layout/da_core.wires.json` lists every wire and cut array that carries a cell's or the replica's DC current, with its width or cut count and its share of that current, for the wire_current row.

## Ports

| Port | Edge | Metal |
|---|---|---|
| rfin | gate edge, left of the cascode bias | TopMetal2 |
| gin | gate edge, at the input port block's cell end | TopMetal2 |
| rfout | drain edge, right of the cells | TopMetal2 |
| dout | drain edge, at the output port block's cell end | TopMetal2 |
| g1 to g4 | gate edge, one tap a cell | Metal3 |
| d1 to d4 | drain edge, one tap a cell | TopMetal2 |
| gend, gend_arm | gate edge, right end | Metal3 |
| dend, dend_arm | drain edge, left end | Metal3 |
| ibias | gate edge, at the mirror | Metal3 |
| vdd | gate edge, at the cascode bias | Metal3 |
| vss | the plane, eleven labelled points over three pieces | TopMetal2 |

vdd has one pin, which also feeds the clamp inside the core. The plane is in three pieces, because the port blocks' straps cut it. Join every vss pin at the level above, with the least inductance you can. The ground record puts each pin at the input or the output end, split between gain cells 2 and 3, and `da_core_grounded_ends` keeps the two ends apart, for a level above whose rfin and rfout pads bring their own grounds. The datasheet gives the ground inductances at which the amplifier stays stable.

## Abstract

`make layout` also writes the core's LEF, `build/layout/da_core.lef`, from the drawn GDS with `layout/lef.py`, so that an OpenROAD top level can place the core. It is built like the GDS and is not committed. To write the LEF of another GDS, run the writer in the kit's Python:

```
PYTHONPATH=build/layout/python $PYTHON_EXE layout/lef.py build/layout/da_core.gds build/layout/da_core.lef
```

The macro is CLASS BLOCK. Its SIZE and ORIGIN come from the bounding box of every drawn layer, snapped outward to the 0.005 um manufacturing grid. Every label in the top cell becomes a pin, whatever its name. The pin's shape is the whole merged piece of metal under the label, on the label's layer only, and each labelled piece is one PORT. A port that is drawn in several labelled pieces is therefore one PIN with a PORT for each piece. vdd is one PORT, and the clamp's supply risers and track, which are another net, are listed under OBS. vss's pieces are joined by the level above. Every other piece of Metal1 to TopMetal2 is listed under OBS on its own layer. The layer names are those of the kit's technology LEF.

Cut layers are left out of OBS, as in the kit's own SRAM abstracts. Every cut lies inside metal on both of its layers, which is already covered, and the core's 111 000 cuts would otherwise fill most of the file. Signoff's lef check judges the metals only.

| Pin | DIRECTION | USE |
|---|---|---|
| rfin, rfout, gin, dout, g1 to g4, d1 to d4, gend, dend, gend_arm, dend_arm, ibias | INOUT | ANALOG |
| vdd | INOUT | POWER |
| vss | INOUT | GROUND |

The signal pins are USE ANALOG because they carry the RF waves and the bias current to the hand-drawn lines, which a top level must neither time nor buffer. Their layers are those of the ports table. SYMMETRY X Y lets the top level mirror the strip to bring either end toward its ports. R90 is left out, because the lines run along the strip's long edges.

The writer stops with a message, and writes no LEF, when a label lies on a layer that is no metal or over no metal, when two names share one piece of metal, or when the GDS has no single top cell.

`make place-core` reads the kit's technology and cell LEFs and the core's LEF into OpenROAD, places the core in a floorplan with 60 um to spare around it and writes `build/place_core/top.def`. It prints each pin's use and layer and ends with PASS. It takes about a second and is not part of CI, where signoff's lef check judges the LEF.

## Results

Every figure in the first table comes from `signoff run signoff/da_core.toml` (run by `make signoff`) on the layout as described here, with `build/venv/bin` first on PATH for the power bench's post step. That run ended SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC, kit deck with its extra rules | no violation |
| LVS | match, 70 devices and 19 ports, with no port declared as joined |
| LEF | true of the layout: 1708.42 x 62.07 um, 19 pins on their own nets, no metal outside a PIN or OBS |
| Supply power at tt, core extracted, lines attached | 24.77 mW, limit 60 mW |
| Wiring capacitance extracted | 2125 fF, no resistors |
| Core | 1708.4 x 62.1 um, 106 042 um2, cell pitch 129.71 um |
| Planted fault (missing via under the local bypass's stack) | caught by LVS |
| Planted fault (the core drawn without the clamp's supply feed and track) | caught by LVS, the feed rppd and the clamp's supply net unmatched |

The kit's decks in that DRC do not flag three of its rules on a core that breaks them, so `tests/test_layout_rules.py` checks them on the same GDS in `make test` (README, Known issues): no Metal1 closer than 0.22 um to a line wider than 0.3 um over a run of more than 1.0 um (M1.e), all 1279 TopVia2 inside TopMetal2 by 0.5 um (TV2.d), and no part of N+ Activ farther than 20 um from a substrate tie (LU.b).

The extraction is capacitance only. The wiring capacitance of each cell's nodes, summed over the coupling capacitors of `build/extracted/da_core.spice` from the same run, is the same in all four cells within 0.2 fF:

| Node | Total | To vss | To s | To x | To d | To M2's gate | Other |
|---|---|---|---|---|---|---|---|
| g | 19.6 fF | 12.7 fF | 4.4 fF | 1.9 fF | 0.1 fF | 0.3 fF | |
| x | 45.1 fF | 4.2 fF | 15.2 fF |  | 21.1 fF | 2.6 fF | |
| d | 38.7 fF | 7.8 fF | 3.0 fF | 21.1 fF |  | 3.4 fF | 2.8 fF to the local bypass node, 0.3 fF to the snubber |
| s | 104.1 fF | 76.8 fF |  | 15.2 fF | 3.0 fF | 0.3 fF | 3.0 fF to the degeneration's far contact, 0.8 fF to vg2 |
| M2's gate | 15.7 fF | 8.9 fF | 0.3 fF | 2.6 fF | 3.4 fF |  | |

About 19 fF of x to d and 10 fF of x to s is the sidewall coupling of the interleaved Metal1 source and drain strips inside the 80-finger rows, which the transistor model leaves out, and about 3 fF of d to M2's gate is the same strips beside the poly fingers. Most of what is left on g and M2's gate is the poly heads and finger ends and the Metal1 gate buses over the substrate. Against the core before the plane (49.9 fF from s to vss and 10.5 fF from g to vss), the source node has about 27 fF more to vss and g about 2 fF more. The source strap's new Metal5 under the plane and the band's thicker stack beside the gate tap are the likely causes; the extraction was not split to show which. The kit's model also drops part of its overlap capacitance when it is given an extracted device (pre_layout = 0).

## Gate resistance

The extraction gives no resistance, so the gate resistance of the drawn devices is worked out by hand from the process specification's typical values: 7.0 ohm/sq for salicided n+ poly, 15 ohm a contact on poly, 110 mohm/sq for Metal1, 88 mohm/sq for Metal2 and Metal3, and 9 ohm a Via1 or Via2. Each finger has one contact on its poly head, so its channel counts a third of its resistance, and its neck from the active edge to the contact is about 2.1 squares.

| Part | M1 (80 x 1 um) | M2 (80 x 2 um) |
|---|---|---|
| One finger: channel, neck, contact | 17.9 + 14.9 + 15 = 47.8 ohm | 35.9 + 14.9 + 15 = 65.8 ohm |
| 80 fingers in parallel | 0.60 ohm | 0.82 ohm |
| Metal1 gate bus, distributed | 0.43 ohm (0.75 um wide, fed at a 6 um tap in the middle) | 1.36 ohm (0.26 um wide, fed at its middle by the rsil's 2 um contact, 19.3 um each side) |
| Vias to the tap | 0.64 ohm (28 Via1 and 28 Via2) | none, the rsil's contact sits on the bus |
| Tap | 0.23 ohm | |
| Total | about 1.9 ohm | about 2.2 ohm, ahead of the 22 ohm rsil |

`make gate-resistance` puts these figures in every gain-cell gate of the merged extraction and runs the sp bench at slow_hot.

## Current density

The process specification allows 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 16 mA/um on TopMetal2, 1.2 mA/um on rppd and 0.4 mA a Via1 to Via4 (11 years at 105 C; the full list is in `ladder/wire_current.py`). The layout script records every wire and cut array that carries a cell's or the replica's DC current in `build/layout/da_core.wires.json`, and the wire_current row divides each one's share of its load's current, taken from the power_ground bench, by its limit. The largest ratios of the first cell, at 5.08 mA (the highest cell current of that bench, fast_cold), from the record of the same run:

| Path | Drawn | Current | Ratio |
|---|---|---|---|
| Source and drain strips inside the rows | Metal1 0.16 um, 1/40 of the cell's current each | 0.127 mA | 0.79 |
| M2's drain collector to the tap | Metal5 1.62 um, half the current each way | 2.54 mA | 0.78 |
| M1's source strap | Metal2 and Metal3 0.7 um, Metal4 and Metal5 1.25 um, shared by width | 0.91 and 1.63 mA | 0.65 |
| Drain tap | 12 TopVia1 | 5.08 mA | 0.30 |
| M2's drain stack pads | Metal2 0.26 um | 0.127 mA | 0.24 |
| The band's cut arrays over the cell | Via1 to TopVia2, 65 to 2197 cuts | 5.08 mA | under 0.01 |

The worst ratio over every cell and corner is 0.79 (`wire_current` row, fast_cold). The vdd join's entries carry the core's own DC current from vdd, which the power_ground bench takes as the current of the cascode bias's diode stack and the clamp's follower. It is 1.20 uA at tt, and their worst ratio is 0.0006 (`signoff sim signoff/pearl_ladder.toml power_ground --corner tt`, extracted core).
