# Cells at 6 mA after M1 was widened

## Failure

After M1 grew from 50 to 60 um, the power bench at tt read 5.98 mA in every cell, 20% above the 5 mA nominal (schematic).

## Cause

The replica M1 in mirror_bias was left at 5 um, so the mirror ratio became 1:12.

## Fix

The replica is scaled with the cell at 1:10 (now 6.6 um for a 66 um M1, and 15 um for a 150 um M2). The rows `cell_current` and `cell_current_last` hold every cell within 5% at every corner, and `tests/faults/mirror_ratio.patch` plants the same slip to show that they catch it.
