# Gate resistance and the device card

The sign-off simulates the kit's default card for sg13_lv_nmos (rfmode=0), with pre_layout=0 on the extracted transistors. That card carries no gate resistance. The kit's RF card (rfmode=1) adds a fixed 40 ohm to every device, whatever its number of fingers, together with non-quasi-static charge and more fringe capacitance. It is calibrated on the kit's own RF transistor layout, and on the degenerated schematic it took S21 at 12 GHz at slow_hot from 6.0 to 0.1 dB (sp bench with rfmode=1 on M1 and M2). An explicit 40 ohm in series with each M1 gate cost 2.0 dB there, so that card describes a gate feed that the drawn core does not have.

The gate resistance of the drawn devices is worked out from the layout in `doc/da_core_layout.md`: about 1.9 ohm for M1 (80 fingers of 1 um fed from a tap in the middle of its bus) and 2.2 ohm for M2 (80 fingers of 2 um, its bus fed at the middle through the 22 ohm rsil). `make gate-resistance` puts these resistances in series with every gain-cell gate of the merged extraction and runs the sp bench at slow_hot.

| Run | S21 1 GHz | S21 6 GHz | S21 12 GHz | K | S11 |
|---|---|---|---|---|---|
| extracted core, sign-off netlist (`signoff sim signoff/pearl_ladder.toml sp --corner slow_hot --samples 0`) | 7.15 dB | 7.05 dB | 5.90 dB | 2.96 | -13.7 dB |
| extracted core with the drawn gate resistance (`make gate-resistance`) | 7.15 dB | 7.02 dB | 5.77 dB | 3.30 | -13.7 dB |

Both rows come from the extracted core that holds the port blocks, the snubber and the drawn ground's metal (the sp bench grounds vss ideally), with the line models attached. The gate resistance costs 0.13 dB at 12 GHz (5.905 against 5.770 dB), and every binding row of the sp bench still holds at slow_hot with it. Each resistor drives its device's whole gate capacitance: `scripts/merge_fingers.py` restores the fringe that the merged card loses as gate-source and gate-drain capacitors, and the script moves them onto the device's inner gate node, behind the resistor, since on silicon the fringe lies along each finger. The 8 resistors are not in the netlist that CI signs off, because signoff checks that netlist against the schematic.

## The fringe in front of the resistor

The first version of the run inserted each resistor between the gate net and the merged transistor's gate pin but left the restored fringe capacitors (15.8 fF a side at M1, 31.6 fF a side at M2) on the gate net, so each resistor drove the merged card's gate capacitance but not the 31.6 fF of fringe at each M1 and 63.2 fF at each M2. That run read 5.87 dB at 12 GHz, a loss of 0.04 dB, which understated its cost by about a factor of three. Nothing checked that the resistor carried the whole gate capacitance of its device. `tests/test_gate_resistance.py` now requires every fringe capacitor of each gain-cell transistor on that transistor's inner gate node, and the script fails when a device lacks either of them. Run with the fix, `make gate-resistance` reads 5.770 dB.
