# M2's gate with 200 pH of strap

## Failure

The local bypass now stands over the rows, its top plate stacked onto the far contact of the 22 ohm Rgd at the middle of M2's gate bus, so the drawn strap between them is a via stack. The stability benches were swept to 200 pH there anyway, twice the 98 pH that the old 78 um strap drew. With 200 pH in every cell, 0.3 nH in each vg2 path and the skin-effect lines, the amplifier's K fell to 0.73 near 23 GHz at fast_cold and abs(delta) rose to 2.4 (sp_wired bench on the extracted core with its drawn ground). At 100 pH K read 1.05, and at 150 pH 0.79.

## Cause

The strap's inductance resonates with Cgs2 near 35 GHz. A common-gate device with a reactive gate shows negative output conductance, which lifts the gain peak near the line's cutoff (12.4 dB at 23 GHz) until the amplifier is no longer unconditionally stable. The 22 ohm Rgd is the loop's only damping.

## Attempts

Each was run on copies of the sp_wired and sp decks at fast_cold (K with 200 pH) and slow_hot (S21 at 12 GHz, no strap), on the extracted core.

| Change | K with 200 pH, fast_cold | S21 at 12 GHz, slow_hot | S12, slow_hot |
|---|---|---|---|
| Rgd 22 ohm, as before | 0.73 | 5.81 dB | -24.9 dB |
| Rgd 30 ohm (l = 7 um) | 0.89 | 5.56 dB | -23.5 dB |
| Rgd 36 ohm (l = 9 um) | 1.10 | | |
| Rgd 40 ohm (l = 10 um) | 1.13 | 5.16 dB | -21.8 dB |
| lines back at 0.42 and 0.48 nH | 0.78 | | |
| snubber, 20 ohm and 200 fF, at M2's gate after the strap | 1.56 | 5.84 dB | -26.3 dB |
| snubber, 20 ohm and 300 fF | 1.75 | 5.92 dB | -26.9 dB |
| snubber, 20 ohm and 300 fF, strap between the bypass and Rgd | 1.81 | | |

## Fix

A series rsil of about 20 ohm and a 300 fF MIM run from M2's gate bus to vss, drawn at the bus beside Rgd with the MIM over the left half of the upper row, its bottom plate on the cell's wall. The snubber damps the strap's resonance at M2's gate, where a larger Rgd would also put its resistance in series with Cgs2 at 12 GHz. It lifts S21 at 12 GHz, because M2's gate is held closer to ground there. The wired benches put the swept strap between the local bypass and Rgd, where the layout draws it, so the snubber stays on M2's side of it.
