# Corner crossings

This record is written by `make crossings` (scripts/crossings.py). It holds one run of each block's shortest bench at the crossings that the locked corners leave out, the cascode-gate wiring at 0.1 and 0.3 nH, and a 100 ns ramp of vdd and ibias together. Every figure comes from `signoff sim` on the schematic netlist, one ngspice thread a run and two runs at once. No layout is drawn yet, so nothing here is extracted. Each row is judged by signoff against the specification's limit or the project's own row, applied at the crossing, and the ramp rows come from the configuration that the script writes to `build/crossings/pearl_ladder_crossings.toml`.

## Crossings

| Corner | Process | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| tt (locked) | tt | 1.2 V | 27 C | typical, typical |
| slow_hot (locked) | ss | 1.08 V | 85 C | wcs, wcs |
| fast_cold (locked) | ff | 1.32 V | 0 C | bcs, bcs |
| slow_cold (locked) | ss | 1.08 V | 0 C | wcs, wcs |
| fast_cold_rc_high (locked) | ff | 1.32 V | 0 C | wcs, wcs |
| fast_hot_low (crossing) | ff | 1.08 V | 85 C | bcs, bcs |
| slow_hot_rc_low (crossing) | ss | 1.08 V | 85 C | bcs, bcs |

The cell_stab bench's vg2 path holds 0.3 nH of wiring, and the crossing sets its `lwire` parameter to 0.1 nH. The ramp bench (benches/ramp.sp) raises vdd and the 0.5 mA bias current from zero over 100 ns, then takes each cell's current and vg2 over the last 100 ns of a 1.1 us transient and compares vg2 with the operating point at full supply. Its rise times are the last crossing of 95% of each final value, counted from the start of the ramp.

## Results

