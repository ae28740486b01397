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
| cell_stab | da_cell, cascode_bias | fast_hot_low | cell_gate_loop | 58.0812 ohm | at least 0 | pass | schematic, wired cell | 01 |
| cell_stab | da_cell, cascode_bias | fast_hot_low | cell_yout | 0.1572 mS | at least 0 | pass | schematic, wired cell | 01 |
| cell_stab | da_cell, cascode_bias | fast_hot_low | gate_loop_f_ghz | 7.9837 | none | reported | schematic, wired cell | 01 |
| power | mirror_bias | fast_hot_low | power | 22.3907 mW | at most 60 | pass | extracted core | 02 |
| power | mirror_bias | fast_hot_low | cell_current | 5.05762 mA | at least 4.75, at most 5.25 | pass | extracted core | 02 |
| power | mirror_bias | fast_hot_low | cell_current_last | 5.05748 mA | at least 4.75, at most 5.25 | pass | extracted core | 02 |
| noise | termination | fast_hot_low | nf | 5.508 dB | at most 7 | pass | extracted core | 03 |
| noise | termination | fast_hot_low | rppd_noise | 1 | at least 0.9, at most 1.1 | pass | extracted core | 03 |
| noise | termination | fast_hot_low | termination_ohm | 45.658 | none | reported | extracted core | 03 |
| sp | pearl_ladder | fast_hot_low | gain_typical | 7.7708 dB | at least 5.5, at most 9.5 | pass | extracted core | 04 |
| sp | pearl_ladder | fast_hot_low | s21_min | 6.5934 dB | at least 5.5 | pass | extracted core | 04 |
| sp | pearl_ladder | fast_hot_low | s21_max | 7.889 dB | at most 9.5 | pass | extracted core | 04 |
| sp | pearl_ladder | fast_hot_low | s11 | -12.21 dB | at most -7 | pass | extracted core | 04 |
| sp | pearl_ladder | fast_hot_low | s12 | -25.0542 dB | at most -20 | pass | extracted core | 04 |
| sp | pearl_ladder | fast_hot_low | k_min | 2.5044 | at least 1 | pass | extracted core | 04 |
| sp | pearl_ladder | fast_hot_low | delta_max | 0.9196 | at most 1 | pass | extracted core | 04 |
| sp | pearl_ladder | fast_hot_low | s22 | -16.4632 dB | no limit | reported | extracted core | 04 |
| sp | pearl_ladder | fast_hot_low | m1_headroom | 0.145318 V | at least 0.1 | pass | extracted core | 04 |
| sp | pearl_ladder | fast_hot_low | s21_1g_db | 6.5934 | none | reported | extracted core | 04 |
| sp | pearl_ladder | fast_hot_low | s21_12g_db | 6.8544 | none | reported | extracted core | 04 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | ramp_cell1 | 5.05707 mA | at least 4.75, at most 5.25 | pass | extracted core | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | ramp_cell2 | 5.05699 mA | at least 4.75, at most 5.25 | pass | extracted core | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | ramp_cell3 | 5.05695 mA | at least 4.75, at most 5.25 | pass | extracted core | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | ramp_cell4 | 5.05692 mA | at least 4.75, at most 5.25 | pass | extracted core | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | ramp_vg2 | -0.005 mV | at least -5, at most 5 | pass | extracted core | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | vg2_v | 1.0715 | none | reported | extracted core | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | cell1_rise_ns | 275.59 | none | reported | extracted core | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | cell4_rise_ns | 275.59 | none | reported | extracted core | 05 |
| ramp | cascode_bias, mirror_bias | fast_hot_low, 100 ns ramp | vg2_rise_ns | 214.83 | none | reported | extracted core | 05 |
| cell_stab | da_cell, cascode_bias | slow_hot_rc_low | cell_gate_loop | 58.0671 ohm | at least 0 | pass | schematic, wired cell | 06 |
| cell_stab | da_cell, cascode_bias | slow_hot_rc_low | cell_yout | 0.1645 mS | at least 0 | pass | schematic, wired cell | 06 |
| cell_stab | da_cell, cascode_bias | slow_hot_rc_low | gate_loop_f_ghz | 7.9915 | none | reported | schematic, wired cell | 06 |
| power | mirror_bias | slow_hot_rc_low | power | 22.2695 mW | at most 60 | pass | extracted core | 07 |
| power | mirror_bias | slow_hot_rc_low | cell_current | 5.03004 mA | at least 4.75, at most 5.25 | pass | extracted core | 07 |
| power | mirror_bias | slow_hot_rc_low | cell_current_last | 5.0299 mA | at least 4.75, at most 5.25 | pass | extracted core | 07 |
| noise | termination | slow_hot_rc_low | nf | 5.7704 dB | at most 7 | pass | extracted core | 08 |
| noise | termination | slow_hot_rc_low | rppd_noise | 1 | at least 0.9, at most 1.1 | pass | extracted core | 08 |
| noise | termination | slow_hot_rc_low | termination_ohm | 45.658 | none | reported | extracted core | 08 |
| sp | pearl_ladder | slow_hot_rc_low | gain_typical | 7.0442 dB | at least 5.5, at most 9.5 | pass | extracted core | 09 |
| sp | pearl_ladder | slow_hot_rc_low | s21_min | 5.838 dB | at least 5.5 | pass | extracted core | 09 |
| sp | pearl_ladder | slow_hot_rc_low | s21_max | 7.1881 dB | at most 9.5 | pass | extracted core | 09 |
| sp | pearl_ladder | slow_hot_rc_low | s11 | -12.2956 dB | at most -7 | pass | extracted core | 09 |
| sp | pearl_ladder | slow_hot_rc_low | s12 | -25.5172 dB | at most -20 | pass | extracted core | 09 |
| sp | pearl_ladder | slow_hot_rc_low | k_min | 2.7731 | at least 1 | pass | extracted core | 09 |
| sp | pearl_ladder | slow_hot_rc_low | delta_max | 0.9195 | at most 1 | pass | extracted core | 09 |
| sp | pearl_ladder | slow_hot_rc_low | s22 | -16.0833 dB | no limit | reported | extracted core | 09 |
| sp | pearl_ladder | slow_hot_rc_low | m1_headroom | 0.0585474 V | at least 0.1 | miss | extracted core | 09 |
| sp | pearl_ladder | slow_hot_rc_low | s21_1g_db | 5.838 | none | reported | extracted core | 09 |
| sp | pearl_ladder | slow_hot_rc_low | s21_12g_db | 6.2175 | none | reported | extracted core | 09 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | ramp_cell1 | 5.0314 mA | at least 4.75, at most 5.25 | pass | extracted core | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | ramp_cell2 | 5.03132 mA | at least 4.75, at most 5.25 | pass | extracted core | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | ramp_cell3 | 5.03127 mA | at least 4.75, at most 5.25 | pass | extracted core | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | ramp_cell4 | 5.03125 mA | at least 4.75, at most 5.25 | pass | extracted core | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | ramp_vg2 | 0.005 mV | at least -5, at most 5 | pass | extracted core | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | vg2_v | 1.0796 | none | reported | extracted core | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | cell1_rise_ns | 147.38 | none | reported | extracted core | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | cell4_rise_ns | 147.38 | none | reported | extracted core | 10 |
| ramp | cascode_bias, mirror_bias | slow_hot_rc_low, 100 ns ramp | vg2_rise_ns | 219.26 | none | reported | extracted core | 10 |
| cell_stab | da_cell | tt, 0.1 nH vg2 wiring | cell_gate_loop | 56.4675 ohm | at least 0 | pass | schematic, wired cell | 11 |
| cell_stab | da_cell | tt, 0.1 nH vg2 wiring | cell_yout | 0.1114 mS | at least 0 | pass | schematic, wired cell | 11 |
| cell_stab | da_cell | tt, 0.1 nH vg2 wiring | gate_loop_f_ghz | 13.396 | none | reported | schematic, wired cell | 11 |
| cell_stab | da_cell | tt, 0.3 nH vg2 wiring | cell_gate_loop | 56.4544 ohm | at least 0 | pass | schematic, wired cell | 12 |
| cell_stab | da_cell | tt, 0.3 nH vg2 wiring | cell_yout | 0.1114 mS | at least 0 | pass | schematic, wired cell | 12 |
| cell_stab | da_cell | tt, 0.3 nH vg2 wiring | gate_loop_f_ghz | 7.5962 | none | reported | schematic, wired cell | 12 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | ramp_cell1 | 5.04176 mA | at least 4.75, at most 5.25 | pass | extracted core | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | ramp_cell2 | 5.04172 mA | at least 4.75, at most 5.25 | pass | extracted core | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | ramp_cell3 | 5.04168 mA | at least 4.75, at most 5.25 | pass | extracted core | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | ramp_cell4 | 5.04167 mA | at least 4.75, at most 5.25 | pass | extracted core | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | ramp_vg2 | -0.004 mV | at least -5, at most 5 | pass | extracted core | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | vg2_v | 1.1981 | none | reported | extracted core | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | cell1_rise_ns | 300.6 | none | reported | extracted core | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | cell4_rise_ns | 300.6 | none | reported | extracted core | 13 |
| ramp | cascode_bias, mirror_bias | tt, 100 ns ramp | vg2_rise_ns | 250.94 | none | reported | extracted core | 13 |
| cell_stab | da_cell | slow_hot, 0.1 nH vg2 wiring | cell_gate_loop | 75.255 ohm | at least 0 | pass | schematic, wired cell | 14 |
| cell_stab | da_cell | slow_hot, 0.1 nH vg2 wiring | cell_yout | 0.1595 mS | at least 0 | pass | schematic, wired cell | 14 |
| cell_stab | da_cell | slow_hot, 0.1 nH vg2 wiring | gate_loop_f_ghz | 13.107 | none | reported | schematic, wired cell | 14 |
| cell_stab | da_cell | slow_hot, 0.3 nH vg2 wiring | cell_gate_loop | 75.2461 ohm | at least 0 | pass | schematic, wired cell | 15 |
| cell_stab | da_cell | slow_hot, 0.3 nH vg2 wiring | cell_yout | 0.1595 mS | at least 0 | pass | schematic, wired cell | 15 |
| cell_stab | da_cell | slow_hot, 0.3 nH vg2 wiring | gate_loop_f_ghz | 7.3105 | none | reported | schematic, wired cell | 15 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | ramp_cell1 | 5.05958 mA | at least 4.75, at most 5.25 | pass | extracted core | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | ramp_cell2 | 5.0595 mA | at least 4.75, at most 5.25 | pass | extracted core | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | ramp_cell3 | 5.05945 mA | at least 4.75, at most 5.25 | pass | extracted core | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | ramp_cell4 | 5.05943 mA | at least 4.75, at most 5.25 | pass | extracted core | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | ramp_vg2 | 0.009 mV | at least -5, at most 5 | pass | extracted core | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | vg2_v | 1.0795 | none | reported | extracted core | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | cell1_rise_ns | 164.72 | none | reported | extracted core | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | cell4_rise_ns | 164.73 | none | reported | extracted core | 16 |
| ramp | cascode_bias, mirror_bias | slow_hot, 100 ns ramp | vg2_rise_ns | 292.99 | none | reported | extracted core | 16 |
| cell_stab | da_cell | fast_cold, 0.1 nH vg2 wiring | cell_gate_loop | 45.096 ohm | at least 0 | pass | schematic, wired cell | 17 |
| cell_stab | da_cell | fast_cold, 0.1 nH vg2 wiring | cell_yout | 0.0958 mS | at least 0 | pass | schematic, wired cell | 17 |
| cell_stab | da_cell | fast_cold, 0.1 nH vg2 wiring | gate_loop_f_ghz | 13.93 | none | reported | schematic, wired cell | 17 |
| cell_stab | da_cell | fast_cold, 0.3 nH vg2 wiring | cell_gate_loop | 45.0797 ohm | at least 0 | pass | schematic, wired cell | 18 |
| cell_stab | da_cell | fast_cold, 0.3 nH vg2 wiring | cell_yout | 0.0958 mS | at least 0 | pass | schematic, wired cell | 18 |
| cell_stab | da_cell | fast_cold, 0.3 nH vg2 wiring | gate_loop_f_ghz | 7.9575 | none | reported | schematic, wired cell | 18 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | ramp_cell1 | 5.08263 mA | at least 4.75, at most 5.25 | pass | extracted core | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | ramp_cell2 | 5.08259 mA | at least 4.75, at most 5.25 | pass | extracted core | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | ramp_cell3 | 5.08256 mA | at least 4.75, at most 5.25 | pass | extracted core | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | ramp_cell4 | 5.08255 mA | at least 4.75, at most 5.25 | pass | extracted core | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | ramp_vg2 | 0.003 mV | at least -5, at most 5 | pass | extracted core | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | vg2_v | 1.3083 | none | reported | extracted core | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | cell1_rise_ns | 443.05 | none | reported | extracted core | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | cell4_rise_ns | 443.05 | none | reported | extracted core | 19 |
| ramp | cascode_bias, mirror_bias | fast_cold, 100 ns ramp | vg2_rise_ns | 211.46 | none | reported | extracted core | 19 |
| cell_stab | da_cell | slow_cold, 0.1 nH vg2 wiring | cell_gate_loop | 58.4215 ohm | at least 0 | pass | schematic, wired cell | 20 |
| cell_stab | da_cell | slow_cold, 0.1 nH vg2 wiring | cell_yout | 0.1364 mS | at least 0 | pass | schematic, wired cell | 20 |
| cell_stab | da_cell | slow_cold, 0.1 nH vg2 wiring | gate_loop_f_ghz | 12.828 | none | reported | schematic, wired cell | 20 |
| cell_stab | da_cell | slow_cold, 0.3 nH vg2 wiring | cell_gate_loop | 58.4105 ohm | at least 0 | pass | schematic, wired cell | 21 |
| cell_stab | da_cell | slow_cold, 0.3 nH vg2 wiring | cell_yout | 0.1363 mS | at least 0 | pass | schematic, wired cell | 21 |
| cell_stab | da_cell | slow_cold, 0.3 nH vg2 wiring | gate_loop_f_ghz | 7.2621 | none | reported | schematic, wired cell | 21 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | ramp_cell1 | 5.0674 mA | at least 4.75, at most 5.25 | pass | extracted core | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | ramp_cell2 | 5.06734 mA | at least 4.75, at most 5.25 | pass | extracted core | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | ramp_cell3 | 5.0673 mA | at least 4.75, at most 5.25 | pass | extracted core | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | ramp_cell4 | 5.06728 mA | at least 4.75, at most 5.25 | pass | extracted core | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | ramp_vg2 | 0.019 mV | at least -5, at most 5 | pass | extracted core | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | vg2_v | 1.08 | none | reported | extracted core | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | cell1_rise_ns | 161.76 | none | reported | extracted core | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | cell4_rise_ns | 161.77 | none | reported | extracted core | 22 |
| ramp | cascode_bias, mirror_bias | slow_cold, 100 ns ramp | vg2_rise_ns | 290.77 | none | reported | extracted core | 22 |
| cell_stab | da_cell | fast_cold_rc_high, 0.1 nH vg2 wiring | cell_gate_loop | 58.4253 ohm | at least 0 | pass | schematic, wired cell | 23 |
| cell_stab | da_cell | fast_cold_rc_high, 0.1 nH vg2 wiring | cell_yout | 0.091 mS | at least 0 | pass | schematic, wired cell | 23 |
| cell_stab | da_cell | fast_cold_rc_high, 0.1 nH vg2 wiring | gate_loop_f_ghz | 12.825 | none | reported | schematic, wired cell | 23 |
| cell_stab | da_cell | fast_cold_rc_high, 0.3 nH vg2 wiring | cell_gate_loop | 58.4158 ohm | at least 0 | pass | schematic, wired cell | 24 |
| cell_stab | da_cell | fast_cold_rc_high, 0.3 nH vg2 wiring | cell_yout | 0.091 mS | at least 0 | pass | schematic, wired cell | 24 |
| cell_stab | da_cell | fast_cold_rc_high, 0.3 nH vg2 wiring | gate_loop_f_ghz | 7.2596 | none | reported | schematic, wired cell | 24 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | ramp_cell1 | 5.06368 mA | at least 4.75, at most 5.25 | pass | extracted core | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | ramp_cell2 | 5.06364 mA | at least 4.75, at most 5.25 | pass | extracted core | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | ramp_cell3 | 5.06361 mA | at least 4.75, at most 5.25 | pass | extracted core | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | ramp_cell4 | 5.0636 mA | at least 4.75, at most 5.25 | pass | extracted core | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | ramp_vg2 | -0.014 mV | at least -5, at most 5 | pass | extracted core | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | vg2_v | 1.306 | none | reported | extracted core | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | cell1_rise_ns | 519.45 | none | reported | extracted core | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | cell4_rise_ns | 519.45 | none | reported | extracted core | 25 |
| ramp | cascode_bias, mirror_bias | fast_cold_rc_high, 100 ns ramp | vg2_rise_ns | 279.69 | none | reported | extracted core | 25 |
| cell_stab | da_cell | fast_hot_low, 0.1 nH vg2 wiring | cell_gate_loop | 58.0974 ohm | at least 0 | pass | schematic, wired cell | 26 |
| cell_stab | da_cell | fast_hot_low, 0.1 nH vg2 wiring | cell_yout | 0.1572 mS | at least 0 | pass | schematic, wired cell | 26 |
| cell_stab | da_cell | fast_hot_low, 0.1 nH vg2 wiring | gate_loop_f_ghz | 14.095 | none | reported | schematic, wired cell | 26 |
| cell_stab | da_cell | slow_hot_rc_low, 0.1 nH vg2 wiring | cell_gate_loop | 58.0848 ohm | at least 0 | pass | schematic, wired cell | 27 |
| cell_stab | da_cell | slow_hot_rc_low, 0.1 nH vg2 wiring | cell_yout | 0.1645 mS | at least 0 | pass | schematic, wired cell | 27 |
| cell_stab | da_cell | slow_hot_rc_low, 0.1 nH vg2 wiring | gate_loop_f_ghz | 14.105 | none | reported | schematic, wired cell | 27 |

