# Bias input clamp

The block `ibias_clamp` (`circuits/ibias_clamp.sp`) keeps the bias input, and with it every M1 gate, near its normal level while the supply is absent or still too low for the replica's cascode to carry the bias current. `da_core` instantiates it as `Xclamp ibias vg2 vdd vss ibias_clamp`. It sits outside `mirror_bias` because the layout script's plan of the mirror takes no device beyond the replica, its bypass and Rfeed, and because its comparator is fed from vdd, which the mirror has no port for.

## Design

A stacked pair of nMOS (XMc1, XMc2, 20 um each) sinks the bias current to vss when its gate is high. With no supply, a 1.1 Mohm rhigh (XRup) holds that gate at ibias, so the pair clamps ibias near 1 V. A 0.34 pF MIM (XCup) carries a bias edge to the gate faster than XRup can.

Once the supply is up, a comparator releases the clamp. XMf, a weak follower fed from vdd, sets a reference about 0.6 V below ibias across XRref. XMrel pulls the clamp gate down to that reference, through XMs, once vg2 comes within a few hundred mV of ibias. XMs is gated by vdd, so the release path opens as the supply falls. That is the point where the replica's M2 can carry the bias current, at every corner and at 0.5 and 1 mA, because both sides of the comparison are gate-source voltages of the same device type at the bias. At the operating point the clamp gate rests at 0.21 to 0.27 V, where the stacked pair leaks at most 0.11 uA, and at 0.29 to 0.39 V with 1 mA, where it leaks at most 1.5 uA (DC operating point of the power bench's circuit at each corner, on the schematic with the straight rhigh).

| Device | Nodes | Model | Size | Role |
|---|---|---|---|---|
| XMf | vdd ibias ref vss | sg13_lv_nmos | w=0.3u l=6u ng=1 | comparator reference, ibias less about 0.6 V, fed from vdd |
| XRref | ref vss vss | rhigh | w=0.5u l=15u b=3 (about 201 kohm) | sets XMf's current, 1 to 2 uA from vdd |
| XMrel | gate vg2 rel vss | sg13_lv_nmos | w=1u l=0.13u ng=1 | releases the clamp once vg2 nears ibias |
| XMs | rel vdd ref vss | sg13_lv_nmos | w=1u l=0.13u ng=1 | opens the release path when the supply falls |
| XRup | ibias gate vss | rhigh | w=0.5u l=34u b=9 (about 1.1 Mohm) | holds the clamp on with no supply |
| XCup | ibias gate | cap_cmim | w=15u l=15u (about 0.34 pF) | carries bias edges to the clamp gate |
| XMc1 | ibias gate mid vss | sg13_lv_nmos | w=20u l=0.13u ng=10 | clamp, upper half |
| XMc2 | mid gate vss vss | sg13_lv_nmos | w=20u l=0.13u ng=10 | clamp, lower half |

The clamp has no window, because it hands over continuously. If vg2 is too low for the replica, ibias rises, the reference rises with it, XMrel lets go and the clamp takes the difference. The supply swept in DC from 0 V to full, the limit of any slow ramp, keeps every M1 gate at 1.29 V or less, which shows this for every ramp time.

In normal operation the block takes only XRup's current and the clamp's leakage from the bias, 0.20 to 0.32 uA at 0.5 mA on the extracted core (at most 0.07% of it). The comparator's 1 to 2 uA comes from vdd.

Both rhigh are drawn as the kit's meander, because the strip is only about 62 um tall. XRref is four segments of 15 um (b=3) and XRup ten segments of 34 um (b=9). The schematic gives them exactly in that form, with l per segment and b bends, because the kit's model adds about 0.68 um of length for each bend (twice the effective width over kappa, plus the poly space), so the simulation sees the drawn resistance. Against the straight 60 um and 680 um bodies that the schematic held before, XRref moved from 194.6 to 201.2 kohm (+3.4%) and XRup from 2.202 to 2.244 Mohm (+1.9%), each with 1 V across it in ngspice with the kit's typical resistor corner at 27 C. Magic extracts both with the same l and b.

## Figures

Every figure in this section is from `signoff sim` of the startup bench (`benches/startup.sp`, `ladder/post_startup.py`) on the extracted core with the clamp drawn (`build/extracted/da_core_merged.spice`, which `make extracted` builds from the layout), one run at each locked corner, unless the text names the schematic. In the early sequences the bias current rises in 10 ns at 0 ns and the supply ramps from 100 ns. In the late sequence the supply ramps over 100 ns from 0 ns and 0.5 mA follows at 300 ns. Each transient runs until the gate line has settled for 1.5 us after the last source. The figures are given as the bench prints them.