| Bench | Blocks | Crossing | Row or figure | Value | Limit | Result | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| cell_stab | da_cell, cascode_bias | fast_hot_low | cell_gate_loop | 58.0201 ohm | at least 0 | pass | schematic | 01 |
| cell_stab | da_cell, cascode_bias | fast_hot_low | cell_zout | 3.1266 ohm | at least 0 | pass | schematic | 01 |
| cell_stab | da_cell, cascode_bias | fast_hot_low | gate_loop_f_ghz | 7.984 | none | reported | schematic | 01 |
| power | mirror_bias | fast_hot_low | power | 22.3908 mW | at most 60 | pass | schematic | 02 |
| power | mirror_bias | fast_hot_low | cell_current | 5.05763 mA | at least 4.75, at most 5.25 | pass | schematic | 02 |
| power | mirror_bias | fast_hot_low | cell_current_last | 5.0575 mA | at least 4.75, at most 5.25 | pass | schematic | 02 |
| noise | termination | fast_hot_low | nf | 5.5505 dB | at most 7 | pass | schematic | 03 |
| noise | termination | fast_hot_low | rppd_noise | 1 | at least 0.9, at most 1.1 | pass | schematic | 03 |
| noise | termination | fast_hot_low | termination_ohm | 45.658 | none | reported | schematic | 03 |
| sp | pearl_ladder | fast_hot_low | gain_typical | 7.4901 dB | at least 5.5, at most 9.5 | pass | schematic | 04 |
| sp | pearl_ladder | fast_hot_low | s21_min | 6.5876 dB | at least 5.5 | pass | schematic | 04 |
| sp | pearl_ladder | fast_hot_low | s21_max | 7.6699 dB | at most 9.5 | pass | schematic | 04 |
| sp | pearl_ladder | fast_hot_low | s11 | -11.8709 dB | at most -7 | pass | schematic | 04 |
| sp | pearl_ladder | fast_hot_low | s12 | -32.4624 dB | at most -20 | pass | schematic | 04 |
| sp | pearl_ladder | fast_hot_low | k_min | 8.74 | at least 1 | pass | schematic | 04 |
| sp | pearl_ladder | fast_hot_low | delta_max | 0.9198 | at most 1 | pass | schematic | 04 |
| sp | pearl_ladder | fast_hot_low | s22 | -14.6193 dB | no limit | reported | schematic | 04 |
| sp | pearl_ladder | fast_hot_low | m1_headroom | 0.145322 V | at least 0.1 | pass | schematic | 04 |
| sp | pearl_ladder | fast_hot_low | s21_1g_db | 6.5876 | none | reported | schematic | 04 |
| sp | pearl_ladder | fast_hot_low | s21_12g_db | 7.2781 | none | reported | schematic | 04 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | ramp_cell1 | 5.05699 mA | at least 4.75, at most 5.25 | pass | schematic | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | ramp_cell2 | 5.05693 mA | at least 4.75, at most 5.25 | pass | schematic | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | ramp_cell3 | 5.05689 mA | at least 4.75, at most 5.25 | pass | schematic | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | ramp_cell4 | 5.05687 mA | at least 4.75, at most 5.25 | pass | schematic | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | ramp_vg2 | -0.005 mV | at least -5, at most 5 | pass | schematic | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | vg2_v | 1.0715 | none | reported | schematic | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | cell1_rise_ns | 286.73 | none | reported | schematic | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | cell4_rise_ns | 286.73 | none | reported | schematic | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | vg2_rise_ns | 211.68 | none | reported | schematic | 05 |
| cell_stab | da_cell, cascode_bias | slow_hot_rc_low | cell_gate_loop | 58.0114 ohm | at least 0 | pass | schematic | 06 |
| cell_stab | da_cell, cascode_bias | slow_hot_rc_low | cell_zout | 2.7608 ohm | at least 0 | pass | schematic | 06 |
| cell_stab | da_cell, cascode_bias | slow_hot_rc_low | gate_loop_f_ghz | 7.9924 | none | reported | schematic | 06 |
| power | mirror_bias | slow_hot_rc_low | power | 22.2696 mW | at most 60 | pass | schematic | 07 |
| power | mirror_bias | slow_hot_rc_low | cell_current | 5.03005 mA | at least 4.75, at most 5.25 | pass | schematic | 07 |
| power | mirror_bias | slow_hot_rc_low | cell_current_last | 5.02992 mA | at least 4.75, at most 5.25 | pass | schematic | 07 |
| noise | termination | slow_hot_rc_low | nf | 5.8075 dB | at most 7 | pass | schematic | 08 |
| noise | termination | slow_hot_rc_low | rppd_noise | 1 | at least 0.9, at most 1.1 | pass | schematic | 08 |
| noise | termination | slow_hot_rc_low | termination_ohm | 45.658 | none | reported | schematic | 08 |
| sp | pearl_ladder | slow_hot_rc_low | gain_typical | 6.7795 dB | at least 5.5, at most 9.5 | pass | schematic | 09 |
| sp | pearl_ladder | slow_hot_rc_low | s21_min | 5.8374 dB | at least 5.5 | pass | schematic | 09 |
| sp | pearl_ladder | slow_hot_rc_low | s21_max | 7.0047 dB | at most 9.5 | pass | schematic | 09 |
| sp | pearl_ladder | slow_hot_rc_low | s11 | -11.9575 dB | at most -7 | pass | schematic | 09 |
| sp | pearl_ladder | slow_hot_rc_low | s12 | -33.6087 dB | at most -20 | pass | schematic | 09 |
| sp | pearl_ladder | slow_hot_rc_low | k_min | 10.5797 | at least 1 | pass | schematic | 09 |
| sp | pearl_ladder | slow_hot_rc_low | delta_max | 0.9197 | at most 1 | pass | schematic | 09 |
| sp | pearl_ladder | slow_hot_rc_low | s22 | -14.025 dB | no limit | reported | schematic | 09 |
| sp | pearl_ladder | slow_hot_rc_low | m1_headroom | 0.0585507 V | at least 0.1 | miss | schematic | 09 |
| sp | pearl_ladder | slow_hot_rc_low | s21_1g_db | 5.8374 | none | reported | schematic | 09 |
| sp | pearl_ladder | slow_hot_rc_low | s21_12g_db | 6.6782 | none | reported | schematic | 09 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | ramp_cell1 | 5.03118 mA | at least 4.75, at most 5.25 | pass | schematic | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | ramp_cell2 | 5.03111 mA | at least 4.75, at most 5.25 | pass | schematic | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | ramp_cell3 | 5.03107 mA | at least 4.75, at most 5.25 | pass | schematic | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | ramp_cell4 | 5.03105 mA | at least 4.75, at most 5.25 | pass | schematic | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | ramp_vg2 | 0.005 mV | at least -5, at most 5 | pass | schematic | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | vg2_v | 1.0796 | none | reported | schematic | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | cell1_rise_ns | 148.59 | none | reported | schematic | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | cell4_rise_ns | 148.59 | none | reported | schematic | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | vg2_rise_ns | 215.85 | none | reported | schematic | 10 |
| cell_stab | da_cell | tt, 0.1 nH vg2 wiring | cell_gate_loop | 56.4181 ohm | at least 0 | pass | schematic | 11 |
| cell_stab | da_cell | tt, 0.1 nH vg2 wiring | cell_zout | 2.7477 ohm | at least 0 | pass | schematic | 11 |
| cell_stab | da_cell | tt, 0.1 nH vg2 wiring | gate_loop_f_ghz | 13.395 | none | reported | schematic | 11 |
| cell_stab | da_cell | tt, 0.3 nH vg2 wiring | cell_gate_loop | 56.4101 ohm | at least 0 | pass | schematic | 12 |
| cell_stab | da_cell | tt, 0.3 nH vg2 wiring | cell_zout | 2.7457 ohm | at least 0 | pass | schematic | 12 |
| cell_stab | da_cell | tt, 0.3 nH vg2 wiring | gate_loop_f_ghz | 7.597 | none | reported | schematic | 12 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | ramp_cell1 | 5.0414 mA | at least 4.75, at most 5.25 | pass | schematic | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | ramp_cell2 | 5.04136 mA | at least 4.75, at most 5.25 | pass | schematic | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | ramp_cell3 | 5.04133 mA | at least 4.75, at most 5.25 | pass | schematic | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | ramp_cell4 | 5.04131 mA | at least 4.75, at most 5.25 | pass | schematic | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | ramp_vg2 | -0.004 mV | at least -5, at most 5 | pass | schematic | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | vg2_v | 1.1981 | none | reported | schematic | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | cell1_rise_ns | 317.15 | none | reported | schematic | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | cell4_rise_ns | 317.15 | none | reported | schematic | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | vg2_rise_ns | 247.27 | none | reported | schematic | 13 |
| cell_stab | da_cell | slow_hot, 0.1 nH vg2 wiring | cell_gate_loop | 75.2016 ohm | at least 0 | pass | schematic | 14 |
| cell_stab | da_cell | slow_hot, 0.1 nH vg2 wiring | cell_zout | 2.9166 ohm | at least 0 | pass | schematic | 14 |
| cell_stab | da_cell | slow_hot, 0.1 nH vg2 wiring | gate_loop_f_ghz | 13.102 | none | reported | schematic | 14 |
| cell_stab | da_cell | slow_hot, 0.3 nH vg2 wiring | cell_gate_loop | 75.1978 ohm | at least 0 | pass | schematic | 15 |
| cell_stab | da_cell | slow_hot, 0.3 nH vg2 wiring | cell_zout | 2.9153 ohm | at least 0 | pass | schematic | 15 |
| cell_stab | da_cell | slow_hot, 0.3 nH vg2 wiring | gate_loop_f_ghz | 7.3109 | none | reported | schematic | 15 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | ramp_cell1 | 5.05695 mA | at least 4.75, at most 5.25 | pass | schematic | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | ramp_cell2 | 5.05688 mA | at least 4.75, at most 5.25 | pass | schematic | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | ramp_cell3 | 5.05684 mA | at least 4.75, at most 5.25 | pass | schematic | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | ramp_cell4 | 5.05682 mA | at least 4.75, at most 5.25 | pass | schematic | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | ramp_vg2 | 0.008 mV | at least -5, at most 5 | pass | schematic | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | vg2_v | 1.0795 | none | reported | schematic | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | cell1_rise_ns | 164 | none | reported | schematic | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | cell4_rise_ns | 164.01 | none | reported | schematic | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | vg2_rise_ns | 288.73 | none | reported | schematic | 16 |
| cell_stab | da_cell | fast_cold, 0.1 nH vg2 wiring | cell_gate_loop | 45.0454 ohm | at least 0 | pass | schematic | 17 |
| cell_stab | da_cell | fast_cold, 0.1 nH vg2 wiring | cell_zout | 2.7048 ohm | at least 0 | pass | schematic | 17 |
| cell_stab | da_cell | fast_cold, 0.1 nH vg2 wiring | gate_loop_f_ghz | 13.929 | none | reported | schematic | 17 |
| cell_stab | da_cell | fast_cold, 0.3 nH vg2 wiring | cell_gate_loop | 45.0343 ohm | at least 0 | pass | schematic | 18 |
| cell_stab | da_cell | fast_cold, 0.3 nH vg2 wiring | cell_zout | 2.7023 ohm | at least 0 | pass | schematic | 18 |
| cell_stab | da_cell | fast_cold, 0.3 nH vg2 wiring | gate_loop_f_ghz | 7.9585 | none | reported | schematic | 18 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | ramp_cell1 | 5.08266 mA | at least 4.75, at most 5.25 | pass | schematic | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | ramp_cell2 | 5.08263 mA | at least 4.75, at most 5.25 | pass | schematic | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | ramp_cell3 | 5.0826 mA | at least 4.75, at most 5.25 | pass | schematic | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | ramp_cell4 | 5.08259 mA | at least 4.75, at most 5.25 | pass | schematic | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | ramp_vg2 | 0.003 mV | at least -5, at most 5 | pass | schematic | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | vg2_v | 1.3083 | none | reported | schematic | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | cell1_rise_ns | 444.96 | none | reported | schematic | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | cell4_rise_ns | 444.95 | none | reported | schematic | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | vg2_rise_ns | 208.39 | none | reported | schematic | 19 |
| cell_stab | da_cell | slow_cold, 0.1 nH vg2 wiring | cell_gate_loop | 58.3789 ohm | at least 0 | pass | schematic | 20 |
| cell_stab | da_cell | slow_cold, 0.1 nH vg2 wiring | cell_zout | 2.4688 ohm | at least 0 | pass | schematic | 20 |
| cell_stab | da_cell | slow_cold, 0.1 nH vg2 wiring | gate_loop_f_ghz | 12.828 | none | reported | schematic | 20 |
| cell_stab | da_cell | slow_cold, 0.3 nH vg2 wiring | cell_gate_loop | 58.3725 ohm | at least 0 | pass | schematic | 21 |
| cell_stab | da_cell | slow_cold, 0.3 nH vg2 wiring | cell_zout | 2.4673 ohm | at least 0 | pass | schematic | 21 |
| cell_stab | da_cell | slow_cold, 0.3 nH vg2 wiring | gate_loop_f_ghz | 7.263 | none | reported | schematic | 21 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | ramp_cell1 | 5.06389 mA | at least 4.75, at most 5.25 | pass | schematic | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | ramp_cell2 | 5.06384 mA | at least 4.75, at most 5.25 | pass | schematic | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | ramp_cell3 | 5.0638 mA | at least 4.75, at most 5.25 | pass | schematic | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | ramp_cell4 | 5.06378 mA | at least 4.75, at most 5.25 | pass | schematic | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | ramp_vg2 | 0.018 mV | at least -5, at most 5 | pass | schematic | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | vg2_v | 1.08 | none | reported | schematic | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | cell1_rise_ns | 160.56 | none | reported | schematic | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | cell4_rise_ns | 160.56 | none | reported | schematic | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | vg2_rise_ns | 286.54 | none | reported | schematic | 22 |
| cell_stab | da_cell | fast_cold_rc_high, 0.1 nH vg2 wiring | cell_gate_loop | 58.3818 ohm | at least 0 | pass | schematic | 23 |
| cell_stab | da_cell | fast_cold_rc_high, 0.1 nH vg2 wiring | cell_zout | 2.8403 ohm | at least 0 | pass | schematic | 23 |
| cell_stab | da_cell | fast_cold_rc_high, 0.1 nH vg2 wiring | gate_loop_f_ghz | 12.823 | none | reported | schematic | 23 |
| cell_stab | da_cell | fast_cold_rc_high, 0.3 nH vg2 wiring | cell_gate_loop | 58.3765 ohm | at least 0 | pass | schematic | 24 |
| cell_stab | da_cell | fast_cold_rc_high, 0.3 nH vg2 wiring | cell_zout | 2.8386 ohm | at least 0 | pass | schematic | 24 |
| cell_stab | da_cell | fast_cold_rc_high, 0.3 nH vg2 wiring | gate_loop_f_ghz | 7.2603 | none | reported | schematic | 24 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | ramp_cell1 | 5.0633 mA | at least 4.75, at most 5.25 | pass | schematic | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | ramp_cell2 | 5.06327 mA | at least 4.75, at most 5.25 | pass | schematic | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | ramp_cell3 | 5.06324 mA | at least 4.75, at most 5.25 | pass | schematic | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | ramp_cell4 | 5.06323 mA | at least 4.75, at most 5.25 | pass | schematic | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | ramp_vg2 | -0.014 mV | at least -5, at most 5 | pass | schematic | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | vg2_v | 1.306 | none | reported | schematic | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | cell1_rise_ns | 525.44 | none | reported | schematic | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | cell4_rise_ns | 525.44 | none | reported | schematic | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | vg2_rise_ns | 275.87 | none | reported | schematic | 25 |
| cell_stab | da_cell | fast_hot_low, 0.1 nH vg2 wiring | cell_gate_loop | 58.0306 ohm | at least 0 | pass | schematic | 26 |
| cell_stab | da_cell | fast_hot_low, 0.1 nH vg2 wiring | cell_zout | 3.1289 ohm | at least 0 | pass | schematic | 26 |
| cell_stab | da_cell | fast_hot_low, 0.1 nH vg2 wiring | gate_loop_f_ghz | 14.088 | none | reported | schematic | 26 |
| cell_stab | da_cell | slow_hot_rc_low, 0.1 nH vg2 wiring | cell_gate_loop | 58.0227 ohm | at least 0 | pass | schematic | 27 |
| cell_stab | da_cell | slow_hot_rc_low, 0.1 nH vg2 wiring | cell_zout | 2.7629 ohm | at least 0 | pass | schematic | 27 |
| cell_stab | da_cell | slow_hot_rc_low, 0.1 nH vg2 wiring | gate_loop_f_ghz | 14.102 | none | reported | schematic | 27 |

