# Test cases

Every file here except `sp_tt_first_cut.dat`, the four `sp_*_extracted.s2p` files and the folder `merge/` is written by `generate.py`. Do not edit them by hand: change
`generate.py` (or the tanh amplifier in `../amplifier_models.py`), then run `python3 tests/cases/generate.py`.
`tests/test_cases.py` fails when a file and its generator disagree. The wrdata files cannot say so themselves,
since the reader takes their first line as the header.

The `sp_*_extracted.s2p` files come from the sp bench with the extracted core. `make sp-cases` runs it at
tt, slow_hot, fast_cold and slow_cold and copies each corner's `pearl_ladder.s2p` here, cut to 81 points to keep
the files small. Their comment lines name the command that made them. Run `make sp-cases` again after a
change to the circuits or the layout.

| File | Holds | Made by |
| --- | --- | --- |
| `sp_tt_first_cut.dat` | S-parameters of the first-cut amplifier, 0.1 to 40 GHz, typical corner | ngspice, `benches/sp.sp` |
| `noise_27c.dat` | input noise of NF = 10 log10(1 + f / 6 GHz) from 50 ohm at 27 C, 1 to 20 GHz | `generate.py` |
| `p1db_tanh.dat` | tanh amplifier, 10 dB gain, 6 dBm saturation, -40 to 5 dBm in, each power numbered from 1; drain means of four cells whose largest drift is -2 mV in cell 2 at -10 dBm in | `generate.py` |
| `p1db_headroom_tanh.dat` | VDS and VDSAT of M1 and M2 in four cells, swinging at 6 GHz over the 9 to 12 ns window, for the sweep's power nearest 0 dBm out; the least M1 margin in cell 3, the least M2 margin in cell 2 and M2's highest VDS in cell 4, at the headroom lines of the tanh amplifier | `generate.py` |
| `power_settled.dat` | supply current rising to 20 mA with 5 ns time constant, 0.1, 0.7 and 0.3 ns steps to 399.4 ns | `generate.py` |
| `power_unsettled.dat` | supply current rising to 20 mA with 100 ns time constant, 0.5 ns steps to 300 ns | `generate.py` |
| `zloop_negative_r.dat` | series RLC of -5 ohm and 1 nH resonating at 20 GHz, 1 to 60 GHz | `generate.py` |
| `zloop_positive_r.dat` | series RLC of +8 ohm and 1 nH resonating at 30 GHz, 1 to 60 GHz | `generate.py` |
| `zout_rc.dat` | 50 ohm in parallel with 50 fF, 0.1 to 120 GHz | `generate.py` |
| `zout_dip_positive.dat`, `zout_dip_negative.dat` | 100 fF across 2 mS less a 5 GHz wide Gaussian dip, to +1 mS at 40 GHz or -1 mS at 60 GHz, 0.1 to 100 GHz | `generate.py` |
| `datasheet_sp_*.s2p` | one Touchstone file for each locked corner, S21 of 6 to 9.25 dB by corner with a 100 ps delay, S11 = 0.3, S22 = 0.2, S12 = 0.05, at 0.1 GHz and 1 to 40 GHz | `generate.py` |
| `sp_skin_constant.dat` | constant S33 = S44 = 0.5, S43 = 2, S34 = 0.1 (K = 1.25625, delta = 0.05), 0.1 to 40 GHz | `generate.py` |
| `startup_early.dat`, `startup_early_1us.dat`, `startup_late.dat`, `startup_early_1ma.dat`, `startup_early_1ma_1us.dat` | five start-up sequences, 1, 2.5 and 1.5 ns steps to 500 ns: one M1 gate bumps to 0.80 to 1.40 V at 100 ns and the others to 90% of it, the four cells rise to currents up to 4% from 5 or 10 mA, the replica to its bias current less 0.25 to 2 uA and vg2 to 1.2 V plus an offset of -3 to +2.5 mV, with 10 ns time constants | `generate.py` |
| `startup_unsettled.dat` | as `startup_early.dat` with the cells rising with 300 ns, still moving at the end | `generate.py` |
| `startup_fall.dat`, `startup_fall_1us.dat`, `startup_fall_1ma.dat`, `startup_fall_1ma_1us.dat`, `startup_fall_1ma_10ns.dat`, `startup_fall_1ma_1ns.dat` | the supply falling with the bias held, gates only, one M1 gate peaking at 1.05 to 1.48 V at 120 to 400 ns and the others at 90% of it | `generate.py` |
| `startup_sweep.dat`, `startup_sweep_1ma.dat` | supply swept from 0 to 1.2 V in 5 mV steps, one M1 gate peaking at 1.10 V at 0.6 V or 1.45 V at 0.9 V, the others at 90% of it | `generate.py` |
| `kick_damped.dat` | 10 GHz ringing from 1 ns on a drifting level, decaying with 2 ns (`out_q10`) and 2.5 ns (`out_skin`), undamped `tank`, 4 and 6 ps steps to 11.5 ns | `generate.py` |
| `kick_undamped.dat` | as above with `out_q10` undamped and `out_skin` decaying with 2 ns | `generate.py` |
| `kick_tank_damped.dat` | as `kick_damped.dat` with the `tank` decaying with 5 ns | `generate.py` |
| `empty.dat` | nothing | `generate.py` |
| `wrdata_*.dat` | two wrdata rows, the second decreasing, truncated, not a number or not numeric | `generate.py` |
| `touchstone_*.s2p` | Touchstone files that are empty, truncated, hold a word, a NaN or one-port rows, name no or three ports, have no option line, repeat a frequency or step back to a lower one, or name their ports swapped in scikit-rf's `! Port[n]` lines | `generate.py` |
| `sp_tt_extracted.s2p`, `sp_slow_hot_extracted.s2p`, `sp_fast_cold_extracted.s2p`, `sp_slow_cold_extracted.s2p` | S-parameters of the amplifier with the extracted core, 0.1 GHz and every 0.5 GHz to 40 GHz (81 of the bench's 400 points) | `signoff sim signoff/pearl_ladder.toml sp --corner C --samples 0`, copied by `make sp-cases` (`scripts/sp_cases.py`) |
| `merge/` | a two-level circuit with one three-finger transistor and its Magic-style extraction (a finger turned round, a dummy, an internal net) | by hand |
