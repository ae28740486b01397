# Model cell that missed the transistors' S21 by 0.4 dB

## Failure

The first cell of the model treated M2 as a plain common-gate transconductance with its gate at AC ground, and the drain-to-gate coupling as one capacitor. Fitted to the block simulation (`benches/model_block.sp` on the extracted core at tt) and cascaded with the lines, it missed the sp bench's S21 at tt on the extracted core by -0.24, -0.37 and -0.10 dB at 1, 6 and 12 GHz. With Rs and Cs left free, the fit settled at 25 ohm and 71 mS, which no cell has, and it missed Y12 by more than its own size. These were exploratory fits on one block run at tt, scripted outside the project.

| Cell form | S21 error at 1, 6, 12 GHz, tt | Worst miss of Y12 against its rms |
|---|---|---|
| M2 as gm2 only, cf, Rs and Cs free | -0.24, -0.37, -0.10 dB | 1.31 |
| The same, Rs and Cs held at the drawn values | -0.19, -0.38, -0.10 dB | 1.39 |
| The same, with a series resistance in cout | +0.08, -0.20, -0.11 dB | 1.39 |
| M2's gate network free as one resistor | -0.09 to +0.56 dB | 0.19 to 0.24 |
| M2 with cgs2, cgd2 and its gate network measured | +0.05, +0.02, +0.01 dB | 0.005 |

## Cause

Y12 of the cell grows with a real part near 0.36 mS at 12 GHz, a third of its imaginary part. The drain drives M2's gate through cgd2, and M2's gate is not at AC ground, because Rgd (22 ohm) and Rgx (56 ohm) sit between it and the bypasses. M2 then moves the cascode node, which reaches M1's gate through cgd1. Putting the block's own Y12 into the first cell form alone removed the error at 6 GHz, so the loss of S21 came from that reverse path and not from gm. Left free, the gate network's resistance traded against ri and the capacitances, and the fit fell into minima with ri near zero.

## Fix

The cell now carries M2 with cgs2, cgd2 and gm2, its gate on the Rgd, Rgx and Cl network, and M1 over Rs with Cs. The degeneration and the gate network are not fitted with the cell. The block deck simulates the cell's own rppd, rsil and cap_cmim devices as one-ports at the same corner, and their fitted values are held in the cell fit. Every Y of every cell is now within 0.6% of its rms, and the model bench (`signoff sim signoff/pearl_ladder.toml model`) meets model_s21 within 0.09 dB at all five corners.
