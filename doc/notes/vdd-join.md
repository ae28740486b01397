# vdd joined inside the core

## Failure

The drawn core had a vdd pin on the gate edge at the cascode bias and another at the bias clamp, about 780 um apart, and nothing inside the core connected them. Both configurations declared vdd as joined, so LVS took the two pieces as one net, and the LEF gave one vdd PIN with a PORT for each piece. A router reads such a PIN as joined inside the macro and may connect only one of its PORTs.

If only the cascode bias's pin is connected, the clamp's follower XMf and its switch XMs have no supply. The reference stays at 0 V and XMs stays off, so XMrel cannot pull the clamp gate down, and XRup holds it at ibias. The clamp then takes the bias current from the replica in normal operation.

| Clamp's vdd | Clamp current | Replica current | Cell current | Clamp gate |
|---|---|---|---|---|
| on vdd | 0.013 uA | 499.6 uA | 5.02 mA | 0.29 V |
| open (1 Gohm to vss) | 318 uA | 182 uA | 1.84 mA | 0.72 V, equal to ibias |

Both rows come from `signoff sim signoff/pearl_ladder.toml power --corner slow_cold` on the schematic with 0.5 mA of bias, in a copy of the project whose power bench also averages the clamp's and the replica's drain currents and the clamp gate over the last 100 ns. In the second row the clamp's vdd terminal is on a node of its own.

## Fix

The core now has one vdd pin, on the gate edge at the cascode bias. The clamp takes its supply (vddc) from that pin through XRvc, 1.1 kohm of rppd standing beside the pin's riser, and a 2 um Metal3 track that runs along the strip 52.6 to 54.6 um above the gate edge, under the gain cells' local bypasses (Drawn core, Floorplan, in `doc/da_core_layout.md`). The clamp draws about 1 uA, so the feed drops about 1 mV. Neither configuration declares vdd as joined, so LVS needs the drawn feed. The planted fault `vdd_join_missing` draws the core without the feed and the track, and LVS reports the rppd and the clamp's supply net unmatched.

The first join tied two vdd pins, one at each block, straight to the track. The track has about 105 fF to vss, mostly to the local bypasses' bottom plates above it, and on vdd that capacitance sat across any inductance between the core's vss pins and the ground that vdd is bypassed to. With every vss pin joined to ground through 100 pH common (`benches/sp_ends.sp`, lsplit 0, lcommon 100p), K at tt fell from 1.55 to 0.66 near 34 GHz on the skin-effect lines. Behind 100 ohm or more the same capacitance no longer matters (K 1.55 at 100 ohm, 1.55 at 1 kohm, on copies of the tt deck with the track's capacitance moved behind a resistor). Feeding the clamp through a resistor also leaves the core with one vdd pin, which is what a router expects.

## Placement of the clamp's riser

These figures were taken with the first join. The first riser stood on the right edge of the clamp's pin, 0.25 um from the right edge of XCup's bottom plate, which is the clamp gate. The extraction gave 0.90 fF from vdd to the clamp gate, and in the startup bench at slow_cold the highest M1 gate with the supply falling over 100 ns and 1 mA held rose from 1.4556 to 1.4585 V. The clamp gate hangs on XRup's 1.1 Mohm, so the falling supply pulls it down through that capacitance and weakens the clamp for a moment. The riser now stands beside the reference meander, about 1 um from the plate, where the extraction gives 0.37 fF and the same figure reads 1.4568 V. Each figure is from `signoff sim signoff/pearl_ladder.toml startup --corner slow_cold` on the extracted core.

## Figures

The amplifier's figures before and after the first join, each from `signoff sim signoff/pearl_ladder.toml BENCH --corner CORNER` on the extracted core, before on the core without the join and after on the final layout.

| Figure | Bench, corner | Before | After |
|---|---|---|---|
| S21 at 6 GHz | sp, tt | 8.4838 dB | 8.4833 dB |
| S21 at 12 GHz | sp, tt | 7.6435 dB | 7.6421 dB |
| S11, 1 to 12 GHz | sp, tt | -13.122 dB | -13.122 dB |
| S22, 1 to 12 GHz | sp, tt | -15.875 dB | -15.842 dB |
| Rollett K | sp, tt | 2.414 | 2.414 |
| Cell current, first and last cell | power, tt | 5.0374, 5.0373 mA | 5.0374, 5.0373 mA |
| Supply power | power, tt | 24.781 mW | 24.781 mW |
| Highest M1 gate, supply falling over 100 ns, 1 mA held | startup, slow_cold | 1.4556 V | 1.4568 V |
| Highest M1 gate, 0.5 mA before a 100 ns supply ramp | startup, slow_cold | 0.8721 V | 0.8721 V |
| Settled cell 1 current after that sequence | startup, slow_cold | 5.016 mA | 5.016 mA |

S22 moves by 0.03 dB from the 0.87 fF that the track adds to dout where it passes under the output port block's riser. Every other figure of the sp, power and startup benches at those corners moves by less than 0.002 dB, 0.1 uA or 1.3 mV.
