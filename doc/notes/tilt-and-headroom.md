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
