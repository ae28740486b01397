# The core on a top level's ground

## Failure

A top level whose rfin and rfout pads bring their own grounds joins the core's input-end vss pins and output-end vss pins to its ground apart. With each end's pins joined through 25 pH of their own, K fell to 0.81 at tt near 24 GHz with the skin-effect lines, and to 0.78 at fast_cold, 0.79 at slow_cold and 0.63 at fast_cold_rc_high. With the Q10 lines it stayed between 1.9 and 3.4. Every figure here comes from copies of the sp_ground deck that `signoff sim signoff/pearl_ladder.toml sp_ground --corner CORNER` writes, with the ground network's pins split at the middle between cells 2 and 3, on the extracted core before the fix.

## Cause

In the same copies, each group of returns was taken off the ground network in turn and tied to the bench's ground. Only three groups moved K at tt:

| Returns tied to the bench's ground | K at tt |
|---|---|
| none | 0.81 |
| the four vg2 bypasses and the cascode bias | 3.92 |
| the local bypasses and the cells' substrate | 2.83 |
| the M1 sources | 1.91 |
| the terminations, the arms, the port blocks, the replica or the clamp | 0.62 to 0.86 |

The four 1.35 pF vg2 bypasses stand one at each cell, on one vg2 line. Between the two ends they make a second path between the ends' grounds, with no loss in it, so the ground current that the split drives between the ends flows along vg2 and reaches every M2's gate through Rgx and the local bypass.

## Fix

Attempt 1 put a resistor between the vg2 line and each bypass, and it was enough. On the same copies of the tt deck:

| Resistor in each cell | K at tt |
|---|---|
| 10 ohm ahead of the bypass and Rgx | 3.43 |
| 30 ohm ahead of the bypass and Rgx | 3.83 |
| 100 ohm ahead of the bypass and Rgx | 3.93 |
| 30 ohm ahead of the bypass alone | 3.71 |
| 30 ohm ahead of Rgx alone | 0.67 |

The damping belongs to the bypass, so each bypass in `circuits/cascode_bias.sp` now hangs behind its own rsil of about 30 ohm (2 by 8 um), drawn standing over the bypass up to the vg2 line. No DC flows in it. With 0.3 nH in the vg2 path, the cascode-gate loop resistance of one cell rose from 45.7 to 52.2 ohm at fast_cold (`signoff sim signoff/pearl_ladder.toml cell_stab --corner fast_cold`, schematic), because `cell_stab` carries the whole cascode bias with its four damped bypasses.

The core was then drawn with the resistors, and the first sign-off of all the joins met one more failure. With all the pins joined through 100 pH common, K at tt fell to 0.66, because the vdd join's track then had 0.1 pF to vss on vdd. Feeding the clamp through 1.1 kohm took that capacitance off vdd (`doc/notes/vdd-join.md`).

## Figures

From `signoff sim signoff/pearl_ladder.toml sp_ends --corner CORNER --samples 0 --at lsplit=25p --at lcommon=0` (and `--at lsplit=0 --at lcommon=100p`) and `sp_own`, on the extracted core with its drawn ground, least K on the worse inductor model:

| Corner | 25 pH apart | 100 pH common | each port on its own end, 1 nH between the ends |
|---|---|---|---|
| tt | 3.48 | 1.55 | 3.27 |
| slow_hot | 4.32 | 1.76 | 4.10 |
| fast_cold | 3.14 | 1.48 | 2.96 |
| slow_cold | 3.43 | 1.54 | 3.14 |
| fast_cold_rc_high | 2.98 | 1.45 | 2.74 |

The third join came from the review of these changes: when each port returns to its own end, the ends meet only through the plane. On copies of the landed core it gave 1.13 at tt and 1.03 at fast_cold_rc_high. The sign-off run holds every one of these as a row, with abs(delta), the S21 window and S12, at every corner. `make ground-sweep` (`doc/ground_sweep.md`) gives the whole range of inductance.

## Limits

The vdd source and the bias source sit on the bench's ground, as a supply bypassed to the ports' ground would. The bias source is ideal in every bench. A real source's capacitance from ibias to vdd or to the chip's ground returns outside the common inductance, the path that the vdd track's 0.1 pF took above. A review run on copies of `sp_ends` at fast_cold_rc_high with 100 pH common read a least K of 1.26 with 50 fF from ibias to vdd and 0.71 with 0.1 pF; those runs were not repeated here. The datasheet therefore states the common join's figures for an ideal bias source and asks for the user's own source to be simulated in that join. The signal wires inside the core and the vdd track carry no inductance, because the extraction holds capacitance only.
