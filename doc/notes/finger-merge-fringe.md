# Merged fingers lost the outer fringe capacitance

## Failure

Magic extracts every finger of the drawn core as a device of its own, 684 in all, and one sp run of the whole amplifier took 71 s at one corner. With the parallel fingers merged into one device each, the run took 10 s, but S21 at 12 GHz at slow_hot read 6.51 dB on the merged netlist against 4.10 dB on Magic's own (sp bench with its operating-point probes removed, lines 0.30 and 0.36 nH, 1.5 pF across the degeneration). The lines and the source capacitor had been retuned on the merged netlist before the difference was seen, so that retune was wrong.

## Cause

The kit's sg13_lv_nmos card sets the outer fringe capacitance (cfrw, 0.2 fF a side for each um of finger at rfmode=0) divided by ng. A device of 80 fingers therefore carries one finger's fringe, while 80 devices of one finger carry all 80. An AC run of one 80 um transistor gave 72.9 fF of gate capacitance merged and 104.2 fF as 80 single fingers, both with pre_layout=0.

## Fix

`scripts/merge_fingers.py` adds the missing fringe back to each merged transistor as a gate-source and a gate-drain capacitor of (ng - 1) x 0.2 fF per um of finger. The same AC run gives 104.5 fF, and the merged netlist of the whole core gives 4.12 dB at 12 GHz at slow_hot against Magic's 4.10 dB. The merged netlist keeps every capacitor that Magic extracts, and signoff checks it against the schematic before each run.
