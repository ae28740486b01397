# M2's own gate loop

## Failure

The cell_stab bench was swept over 0, 50 and 100 pH of wiring between the local bypass and M2's gate, with 0.3 nH kept in the vg2 path. On the first-cut cell at fast_cold, 50 pH took the least real part of the output impedance to -3.8 ohm at 61 GHz and 100 pH to -8.9 ohm at 46 GHz, while the cascode-gate loop at the vg2 pin still read +45 ohm. With 100 pH in every cell, the sp_wired bench read K of 0.24, and the kick bench found the amplifier ringing at 42 GHz with 112 mV left from 8 to 10 ns after the pulse. Every figure here is from `signoff sim signoff/pearl_ladder.toml BENCH --corner CORNER --samples 0` on the schematic.

## Cause

The local bypass holds the far end of Rgx at AC ground, so Rgx no longer damps anything between that capacitor and M2's gate. The wiring there resonates with Cgs2 in the tens of GHz, and a common-gate device with a reactive gate shows negative resistance at its drain. The vg2 pin does not see it, because the 2 pF bypass shorts it out.

## Resistance at M2's gate

The degenerated cell carries `XRgd`, an rsil between the bypass and M2's gate. The table gives the rows with 100 pH at M2's gate for each value of `XRgd`, set on a copy of the tree by its length (w = 4 um, or 8 um for 2 ohm) and read at typical sheet resistance. Each bench ran at all five corners. The cell_yout and K columns give the worst corner's value, the kick column the worst ratio, and the last column S21 at 12 GHz at slow_hot from the sp bench.

| XRgd | cell_yout (mS) | K, sp_wired | kick ratio | S21 at 12 GHz, slow_hot |
|---|---|---|---|---|
| 2.0 ohm | -3215 (slow_hot) | -6.20 (slow_cold) | 1.01 (tt) | 6.32 dB |
| 4.0 ohm, as drawn | -19.6 (slow_cold) | -3.35 (fast_cold) | 0.95 (slow_cold) | 6.30 dB |
| 5.0 ohm | -7.80 (slow_cold) | -2.89 (fast_cold) | 0.93 (slow_cold) | 6.29 dB |
| 7.2 ohm | -1.71 (slow_cold) | -2.42 (fast_cold) | 1.38 (slow_hot) | 6.26 dB |
| 10.0 ohm | 0.083 (slow_cold) | -2.29 (fast_cold) | 1.16 (tt) | 6.22 dB |
| 12.2 ohm | 0.091 (fast_cold_rc_high) | -0.58 (fast_cold) | 1.13 (fast_cold) | 6.18 dB |
| 17.2 ohm | 0.091 (fast_cold_rc_high) | 1.05 (fast_cold) | 0.005 (fast_cold) | 6.07 dB |
| 20.0 ohm | 0.091 (fast_cold_rc_high) | 1.30 (fast_cold) | 0.005 (fast_cold) | 6.01 dB |
| 25.0 ohm | 0.091 (fast_cold_rc_high) | 1.67 (fast_cold) | 0.005 (fast_cold) | 5.88 dB |

The cell alone holds from 10 ohm. The whole amplifier needs more, and only its copy with skin-effect inductors fails: with the product's inductors the kick decays from 4 ohm up, because their shunt loss damps the lines at 40 GHz. At 2 ohm both copies oscillate. About 17 ohm is the least that holds every row at every corner, and 20 ohm leaves K at 1.30 for 0.29 dB of S21 at 12 GHz at slow_hot against the 4 ohm now drawn. S12 rises with the resistor, from -34.5 dB at 4 ohm to -29.7 dB at 20 ohm at slow_hot, still inside the -20 dB limit.

## Fix

`XRgd` is an rsil of w = 2 um and l = 5 um, about 22 ohm at typical. With 100 pH at M2's gate, the least K of sp_wired is 1.48 (fast_cold), the worst kick ratio 0.005 (fast_cold), and the cell's output conductance stays at +0.09 mS or more at every corner. S21 at 12 GHz at slow_hot is 5.97 dB on the schematic.