Highest voltage on any M1 gate (the four cells' and the replica's), in volts. The rows allow 1.5 V, under the NMOS VGS of 1.65 V that the SG13G2 Process Specification allows (section 2.1). The no-supply figures are the first point of each DC sweep.

| Sequence | tt | slow_hot | fast_cold | slow_cold | fast_cold_rc_high |
|---|---|---|---|---|---|
| 0.5 mA, then a 100 ns supply ramp | 0.9285 | 0.9670 | 0.8810 | 0.9896 | 0.8693 |
| 0.5 mA, then a 1 us supply ramp | 0.9314 | 0.9721 | 0.8823 | 0.9941 | 0.8746 |
| supply, then 0.5 mA | 0.7891 | 0.8490 | 0.7264 | 0.8721 | 0.7315 |
| 1 mA, then a 100 ns supply ramp | 1.1114 | 1.1696 | 1.0585 | 1.1700 | 1.0444 |
| 1 mA, then a 1 us supply ramp | 1.1121 | 1.1712 | 1.0586 | 1.1715 | 1.0461 |
| 0.5 mA, supply swept in DC | 0.9752 | 1.0590 | 0.9205 | 0.9957 | 0.8857 |
| 1 mA, supply swept in DC | 1.1768 | 1.2866 | 1.1163 | 1.1905 | 1.0714 |
| 0.5 mA, no supply (DC) | 0.8455 | 0.8921 | 0.7954 | 0.9046 | 0.7956 |
| 1 mA, no supply (DC) | 1.0018 | 1.0678 | 0.9455 | 1.0599 | 0.9457 |

The clamp was designed on the schematic with straight rhigh, which read 0.908, 0.947, 0.861, 0.968 and 0.851 V in the first sequence and 1.182, 1.293, 1.121, 1.194 and 1.075 V in the 1 mA DC sweep, corner by corner in the order of the table. On the extracted core the four early sequences read 16 to 25 mV higher than there, and the late sequence agrees within 0.5 mV. The meanders account for under 2 mV of that rise, because the schematic with the meanders reads 0.9098 V at tt and 0.9485 V at slow_hot in the first sequence. The rest is the extracted capacitance of the core, which the schematic does not have. The DC sweeps read 3 to 7 mV lower, from the meanders alone, because extraction adds only capacitance and the schematic with the meanders gives the same DC figures as the extracted core. The no-supply points agree with the schematic within 1 mV. The highest figure is still the 1 mA DC sweep at slow_hot, 1.287 V.

Settled cell currents in mA, cell 1 after the first sequence of each bias current, and the worst cell of any sequence against its nominal. The four cells and the sequences of one bias current agree within 0.5 uA at 0.5 mA and within 1.6 uA at 1 mA. Each figure is within 1.4 uA of the schematic's.

| Corner | 0.5 mA | worst against 5 mA | 1 mA | worst against 10 mA |
|---|---|---|---|---|
| tt | 5.0405 | +0.81% | 10.0323 | +0.32% |
| slow_hot | 5.0259 | +0.52% | 9.9352 | -0.66% |
| fast_cold | 5.0818 | +1.64% | 10.0629 | +0.63% |
| slow_cold | 5.0180 | +0.36% | 9.9435 | -0.58% |
| fast_cold_rc_high | 5.0767 | +1.54% | 10.0462 | +0.46% |

vg2 settles within 0.3 uV of its operating point after every sequence at every corner (1.198, 1.080, 1.308, 1.080 and 1.306 V). The startup_vg2 row allows 5 mV either way. On the schematic, moving vg2 by 5 mV moves every M1's VDS by 4.4 mV at tt and 4.9 mV at slow_hot, a twentieth of the 0.1 V headroom budget, and the cell current by under 0.01%, while a vg2 left held down or clamped after start-up would sit far outside it.

Bias current that does not reach the replica, in uA, from the settled replica current after the first sequence of each bias current. At 0.5 mA it stays under the 0.33 uA that the clamp may take in normal operation.

| Corner | 0.5 mA | 1 mA |
|---|---|---|
| tt | 0.2730 | 0.5978 |
| slow_hot | 0.2749 | 0.7969 |
| fast_cold | 0.3211 | 0.6841 |
| slow_cold | 0.2048 | 0.3925 |
| fast_cold_rc_high | 0.2755 | 1.8656 |

The amplifier's rows on the extracted core with the clamp drawn, from the sp and power benches (`signoff sim` at each corner named). Every row is met except M1's headroom at slow_hot, which stands on the pending list for the extracted core.

