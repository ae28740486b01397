# Corner crossings

This record is written by `make crossings` (scripts/crossings.py). It holds one run of each block's shortest bench at the crossings that the locked corners leave out, the cascode-gate wiring at 0.1 and 0.3 nH, and a 100 ns ramp of vdd and ibias together. Every figure comes from `signoff sim`, one ngspice thread a run and two runs at once, on the netlist named in its row: the extracted core with the line models attached, or the bench's own wired copy of the cell schematic in cell_stab. Each row is judged by signoff against the specification's limit or the project's own row, applied at the crossing, and the ramp rows come from the configuration that the script writes to `build/crossings/pearl_ladder_crossings.toml`.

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
| cell_stab | da_cell, cascode_bias | fast_hot_low | cell_gate_loop | 58.8516 ohm | at least 0 | pass | schematic, wired cell | 01 |
| cell_stab | da_cell, cascode_bias | fast_hot_low | cell_yout | 0.1564 mS | at least 0 | pass | schematic, wired cell | 01 |
| cell_stab | da_cell, cascode_bias | fast_hot_low | gate_loop_f_ghz | 7.7232 | none | reported | schematic, wired cell | 01 |
| power | mirror_bias | fast_hot_low | power | 22.3253 mW | at most 60 | pass | extracted core | 02 |
| power | mirror_bias | fast_hot_low | cell_current | 5.04226 mA | at least 4.75, at most 5.25 | pass | extracted core | 02 |
| power | mirror_bias | fast_hot_low | cell_current_last | 5.04211 mA | at least 4.75, at most 5.25 | pass | extracted core | 02 |
| noise | termination | fast_hot_low | nf | 5.4925 dB | at most 7 | pass | extracted core | 03 |
| noise | termination | fast_hot_low | rppd_noise | 1 | at least 0.9, at most 1.1 | pass | extracted core | 03 |
| noise | termination | fast_hot_low | termination_ohm | 45.658 | none | reported | extracted core | 03 |
| sp | pearl_ladder | fast_hot_low | gain_typical | 7.7018 dB | at least 5.5, at most 9.5 | pass | extracted core | 04 |
| sp | pearl_ladder | fast_hot_low | s21_min | 6.5731 dB | at least 5.5 | pass | extracted core | 04 |
| sp | pearl_ladder | fast_hot_low | s21_max | 7.7805 dB | at most 9.5 | pass | extracted core | 04 |
| sp | pearl_ladder | fast_hot_low | s11 | -12.0986 dB | at most -7 | pass | extracted core | 04 |
| sp | pearl_ladder | fast_hot_low | s12 | -26.5876 dB | at most -20 | pass | extracted core | 04 |
| sp | pearl_ladder | fast_hot_low | k_min | 2.73 | at least 1 | pass | extracted core | 04 |
| sp | pearl_ladder | fast_hot_low | delta_max | 0.9192 | at most 1 | pass | extracted core | 04 |
| sp | pearl_ladder | fast_hot_low | s22 | -14.697 dB | no limit | reported | extracted core | 04 |
| sp | pearl_ladder | fast_hot_low | m1_headroom | 0.146034 V | at least 0.1 | pass | extracted core | 04 |
| sp | pearl_ladder | fast_hot_low | s21_1g_db | 6.5731 | none | reported | extracted core | 04 |
| sp | pearl_ladder | fast_hot_low | s21_12g_db | 6.9012 | none | reported | extracted core | 04 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | ramp_cell1 | 5.03488 mA | at least 4.75, at most 5.25 | pass | extracted core | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | ramp_cell2 | 5.0348 mA | at least 4.75, at most 5.25 | pass | extracted core | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | ramp_cell3 | 5.03475 mA | at least 4.75, at most 5.25 | pass | extracted core | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | ramp_cell4 | 5.03473 mA | at least 4.75, at most 5.25 | pass | extracted core | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | ramp_vg2 | -0.009 mV | at least -5, at most 5 | pass | extracted core | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | vg2_v | 1.0715 | none | reported | extracted core | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | cell1_rise_ns | 575.08 | none | reported | extracted core | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | cell4_rise_ns | 575.08 | none | reported | extracted core | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | vg2_rise_ns | 231.39 | none | reported | extracted core | 05 |
| cell_stab | da_cell, cascode_bias | slow_hot_rc_low | cell_gate_loop | 58.8367 ohm | at least 0 | pass | schematic, wired cell | 06 |
| cell_stab | da_cell, cascode_bias | slow_hot_rc_low | cell_yout | 0.1636 mS | at least 0 | pass | schematic, wired cell | 06 |
| cell_stab | da_cell, cascode_bias | slow_hot_rc_low | gate_loop_f_ghz | 7.7276 | none | reported | schematic, wired cell | 06 |
| power | mirror_bias | slow_hot_rc_low | power | 22.2322 mW | at most 60 | pass | extracted core | 07 |
| power | mirror_bias | slow_hot_rc_low | cell_current | 5.02119 mA | at least 4.75, at most 5.25 | pass | extracted core | 07 |
| power | mirror_bias | slow_hot_rc_low | cell_current_last | 5.02104 mA | at least 4.75, at most 5.25 | pass | extracted core | 07 |
| noise | termination | slow_hot_rc_low | nf | 5.754 dB | at most 7 | pass | extracted core | 08 |
| noise | termination | slow_hot_rc_low | rppd_noise | 1 | at least 0.9, at most 1.1 | pass | extracted core | 08 |
| noise | termination | slow_hot_rc_low | termination_ohm | 45.658 | none | reported | extracted core | 08 |
| sp | pearl_ladder | slow_hot_rc_low | gain_typical | 6.9793 dB | at least 5.5, at most 9.5 | pass | extracted core | 09 |
| sp | pearl_ladder | slow_hot_rc_low | s21_min | 5.8248 dB | at least 5.5 | pass | extracted core | 09 |
| sp | pearl_ladder | slow_hot_rc_low | s21_max | 7.0727 dB | at most 9.5 | pass | extracted core | 09 |
| sp | pearl_ladder | slow_hot_rc_low | s11 | -12.1815 dB | at most -7 | pass | extracted core | 09 |
| sp | pearl_ladder | slow_hot_rc_low | s12 | -27.1561 dB | at most -20 | pass | extracted core | 09 |
| sp | pearl_ladder | slow_hot_rc_low | k_min | 3.0064 | at least 1 | pass | extracted core | 09 |
| sp | pearl_ladder | slow_hot_rc_low | delta_max | 0.9191 | at most 1 | pass | extracted core | 09 |
| sp | pearl_ladder | slow_hot_rc_low | s22 | -14.3515 dB | no limit | reported | extracted core | 09 |
| sp | pearl_ladder | slow_hot_rc_low | m1_headroom | 0.0589507 V | at least 0.1 | miss | extracted core | 09 |
| sp | pearl_ladder | slow_hot_rc_low | s21_1g_db | 5.8248 | none | reported | extracted core | 09 |
| sp | pearl_ladder | slow_hot_rc_low | s21_12g_db | 6.237 | none | reported | extracted core | 09 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | ramp_cell1 | 5.01261 mA | at least 4.75, at most 5.25 | pass | extracted core | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | ramp_cell2 | 5.01253 mA | at least 4.75, at most 5.25 | pass | extracted core | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | ramp_cell3 | 5.01248 mA | at least 4.75, at most 5.25 | pass | extracted core | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | ramp_cell4 | 5.01246 mA | at least 4.75, at most 5.25 | pass | extracted core | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | ramp_vg2 | -0.002 mV | at least -5, at most 5 | pass | extracted core | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | vg2_v | 1.0796 | none | reported | extracted core | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | cell1_rise_ns | 592.66 | none | reported | extracted core | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | cell4_rise_ns | 592.65 | none | reported | extracted core | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | vg2_rise_ns | 236.34 | none | reported | extracted core | 10 |
| cell_stab | da_cell | tt, 0.1 nH vg2 wiring | cell_gate_loop | 56.9384 ohm | at least 0 | pass | schematic, wired cell | 11 |
| cell_stab | da_cell | tt, 0.1 nH vg2 wiring | cell_yout | 0.1109 mS | at least 0 | pass | schematic, wired cell | 11 |
| cell_stab | da_cell | tt, 0.1 nH vg2 wiring | gate_loop_f_ghz | 13.17 | none | reported | schematic, wired cell | 11 |
| cell_stab | da_cell | tt, 0.3 nH vg2 wiring | cell_gate_loop | 57.1748 ohm | at least 0 | pass | schematic, wired cell | 12 |
| cell_stab | da_cell | tt, 0.3 nH vg2 wiring | cell_yout | 0.1109 mS | at least 0 | pass | schematic, wired cell | 12 |
| cell_stab | da_cell | tt, 0.3 nH vg2 wiring | gate_loop_f_ghz | 7.3403 | none | reported | schematic, wired cell | 12 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | ramp_cell1 | 5.00593 mA | at least 4.75, at most 5.25 | pass | extracted core | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | ramp_cell2 | 5.00588 mA | at least 4.75, at most 5.25 | pass | extracted core | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | ramp_cell3 | 5.00585 mA | at least 4.75, at most 5.25 | pass | extracted core | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | ramp_cell4 | 5.00583 mA | at least 4.75, at most 5.25 | pass | extracted core | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | ramp_vg2 | -0.025 mV | at least -5, at most 5 | pass | extracted core | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | vg2_v | 1.198 | none | reported | extracted core | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | cell1_rise_ns | 697.95 | none | reported | extracted core | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | cell4_rise_ns | 697.94 | none | reported | extracted core | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | vg2_rise_ns | 271.42 | none | reported | extracted core | 13 |
| cell_stab | da_cell | slow_hot, 0.1 nH vg2 wiring | cell_gate_loop | 75.6511 ohm | at least 0 | pass | schematic, wired cell | 14 |
| cell_stab | da_cell | slow_hot, 0.1 nH vg2 wiring | cell_yout | 0.1588 mS | at least 0 | pass | schematic, wired cell | 14 |
| cell_stab | da_cell | slow_hot, 0.1 nH vg2 wiring | gate_loop_f_ghz | 13.011 | none | reported | schematic, wired cell | 14 |
| cell_stab | da_cell | slow_hot, 0.3 nH vg2 wiring | cell_gate_loop | 76.0093 ohm | at least 0 | pass | schematic, wired cell | 15 |
| cell_stab | da_cell | slow_hot, 0.3 nH vg2 wiring | cell_yout | 0.1588 mS | at least 0 | pass | schematic, wired cell | 15 |
| cell_stab | da_cell | slow_hot, 0.3 nH vg2 wiring | gate_loop_f_ghz | 7.122 | none | reported | schematic, wired cell | 15 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | ramp_cell1 | 4.92772 mA | at least 4.75, at most 5.25 | pass | extracted core | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | ramp_cell2 | 4.92765 mA | at least 4.75, at most 5.25 | pass | extracted core | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | ramp_cell3 | 4.9276 mA | at least 4.75, at most 5.25 | pass | extracted core | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | ramp_cell4 | 4.92758 mA | at least 4.75, at most 5.25 | pass | extracted core | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | ramp_vg2 | -0.077 mV | at least -5, at most 5 | pass | extracted core | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | vg2_v | 1.0794 | none | reported | extracted core | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | cell1_rise_ns | 799.58 | none | reported | extracted core | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | cell4_rise_ns | 799.57 | none | reported | extracted core | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | vg2_rise_ns | 317.72 | none | reported | extracted core | 16 |
| cell_stab | da_cell | fast_cold, 0.1 nH vg2 wiring | cell_gate_loop | 45.5917 ohm | at least 0 | pass | schematic, wired cell | 17 |
| cell_stab | da_cell | fast_cold, 0.1 nH vg2 wiring | cell_yout | 0.0952 mS | at least 0 | pass | schematic, wired cell | 17 |
| cell_stab | da_cell | fast_cold, 0.1 nH vg2 wiring | gate_loop_f_ghz | 13.592 | none | reported | schematic, wired cell | 17 |
| cell_stab | da_cell | fast_cold, 0.3 nH vg2 wiring | cell_gate_loop | 45.7415 ohm | at least 0 | pass | schematic, wired cell | 18 |
| cell_stab | da_cell | fast_cold, 0.3 nH vg2 wiring | cell_yout | 0.0952 mS | at least 0 | pass | schematic, wired cell | 18 |
| cell_stab | da_cell | fast_cold, 0.3 nH vg2 wiring | gate_loop_f_ghz | 7.6548 | none | reported | schematic, wired cell | 18 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | ramp_cell1 | 5.07082 mA | at least 4.75, at most 5.25 | pass | extracted core | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | ramp_cell2 | 5.07078 mA | at least 4.75, at most 5.25 | pass | extracted core | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | ramp_cell3 | 5.07075 mA | at least 4.75, at most 5.25 | pass | extracted core | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | ramp_cell4 | 5.07073 mA | at least 4.75, at most 5.25 | pass | extracted core | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | ramp_vg2 | 0 mV | at least -5, at most 5 | pass | extracted core | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | vg2_v | 1.3083 | none | reported | extracted core | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | cell1_rise_ns | 580.15 | none | reported | extracted core | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | cell4_rise_ns | 580.15 | none | reported | extracted core | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | vg2_rise_ns | 227.36 | none | reported | extracted core | 19 |
| cell_stab | da_cell | slow_cold, 0.1 nH vg2 wiring | cell_gate_loop | 58.865 ohm | at least 0 | pass | schematic, wired cell | 20 |
| cell_stab | da_cell | slow_cold, 0.1 nH vg2 wiring | cell_yout | 0.1357 mS | at least 0 | pass | schematic, wired cell | 20 |
| cell_stab | da_cell | slow_cold, 0.1 nH vg2 wiring | gate_loop_f_ghz | 12.627 | none | reported | schematic, wired cell | 20 |
| cell_stab | da_cell | slow_cold, 0.3 nH vg2 wiring | cell_gate_loop | 59.1114 ohm | at least 0 | pass | schematic, wired cell | 21 |
| cell_stab | da_cell | slow_cold, 0.3 nH vg2 wiring | cell_yout | 0.1357 mS | at least 0 | pass | schematic, wired cell | 21 |
| cell_stab | da_cell | slow_cold, 0.3 nH vg2 wiring | gate_loop_f_ghz | 7.024 | none | reported | schematic, wired cell | 21 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | ramp_cell1 | 4.91768 mA | at least 4.75, at most 5.25 | pass | extracted core | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | ramp_cell2 | 4.91762 mA | at least 4.75, at most 5.25 | pass | extracted core | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | ramp_cell3 | 4.91758 mA | at least 4.75, at most 5.25 | pass | extracted core | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | ramp_cell4 | 4.91756 mA | at least 4.75, at most 5.25 | pass | extracted core | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | ramp_vg2 | -0.074 mV | at least -5, at most 5 | pass | extracted core | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | vg2_v | 1.0799 | none | reported | extracted core | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | cell1_rise_ns | 809.23 | none | reported | extracted core | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | cell4_rise_ns | 809.22 | none | reported | extracted core | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | vg2_rise_ns | 315.02 | none | reported | extracted core | 22 |
| cell_stab | da_cell | fast_cold_rc_high, 0.1 nH vg2 wiring | cell_gate_loop | 58.8675 ohm | at least 0 | pass | schematic, wired cell | 23 |
| cell_stab | da_cell | fast_cold_rc_high, 0.1 nH vg2 wiring | cell_yout | 0.0905 mS | at least 0 | pass | schematic, wired cell | 23 |
| cell_stab | da_cell | fast_cold_rc_high, 0.1 nH vg2 wiring | gate_loop_f_ghz | 12.625 | none | reported | schematic, wired cell | 23 |
| cell_stab | da_cell | fast_cold_rc_high, 0.3 nH vg2 wiring | cell_gate_loop | 59.1163 ohm | at least 0 | pass | schematic, wired cell | 24 |
| cell_stab | da_cell | fast_cold_rc_high, 0.3 nH vg2 wiring | cell_yout | 0.0905 mS | at least 0 | pass | schematic, wired cell | 24 |
| cell_stab | da_cell | fast_cold_rc_high, 0.3 nH vg2 wiring | gate_loop_f_ghz | 7.0223 | none | reported | schematic, wired cell | 24 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | ramp_cell1 | 4.98751 mA | at least 4.75, at most 5.25 | pass | extracted core | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | ramp_cell2 | 4.98747 mA | at least 4.75, at most 5.25 | pass | extracted core | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | ramp_cell3 | 4.98744 mA | at least 4.75, at most 5.25 | pass | extracted core | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | ramp_cell4 | 4.98743 mA | at least 4.75, at most 5.25 | pass | extracted core | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | ramp_vg2 | -0.055 mV | at least -5, at most 5 | pass | extracted core | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | vg2_v | 1.306 | none | reported | extracted core | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | cell1_rise_ns | 787.19 | none | reported | extracted core | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | cell4_rise_ns | 787.18 | none | reported | extracted core | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | vg2_rise_ns | 302.87 | none | reported | extracted core | 25 |
| cell_stab | da_cell | fast_hot_low, 0.1 nH vg2 wiring | cell_gate_loop | 58.5903 ohm | at least 0 | pass | schematic, wired cell | 26 |
| cell_stab | da_cell | fast_hot_low, 0.1 nH vg2 wiring | cell_yout | 0.1564 mS | at least 0 | pass | schematic, wired cell | 26 |
| cell_stab | da_cell | fast_hot_low, 0.1 nH vg2 wiring | gate_loop_f_ghz | 13.88 | none | reported | schematic, wired cell | 26 |
| cell_stab | da_cell | slow_hot_rc_low, 0.1 nH vg2 wiring | cell_gate_loop | 58.5819 ohm | at least 0 | pass | schematic, wired cell | 27 |
| cell_stab | da_cell | slow_hot_rc_low, 0.1 nH vg2 wiring | cell_yout | 0.1636 mS | at least 0 | pass | schematic, wired cell | 27 |
| cell_stab | da_cell | slow_hot_rc_low, 0.1 nH vg2 wiring | gate_loop_f_ghz | 13.884 | none | reported | schematic, wired cell | 27 |

