# S21 at 1 GHz a dB below the hand estimate

## Failure

The first amplifier, with M1 at 50 um and 5 mA a cell, gave 6.9 dB of S21 at 1 GHz at tt (sp bench through `signoff sim signoff/pearl_ladder.toml sp --corner tt`, schematic). The hand figure for gm of 26 mS was 7.9 dB.

## Cause

M1 at 0.10 mA/um gives gm/ID of 5.0, so gm was 25 mS and not 26 mS. The 10 pF port blocks and the 20 pF termination blocks each cost about 0.1 dB at 1 GHz, and the gate voltage at the first tap is 0.96 of the incident wave because the gate line sees the 20 pF gate termination block. An AC probe of the tap voltages at 1 GHz showed both effects.

## Fix

M1 was widened, first to 60 um and then to 66 um (gm/ID near 6, about 30 mS). S21 at 1 GHz is now 8.7 dB at tt on the schematic.
