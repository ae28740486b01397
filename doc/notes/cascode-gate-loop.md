# Cascode-gate damping and its cost in tilt

## Failure

With Rgx in series with M2's gate and the vg2 bypass reached through 0.3 nH of wiring, the cell_stab bench needed Rgx near 56 ohm. At 10 ohm, the value of the reference design, the real part of the cell's output impedance fell to -18 ohm near 28 GHz at slow_cold, while the gate loop itself kept about +7 ohm at its 33 GHz resonance. With 56 ohm in place, Rgx and Cgs2 formed a pole near 20 GHz that cost about 0.35 dB of S21 at 12 GHz at tt, and more with a wider M2.

## Cause

M2's gate was held at AC ground only through Rgx and the wiring, so any Rgx large enough to damp the wiring resonance also lifted the gate at the top of the band.

## Fix

A 2 pF cap_cmim is placed at M2's gate inside da_cell, after Rgx. The wiring now resonates with that capacitor near 7.5 GHz, and Rgx damps it to a loop resistance of +45 ohm or more at every corner. With the local capacitor even 10 ohm keeps +10 ohm, and the output resistance stays positive to 100 GHz. S12 improved by about 8 dB. The runs were cell_stab and sp at all four corners on the schematic.
