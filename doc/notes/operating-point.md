# Operating point of the amplifier benches

Every bench that solves the whole amplifier's operating point starts Newton with the bias net at 0.8 V (`.nodeset v(ibias)=0.8`, and `v(ibias_skin)` where a bench holds the second copy). The benches whose figures come straight from that bias point (sp, sp_wired, noise, cell_stab and the model's two decks) also set `option reltol=1e-4`. With both, every log is free of singular-matrix messages, gmin stepping and r3_cmc warnings at every corner on the schematic. If you add a bench that biases the amplifier, give it the same nodeset.

## Failure

Before the change, the log of every amplifier bench began with `Warning: singular matrix: check node ...` (the node named changed from run to run: `xskin.xcore.x2.gate2` and `xdut.xcore.x3.gate2` at tt, an internal node of a cell's Rgx at slow_hot), reached the operating point only through dynamic gmin stepping, and at tt and the fast corners held r3_cmc warnings. The first of these, printed before the singular matrix, were `V(i1,c) voltage is greater than specified by vmax` on the gate termination's rppd and on Rfeed. During gmin stepping followed `Irb current density is greater than specified by jmax` on each cell's 22 ohm rsil at M2's gate, and vmax warnings on most other resistors. The counts at tt, on the schematic:

| Bench | Singular matrix | Gmin stepping | r3_cmc warnings |
|---|---|---|---|
| sp | 2 | yes | 136 |
| noise | 4 | yes | 132 |
| power | 1 | yes | 36 |
| p1db | 15 | yes | 375 |
| sp_wired | 1 | yes | 12 |
| kick | 1 | yes | 12 |
| cell_stab | 0 | yes | 42 |
| model (block deck) | 0 | yes | 89 |

The r3_cmc model (in the kit's Verilog-A) warns at 100 A/um or 9.9e9 V, so only absurd Newton iterates can reach it.

## Cause

ngspice starts Newton with every node at 0 V. The bench's ideal 0.5 mA source feeds the ibias net (ibias, Rfeed, the gate line and the four M1 gates), whose only paths to ground are the replica's M1 and M2. Both are off at 0 V, and the net's conductance to ground there is 1.15 nS (1 fA into ibias with the supply at 0 V reads 0.87 uV). The first Newton step therefore puts about 0.5 mA / 1.15 nS = 4e5 V on the net. The kit's PSP model has no voltage limiting, so the next iterates run away, the gate currents of the cells and the resistors' voltages go past the r3_cmc limits, and a pivot collapses. ngspice reports the singular matrix at whichever node that pivot belongs to and falls back to gmin stepping.

A second effect keeps Newton slow once the first step is tamed. The ibias node is the drain of the replica's cascode, whose current hardly depends on its drain voltage while M1 is in triode. From a start far above the answer, Newton overshoots below it, everything turns off, and the next step flies up again.

## Evidence

Each row changes one thing in the power bench's operating point at tt and counts what the log shows. The iterations are ngspice's total for the operating point.

| Change | Singular matrix | Gmin stepping | r3_cmc warnings | Iterations |
|---|---|---|---|---|
| none | yes | yes | 36 | 264 |
| bias current set to 0 | no | no | 0 | 10 |
| ibias held at 0.79 V or 1.2 V by a voltage source | no | no | 0 | 10 |
| nodeset of ibias at 0.79 V | no | no | 0 | 11 |
| nodeset of ibias at 1.5 V | no | yes | 32 | 363 |
| nodeset of ibias at 0.3 V | yes | yes | 23 | 298 |
| ideal 10 kohm from ibias to ground | no | no | 0 | 22 |
| ideal 1 Mohm from ibias to ground | no | yes | 26 | 164 |

With gmin stepping, source stepping and the transient operating point switched off (`optran 1 0 0 0 0 0`), the failed direct Newton leaves ibias at -1.4e5 V, gend at -1.0e11 V and vg2 at 3.4e7 V, after an iterate near 1e95 V. Every other node converges in 10 iterations once the ibias net is held.

The 10 kohm resistor tames the first step, but Newton still needs 45 iterations at fast_cold and 73 at fast_cold_rc_high. With the replica's M2 replaced by a short, so that the replica is a plain diode-connected M1, the same resistor gives 10 iterations at tt, fast_cold and fast_cold_rc_high. The cascoded input is what Newton finds hard from a distant start.

## Fix

The nodeset starts the ibias net within about 0.3 V of its answer at every corner and bias current. With the bias clamp in place and reltol at 1e-4, the direct Newton then converges in 20 to 38 iterations at every corner, at 0.5 mA and at 1 mA.

At the default reltol of 1e-3, Newton from the nodeset stops short of the bias point: at tt it left ibias 0.12 mV low against the gmin-stepped answer, which raised the cell current by 0.07% and S21 by 0.0026 dB. At reltol 1e-4 the two agree to 0.02 uV on ibias and to 1e-6 of the cell current, and a run at reltol 1e-6 gives the same bias point. The transient benches (power, power_core, p1db, kick, ramp, startup) keep their own tolerances, because their figures come from the settled transient and not from the first bias point.

With the fix, on the schematic:

| Bench | Corners | Singular matrix | Gmin stepping | r3_cmc warnings |
|---|---|---|---|---|
| sp, sp_wired, noise, power, p1db, cell_stab, kick, startup | all five | 0 | 0 | 0 |
| model (block deck) | all five | 0 | 0 | 0 |
| yield (block deck) | slow_hot | 0 | 0 | 0 |
| power_core, in the core's own configuration | tt | 0 | 0 | 0 |

One warning remains in the noise bench, `redefinition of .subckt termination, ignored`. The bench includes `circuits/termination.sp` for its own termination while signoff's cells already define the same subcircuit, so ngspice keeps the first of two identical definitions. It was there before the change and costs nothing. The model and yield benches stop on the schematic before their amplifier decks run, because the cell fit misses the schematic core's Y (by 0.053 of its rms at tt, limit 0.03). They do so with and without the change, and they are meant for the extracted core.

## A path in the circuit

A resistor from ibias to ground would also remove the absurd first step, but every transistor is off at 0 V, so only a linear element can give that step a path, and it then conducts in normal operation too. A resistor R bounds the first step to 0.5 mA x R and takes 0.8 V / R from the bias, so the product of the two is fixed at 0.4 V mA. A first step under 5 V needs R of 10 kohm or less, which takes 8% of the bias current, and even then Newton needs up to 73 iterations. A 1 Mohm resistor takes 0.16% and leaves the warnings. The bias clamp (doc/notes/ibias-protection.md) gives no path either: its transistors are off at 0 V and its resistors end on its own internal nodes. With the clamp and without the nodeset, sp at tt and slow_hot still reported a singular matrix and stepped gmin.