## Misses and failures

- Run 09: m1_headroom missed at slow_hot_rc_low, 0.0585507 V against at least 0.1. The row stands in signoff/pending.

## Runs

The 27 runs took 32 s in all. The runs used circuits, benches and measurements of commit 06effc6, with no uncommitted change.

| Run | Command | Seconds | Exit |
|---|---|---|---|
| 01 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/01` | 2 | 0 |
| 02 | `signoff sim build/crossings/pearl_ladder_crossings.toml power --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/02` | 2 | 0 |
| 03 | `signoff sim build/crossings/pearl_ladder_crossings.toml noise --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/03` | 2 | 0 |
| 04 | `signoff sim build/crossings/pearl_ladder_crossings.toml sp --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/04` | 2 | 0 |
| 05 | `signoff sim build/crossings/pearl_ladder_crossings.toml ramp --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/05` | 2 | 0 |
| 06 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner slow_hot_rc_low --samples 0 -j 1 --out build/crossings/runs/06` | 2 | 0 |
| 07 | `signoff sim build/crossings/pearl_ladder_crossings.toml power --corner slow_hot_rc_low --samples 0 -j 1 --out build/crossings/runs/07` | 3 | 0 |
| 08 | `signoff sim build/crossings/pearl_ladder_crossings.toml noise --corner slow_hot_rc_low --samples 0 -j 1 --out build/crossings/runs/08` | 2 | 0 |
| 09 | `signoff sim build/crossings/pearl_ladder_crossings.toml sp --corner slow_hot_rc_low --samples 0 -j 1 --out build/crossings/runs/09` | 2 | 1 |
| 10 | `signoff sim build/crossings/pearl_ladder_crossings.toml ramp --corner slow_hot_rc_low --samples 0 -j 1 --out build/crossings/runs/10` | 2 | 0 |
| 11 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner tt --samples 0 -j 1 --at lwire=0.1n --out build/crossings/runs/11` | 2 | 0 |
| 12 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner tt --samples 0 -j 1 --at lwire=0.3n --out build/crossings/runs/12` | 2 | 0 |
| 13 | `signoff sim build/crossings/pearl_ladder_crossings.toml ramp --corner tt --samples 0 -j 1 --out build/crossings/runs/13` | 2 | 0 |
| 14 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner slow_hot --samples 0 -j 1 --at lwire=0.1n --out build/crossings/runs/14` | 2 | 0 |
| 15 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner slow_hot --samples 0 -j 1 --at lwire=0.3n --out build/crossings/runs/15` | 2 | 0 |
| 16 | `signoff sim build/crossings/pearl_ladder_crossings.toml ramp --corner slow_hot --samples 0 -j 1 --out build/crossings/runs/16` | 2 | 0 |
| 17 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner fast_cold --samples 0 -j 1 --at lwire=0.1n --out build/crossings/runs/17` | 2 | 0 |
| 18 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner fast_cold --samples 0 -j 1 --at lwire=0.3n --out build/crossings/runs/18` | 3 | 0 |
| 19 | `signoff sim build/crossings/pearl_ladder_crossings.toml ramp --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/19` | 2 | 0 |
| 20 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner slow_cold --samples 0 -j 1 --at lwire=0.1n --out build/crossings/runs/20` | 2 | 0 |
| 21 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner slow_cold --samples 0 -j 1 --at lwire=0.3n --out build/crossings/runs/21` | 2 | 0 |
| 22 | `signoff sim build/crossings/pearl_ladder_crossings.toml ramp --corner slow_cold --samples 0 -j 1 --out build/crossings/runs/22` | 2 | 0 |
| 23 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner fast_cold_rc_high --samples 0 -j 1 --at lwire=0.1n --out build/crossings/runs/23` | 2 | 0 |
| 24 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner fast_cold_rc_high --samples 0 -j 1 --at lwire=0.3n --out build/crossings/runs/24` | 2 | 0 |
| 25 | `signoff sim build/crossings/pearl_ladder_crossings.toml ramp --corner fast_cold_rc_high --samples 0 -j 1 --out build/crossings/runs/25` | 2 | 0 |
| 26 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner fast_hot_low --samples 0 -j 1 --at lwire=0.1n --out build/crossings/runs/26` | 2 | 0 |
| 27 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner slow_hot_rc_low --samples 0 -j 1 --at lwire=0.1n --out build/crossings/runs/27` | 2 | 0 |