| Row | tt | slow_hot |
|---|---|---|
| S21 at 6 GHz | 8.4913 dB | 7.0569 dB |
| Least S21, 1 to 12 GHz (at 12 GHz) | 7.6478 dB | 5.9116 dB |
| Greatest S21, 1 to 12 GHz | 8.5040 dB | 7.2021 dB |
| S11, 1 to 12 GHz | -13.127 dB | -13.668 dB |
| S12, 1 to 12 GHz | -27.290 dB | -27.134 dB |
| Rollett K | 2.3998 | 2.9350 |
| Greatest \|delta\| | 0.8953 | 0.8676 |
| M1 VDS - VDSAT | 0.20624 V | 0.05390 V |
| Supply power | 24.796 mW | not run |

On the schematic with the straight rhigh, and against the same schematic without the clamp, with the same benches, the clamp lowers each cell by 2.8 uA (0.055%) at tt and 2.7 uA at slow_hot, and changes:

| Row | tt, without | tt, with | slow_hot, without | slow_hot, with |
|---|---|---|---|---|
| S21 at 12 GHz | 8.6368 dB | 8.6344 dB | 6.8181 dB | 6.8168 dB |
| Least S21, 1 to 12 GHz | 7.9907 dB | 7.9887 dB | 6.8181 dB | 6.8168 dB |
| Greatest S21, 1 to 12 GHz | 9.1380 dB | 9.1357 dB | 7.6350 dB | 7.6340 dB |
| S11, 1 to 12 GHz | -13.791 dB | -13.791 dB | -14.378 dB | -14.379 dB |
| Rollett K | 2.9500 | 2.9517 | 3.4583 | 3.4596 |
| M1 VDS - VDSAT | 0.20611 V | 0.20624 V | 0.05377 V | 0.05390 V |
| Supply power | 24.808 mW | 24.796 mW | 22.264 mW | 22.253 mW |
| Noise figure, 2 to 10 GHz | 4.5780 dB | 4.5783 dB | 5.2838 dB | 5.2838 dB |

The sp, noise and power rows move by at most 0.0024 dB, 0.0003 dB and 0.012 mW. The noise figures without the clamp are from the benches before the nodeset. With the clamp, the nodeset changes neither noise figure at the fourth decimal.

Without the clamp the startup bench reads on the schematic, at tt, 4.77 V on the M1 gates in the 0.5 mA early sequence with a 100 ns ramp, 7.08 V with a 1 us ramp, 7.64 and 8.91 V at 1 mA, and 8.40 and 9.48 V in the DC sweeps; at slow_cold 5.05 to 9.72 V. Only the late sequence passes.

## Start-up time

The clamp lengthens the start-up. When the supply and 0.5 mA rise together over 100 ns (the ramp bench that `make crossings` runs), the cells reach 95% of their current 677 ns after the start at tt on the schematic, against 316 ns without the clamp. Without it, ibias overshoots to 1.93 V at 92 ns, past the 1.5 V limit, and that overshoot charges the gate line fast. With the clamp, ibias stays at 0.82 V or below, and the gate line, with the 20 pF of its termination and the 10 pF input block behind it, charges through Rfeed's 4.7 kohm from the normal bias level. The cells then read 5.014 mA at 1.0 to 1.1 us, 0.5% short of their settled 5.040 mA, where the bench takes them. The startup bench runs each sequence 1.5 us past its last source for that reason.

## Alternatives and failures

Each figure in this section is from ngspice on the schematic at the corner named, with the power bench's circuit and the kit's corner models.

A diode (16 um nMOS, gate and drain on ibias) into vg2 costs nothing in normal operation, where vg2 is at or above ibias. With no supply its current must lift vg2 through the 4.7 kohm pull-up to the absent supply until the replica's M2 conducts, so it stacks its own VGS on the 0.86 V that vg2 needs. It clamped at 1.15 to 1.38 V at 0.5 mA and at 1.34 to 1.56 V at 1 mA (slow_cold), too close to 1.5 V.

A diode from ibias to the replica's internal drain, beside M2, clamps well (1.14 to 1.31 V at 1 mA with no supply, 4 um) and hands over to M2 with no window. In normal operation at 1 mA and the slow corners, though, ibias and vg2 both sit about 0.8 V above that drain, so the diode carried 17% of the replica current, lifted the drain by 25 mV and dropped every cell to 9.67 mA (from 9.94 mA) at slow_hot. It also needs a device inside `mirror_bias`.