## Misses and failures

- Run 09: m1_headroom missed at slow_hot_rc_low, 0.0585474 V against at least 0.1. The row stands in signoff/pending.

## Runs

The 27 runs took 81 s in all. The runs used circuits, benches and measurements of commit 1939831, with no uncommitted change.

| Run | Command | Seconds | Exit |
|---|---|---|---|
| 01 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/01` | 3 | 0 |
| 02 | `signoff sim build/crossings/pearl_ladder_crossings.toml power --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/02` | 10 | 0 |
| 03 | `signoff sim build/crossings/pearl_ladder_crossings.toml noise --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/03` | 10 | 0 |
| 04 | `signoff sim build/crossings/pearl_ladder_crossings.toml sp --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/04` | 9 | 0 |
| 05 | `signoff sim build/crossings/pearl_ladder_crossings.toml ramp --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/05` | 10 | 0 |
| 06 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner slow_hot_rc_low --samples 0 -j 1 --out build/crossings/runs/06` | 2 | 0 |
| 07 | `signoff sim build/crossings/pearl_ladder_crossings.toml power --corner slow_hot_rc_low --samples 0 -j 1 --out build/crossings/runs/07` | 10 | 0 |
| 08 | `signoff sim build/crossings/pearl_ladder_crossings.toml noise --corner slow_hot_rc_low --samples 0 -j 1 --out build/crossings/runs/08` | 10 | 0 |
| 09 | `signoff sim build/crossings/pearl_ladder_crossings.toml sp --corner slow_hot_rc_low --samples 0 -j 1 --out build/crossings/runs/09` | 10 | 1 |
| 10 | `signoff sim build/crossings/pearl_ladder_crossings.toml ramp --corner slow_hot_rc_low --samples 0 -j 1 --out build/crossings/runs/10` | 9 | 0 |
| 11 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner tt --samples 0 -j 1 --at lwire=0.1n --out build/crossings/runs/11` | 3 | 0 |
| 12 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner tt --samples 0 -j 1 --at lwire=0.3n --out build/crossings/runs/12` | 3 | 0 |
| 13 | `signoff sim build/crossings/pearl_ladder_crossings.toml ramp --corner tt --samples 0 -j 1 --out build/crossings/runs/13` | 9 | 0 |
| 14 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner slow_hot --samples 0 -j 1 --at lwire=0.1n --out build/crossings/runs/14` | 3 | 0 |
| 15 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner slow_hot --samples 0 -j 1 --at lwire=0.3n --out build/crossings/runs/15` | 3 | 0 |
| 16 | `signoff sim build/crossings/pearl_ladder_crossings.toml ramp --corner slow_hot --samples 0 -j 1 --out build/crossings/runs/16` | 9 | 0 |
| 17 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner fast_cold --samples 0 -j 1 --at lwire=0.1n --out build/crossings/runs/17` | 3 | 0 |
| 18 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner fast_cold --samples 0 -j 1 --at lwire=0.3n --out build/crossings/runs/18` | 2 | 0 |
| 19 | `signoff sim build/crossings/pearl_ladder_crossings.toml ramp --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/19` | 10 | 0 |
| 20 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner slow_cold --samples 0 -j 1 --at lwire=0.1n --out build/crossings/runs/20` | 3 | 0 |
| 21 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner slow_cold --samples 0 -j 1 --at lwire=0.3n --out build/crossings/runs/21` | 3 | 0 |
| 22 | `signoff sim build/crossings/pearl_ladder_crossings.toml ramp --corner slow_cold --samples 0 -j 1 --out build/crossings/runs/22` | 9 | 0 |
| 23 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner fast_cold_rc_high --samples 0 -j 1 --at lwire=0.1n --out build/crossings/runs/23` | 2 | 0 |
| 24 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner fast_cold_rc_high --samples 0 -j 1 --at lwire=0.3n --out build/crossings/runs/24` | 2 | 0 |
| 25 | `signoff sim build/crossings/pearl_ladder_crossings.toml ramp --corner fast_cold_rc_high --samples 0 -j 1 --out build/crossings/runs/25` | 8 | 0 |
| 26 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner fast_hot_low --samples 0 -j 1 --at lwire=0.1n --out build/crossings/runs/26` | 2 | 0 |
| 27 | `signoff sim build/crossings/pearl_ladder_crossings.toml cell_stab --corner slow_hot_rc_low --samples 0 -j 1 --at lwire=0.1n --out build/crossings/runs/27` | 2 | 0 |
