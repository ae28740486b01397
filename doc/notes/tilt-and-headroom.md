# Gain tilt and M1 headroom at the slow corners

The S21 window fails first at slow_hot and 12 GHz, where the loss of gm, the tilt and M1's headroom meet. Each attempt below is an sp bench run on the schematic at the corners named.

| Attempt | Change | tt S21 1 / 12 GHz (dB) | slow_hot S21 1 / 12 GHz (dB) | VDS1 - VDSAT1 at slow_hot (V) |
|---|---|---|---|---|
| 1 | M1 60 um, M2 100 um, Rgx 56 ohm, two-diode vg2 clamp, lines 0.25 nH | 8.10 / 6.93 | 6.58 / 4.25 | -0.002 |
| 2 | local 2 pF at M2's gate | 8.14 / 7.29 | 6.65 / 5.05 | -0.002 |
| 3 | M2 150 um, drain padding removed, drain sections 0.33 nH, replica rescaled | 8.34 / 7.61 | 7.29 / 5.77 | 0.052 |
| 4 | M1 66 um, gate sections 0.28 nH, m-derived arms at 0.3 C | 8.70 / 7.83 | 7.78 / 6.09 | 0.063 |

The two-diode clamp in the first cut conducted at tt and slow_hot and held vg2 at 1.12 V and 1.05 V. A stack of three diodes stays off at both and lets vg2 reach vdd, which is the most that the cascode can have.

## Still open

The tilt at tt is 0.9 dB against a budget of 0.4 dB, and VDS1 - VDSAT1 is near 0.06 V at the slow corners against a budget of 0.1 V. Both stand in signoff/pending. The gm/ID tables show that a lower current density narrows the gm spread and lowers VDSAT1, so the next step is a wider M1 with source degeneration, which also answers the resistor-against-transistor crossing.

## After the source degeneration

The RC degeneration of the gain cell (see gain-spread.md) compensates the tilt. At tt, S21 is 7.92 dB at 1 GHz and 7.95 dB at 12 GHz, so the tilt budget of 0.4 dB is met (sp bench at tt, schematic). The degeneration drops about 33 mV at 5 mA, so M1's headroom fell further. The attempts below were sp runs on the schematic with the degenerated cell.

| Attempt | Change | VDS1 - VDSAT1 slow_hot / slow_cold (V) | S21 at 12 GHz, slow_hot (dB) |
|---|---|---|---|
| 5 | degenerated cell, 6.6 ohm (M1 80 um, M2 160 um) | 0.047 / 0.039 | 6.00 |
| 6 | M2 240 um, gate and drain sections 0.28 and 0.38 nH | 0.090 / 0.078 | 4.91 |
| 7 | M2 320 um, gate and drain sections 0.28 and 0.40 nH | 0.117 / 0.102 | 3.98 |
| 8 | M1 110 um over 9 ohm, 2.7 pF | 0.058 / 0.048 | 6.73, with 10.1 dB at 6 GHz at fast_cold_rc_high |

A wider M2 runs at a lower current density, where its fT is near 25 GHz, so the pole at the cascode node falls into the band and the 12 GHz gain drops by more than the headroom gives back. At 1.2 V the same slow_hot cell gains 0.6 dB over its 1.08 V figure at both ends of the band, which is what the missing headroom costs. The design as built (5.6 ohm of degeneration) reads 0.054 V at slow_hot and 0.045 V at slow_cold. The budget of 0.1 V is still missed after these attempts, so `m1_headroom` stays pending with that figure.