A passive stack of two diode-connected 16 um nMOS from ibias to vss has too soft a knee for the range between 1.085 V, where ibias sits at 1 mA and slow_cold, and 1.5 V. It took 6.6% of the bias current at 1 mA and slow_hot in normal operation, and still let 1.43 to 1.65 V through at 1 mA with no supply.

A clamp released by vg2 alone (a 0.3 by 9 um release transistor from the clamp gate to vss, 1 Mohm pull-up) let go at a vg2 of 0.3 to 0.5 V, long before the replica's cascode could carry the current. In a DC sweep of the supply at 1 mA and slow_cold, ibias reached 3.19 V at 0.81 V of supply. A diode under the release transistor raised its threshold and held slow_cold to 1.25 V, but slow_hot reached 1.64 V, because the threshold of the two stacked transistors falls with temperature while the replica's need does not. It also left the clamp gate at 0.31 to 0.44 V in normal operation, 1.1 to 1.7 uA of leakage at 0.5 mA.

The first comparator took its reference from ibias through a diode-connected follower. The reference and the released clamp gate then sat at 0.40 to 0.62 V, and a single 4 um clamp leaked 1.2 to 10.5 uA at 0.5 mA. Feeding the follower from vdd took its current off the bias input. Its strength then sets both where the clamp lets go and where the released gate rests. A 0.15 by 10 um follower released too early (1.33 V at 0.5 mA and 1.70 V at 1 mA in the DC sweep, slow_hot). A 0.3 by 2 um one left the gate at 0.28 to 0.48 V and 1.7 uA of leakage at 0.5 mA (fast_cold_rc_high). The 0.3 by 6 um follower with the clamp split into a stacked pair holds both.

With a 37.5 fF speed-up capacitor the clamp gate followed only about half of a 10 ns bias edge. With no supply, ibias overshot to 1.42 V at 0.5 mA and 1.80 V at 1 mA at tt (1.51 and 1.87 V at slow_cold), at 11 to 12 ns, as the edge ended and before XRup could lift the gate. 0.15 pF brought this to 0.98 to 1.26 V and 0.34 pF to 0.91 to 1.15 V, the same with a 1 ns edge.

A delay that holds the clamp on for a fixed time after the supply rises was not pursued: any delay leaves a window for a supply ramp slower than itself.

### The supply falling with the bias held

A review of the changed plan asked what happens when the supply falls while the bias source stays on. The first clamp (release transistor straight to the reference, 2 Mohm pull-up, 8 um pair) let every sequence of that kind past 1.5 V. Once the supply is gone the follower's reference falls to 0 V, while vg2 lingers on its 15 pF of bypasses through the 4.7 kohm pull-up, so the release transistor holds the clamp gate down after vg2 is already too low for the replica's cascode. The table gives the highest M1 gate (the replica's, in V) with the supply falling over 100 ns from full, 1 us after both came up, on the schematic (a copy of the startup bench with the fall sequences).

| Clamp | tt, 0.5 mA | tt, 1 mA | slow_hot, 1 mA | slow_cold, 1 mA | fast_cold, 1 mA |
|---|---|---|---|---|---|
| first clamp | 1.60 | 1.96 | 2.05 | 1.90 | 1.91 |
| a transistor gated by vdd under the release transistor | 1.37 | 1.61 | 1.75 | 1.72 | 1.51 |
| follower fed from ibias instead of vdd | 1.40 | 1.65 | 1.78 | 1.74 | 1.55 |
| first clamp with a diode-connected 8 um pair beside it | 1.39 | 1.64 | 1.72 | 1.69 | 1.55 |
| vdd-gated release path, 1.1 Mohm pull-up | | | 1.63 | 1.62 | 1.39 |
| vdd-gated release path, 1.1 Mohm pull-up, 20 um pair | 1.16 | 1.33 | 1.44 | 1.45 | 1.23 |

The last row is the clamp as drawn. The diode pair also took 3.4 uA from the bias at fast_cold in normal operation. The startup bench now runs the supply falling over 100 ns and over 1 us with 0.5 mA and with 1 mA held, and judges only the gates there, since the cells have nothing left to settle to.

## Layout

The drawn core holds the clamp between the current mirror and the gate line's end, with a vdd pin on the gate edge that the core joins to the cascode bias's (`doc/notes/vdd-join.md`), and both rhigh as meanders. Its floorplan is described in the drawn core's documentation (Drawn core, Floorplan). The clamp's vss connections form one ground return, `clamp`, in the layout's ground record, and the split-ground netlist puts the vss terminal of every clamp device on it.