## Misses and failures

- Run 09: m1_headroom missed at slow_hot_rc_low, 0.0589507 V against at least 0.1. The row stands in signoff/pending.

## Runs

The 27 runs took 103 s in all. The runs used circuits, benches and measurements of commit fb7a4e0, with no uncommitted change.

| Run | Command | Seconds | Exit |
|---|---|---|---|
| 01 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/01` | 2 | 0 |
| 02 | `signoff sim build/crossings/pearl_ladder_crossings.toml power --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/02` | 11 | 0 |
| 03 | `signoff sim build/crossings/pearl_ladder_crossings.toml noise --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/03` | 11 | 0 |
| 04 | `signoff sim build/crossings/pearl_ladder_crossings.toml sp --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/04` | 12 | 0 |
| 05 | `signoff sim build/crossings/pearl_ladder_crossings.toml ramp --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/05` | 12 | 0 |
| 06 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner slow_hot_rc_low --samples 0 -j 1 --out build/crossings/runs/06` | 2 | 0 |
| 07 | `signoff sim build/crossings/pearl_ladder_crossings.toml power --corner slow_hot_rc_low --samples 0 -j 1 --out build/crossings/runs/07` | 13 | 0 |
| 08 | `signoff sim build/crossings/pearl_ladder_crossings.toml noise --corner slow_hot_rc_low --samples 0 -j 1 --out build/crossings/runs/08` | 13 | 0 |
| 09 | `signoff sim build/crossings/pearl_ladder_crossings.toml sp --corner slow_hot_rc_low --samples 0 -j 1 --out build/crossings/runs/09` | 11 | 1 |
| 10 | `signoff sim build/crossings/pearl_ladder_crossings.toml ramp --corner slow_hot_rc_low --samples 0 -j 1 --out build/crossings/runs/10` | 12 | 0 |
| 11 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner tt --samples 0 -j 1 --at lwire=0.1n --out build/crossings/runs/11` | 2 | 0 |
| 12 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner tt --samples 0 -j 1 --at lwire=0.3n --out build/crossings/runs/12` | 2 | 0 |
| 13 | `signoff sim build/crossings/pearl_ladder_crossings.toml ramp --corner tt --samples 0 -j 1 --out build/crossings/runs/13` | 15 | 0 |
| 14 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner slow_hot --samples 0 -j 1 --at lwire=0.1n --out build/crossings/runs/14` | 3 | 0 |
| 15 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner slow_hot --samples 0 -j 1 --at lwire=0.3n --out build/crossings/runs/15` | 3 | 0 |
| 16 | `signoff sim build/crossings/pearl_ladder_crossings.toml ramp --corner slow_hot --samples 0 -j 1 --out build/crossings/runs/16` | 13 | 0 |
| 17 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner fast_cold --samples 0 -j 1 --at lwire=0.1n --out build/crossings/runs/17` | 2 | 0 |
| 18 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner fast_cold --samples 0 -j 1 --at lwire=0.3n --out build/crossings/runs/18` | 2 | 0 |
| 19 | `signoff sim build/crossings/pearl_ladder_crossings.toml ramp --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/19` | 15 | 0 |
| 20 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner slow_cold --samples 0 -j 1 --at lwire=0.1n --out build/crossings/runs/20` | 3 | 0 |
| 21 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner slow_cold --samples 0 -j 1 --at lwire=0.3n --out build/crossings/runs/21` | 3 | 0 |
| 22 | `signoff sim build/crossings/pearl_ladder_crossings.toml ramp --corner slow_cold --samples 0 -j 1 --out build/crossings/runs/22` | 14 | 0 |
| 23 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner fast_cold_rc_high --samples 0 -j 1 --at lwire=0.1n --out build/crossings/runs/23` | 2 | 0 |
| 24 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner fast_cold_rc_high --samples 0 -j 1 --at lwire=0.3n --out build/crossings/runs/24` | 3 | 0 |
| 25 | `signoff sim build/crossings/pearl_ladder_crossings.toml ramp --corner fast_cold_rc_high --samples 0 -j 1 --out build/crossings/runs/25` | 13 | 0 |
| 26 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner fast_hot_low --samples 0 -j 1 --at lwire=0.1n --out build/crossings/runs/26` | 3 | 0 |
| 27 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner slow_hot_rc_low --samples 0 -j 1 --at lwire=0.1n --out build/crossings/runs/27` | 3 | 0 |
