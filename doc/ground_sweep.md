# Ground inductance sweep

The extracted core on its drawn ground, with each end's vss pins joined to a common node through lsplit and that node joined to the bench's ground through lcommon (`benches/sp_ends.sp`). Every figure is the worst over the corners tt, slow_hot, fast_cold, slow_cold, fast_cold_rc_high, on the worse of the two inductor models for K and abs(delta). Written by `make ground-sweep` (`scripts/ground_sweep.py`) from one `signoff sim` run a corner.

Least Rollett K, 0.1 to 40 GHz:

| lsplit \ lcommon | 0 pH | 50 pH | 100 pH | 150 pH | 200 pH |
|---|---|---|---|---|---|
| 0 pH | 2.33 | 1.69 | 1.45 | 0.35 | -0.07 |
| 10 pH | 2.83 | 1.83 | 1.52 | 0.37 | -0.05 |
| 25 pH | 2.98 | 1.89 | 1.47 | 0.33 | -0.07 |
| 50 pH | 2.71 | 1.84 | 1.12 | 0.23 | -0.12 |
| 100 pH | 2.20 | 1.69 | 0.58 | 0.03 | -0.22 |

Greatest abs(delta), 0.1 to 40 GHz:

| lsplit \ lcommon | 0 pH | 50 pH | 100 pH | 150 pH | 200 pH |
|---|---|---|---|---|---|
| 0 pH | 0.92 | 0.92 | 0.92 | 0.92 | 0.92 |
| 10 pH | 0.92 | 0.92 | 0.92 | 0.92 | 0.92 |
| 25 pH | 0.92 | 0.92 | 0.92 | 0.92 | 0.92 |
| 50 pH | 0.92 | 0.92 | 0.92 | 0.92 | 0.96 |
| 100 pH | 0.92 | 0.92 | 0.92 | 0.92 | 1.14 |

Least S21, 1 to 12 GHz, in dB:

| lsplit \ lcommon | 0 pH | 50 pH | 100 pH | 150 pH | 200 pH |
|---|---|---|---|---|---|
| 0 pH | 5.79 | 5.93 | 6.00 | 5.78 | 5.54 |
| 10 pH | 5.79 | 5.93 | 6.02 | 5.82 | 5.57 |
| 25 pH | 5.80 | 5.94 | 6.02 | 5.81 | 5.57 |
| 50 pH | 5.82 | 5.96 | 5.99 | 5.77 | 5.53 |
| 100 pH | 5.88 | 6.03 | 5.89 | 5.66 | 5.42 |

Greatest S21, 1 to 12 GHz, in dB:

| lsplit \ lcommon | 0 pH | 50 pH | 100 pH | 150 pH | 200 pH |
|---|---|---|---|---|---|
| 0 pH | 9.07 | 9.05 | 9.04 | 9.03 | 9.02 |
| 10 pH | 9.08 | 9.05 | 9.04 | 9.03 | 9.02 |
| 25 pH | 9.08 | 9.06 | 9.04 | 9.03 | 9.02 |
| 50 pH | 9.07 | 9.06 | 9.04 | 9.03 | 9.02 |
| 100 pH | 9.07 | 9.05 | 9.04 | 9.03 | 9.01 |

Greatest S12, 1 to 12 GHz, in dB:

| lsplit \ lcommon | 0 pH | 50 pH | 100 pH | 150 pH | 200 pH |
|---|---|---|---|---|---|
| 0 pH | -27.44 | -28.71 | -25.66 | -22.21 | -18.74 |
| 10 pH | -27.63 | -27.66 | -24.72 | -21.02 | -17.90 |
| 25 pH | -27.66 | -26.64 | -23.83 | -20.11 | -17.24 |
| 50 pH | -27.70 | -25.51 | -22.49 | -19.11 | -16.48 |
| 100 pH | -26.59 | -23.86 | -20.52 | -17.61 | -15.29 |

K above 1, abs(delta) below 1, S21 from 5.5 to 9.5 dB and S12 at most -20 dB at every corner:

| lsplit \ lcommon | 0 pH | 50 pH | 100 pH | 150 pH | 200 pH |
|---|---|---|---|---|---|
| 0 pH | holds | holds | holds | fails | fails |
| 10 pH | holds | holds | holds | fails | fails |
| 25 pH | holds | holds | holds | fails | fails |
| 50 pH | holds | holds | holds | fails | fails |
| 100 pH | holds | holds | fails | fails | fails |
