# Device vectors lost at reset

## Failure

The start-up bench wrote each cell's current and the replica's as a column that held one value, the last time point's, on every row, so a cell read its settled current at t = 0 while vg2 was still at 0 V. The settled-current and bias-loss checks compared the last time point with itself and could not fail. The p1db bench read M1's and M2's VDSAT the same way, as one value taken at the end of each run, so its headroom at 0 dBm output was the swing of VDS against a fixed VDSAT.

## Cause

ngspice forgets every `save` at `reset`. A device vector such as `@n.xdut.xcore.x1.xm1.nsg13_lv_nmos[ids]` is then no longer recorded during the transient, and a later `let` that names it takes the device's present value, a single number, which `wrdata` repeats down the column. In a deck of one resistor and one capacitor, a saved `@r1[i]` held 511 points after the first transient and one point after `reset` and a second transient. Both benches loop over `alterparam` and `reset`, so every sequence and every input power was affected. The power bench was not, because it has no `reset`.

## Fix

Both benches repeat their saves after every `reset`, including the node voltages of the fall and sweep loops. The p1db bench writes the VDS and VDSAT waveforms of both devices in every cell over the measurement window to `p1db_headroom_N.dat`, one file for each input power, and `ladder/post_p1db.py` takes the least margin from them. The transient post steps (startup, p1db, power, power_ground and kick) read their columns through `ladder.report.waveform`, which refuses a column that holds one value on every row and names the file and the column. Tests in `tests/test_post_startup.py` and `tests/test_post_scripts.py` feed both post steps a column held at its last value and expect them to fail.

## Effect on the figures

With the saves repeated, cell 1 starts from 1.6e-23 A at t = 0 and settles at 5.0159 mA in the first sequence at slow_cold (`signoff sim signoff/pearl_ladder.toml startup --corner slow_cold`, extracted core before the clamp was widened), so the settled figures read much as before, and now they can fail. The headroom at 0 dBm output moved, because VDSAT rises on the crests of the drive. Both runs are `signoff sim signoff/pearl_ladder.toml p1db --corner tt` on the extracted core before the clamp was widened.

| Figure at tt | One VDSAT at the end | VDSAT over the window |
|---|---|---|
| Output 1 dB compression | 5.4041 dBm | 5.4041 dBm |
| Output power of the headroom point | 0.2428 dBm | 0.2428 dBm |
| Least M1 VDS - VDSAT | 0.1115 V | 0.0350 V |
| Least M2 VDS - VDSAT | 0.2349 V | 0.1443 V |
| Highest M2 VDS | 0.8527 V | 0.8527 V |

No row judges the headroom at 0 dBm output, so nothing else changes. M1 is 35 mV out of triode on the worst crest at 0 dBm output, rather than 0.11 V.
