# Bias input clamp

The block `ibias_clamp` (`circuits/ibias_clamp.sp`) keeps the bias input, and with it every M1 gate, near its normal level while the supply is absent or still too low for the replica's cascode to carry the bias current. `da_core` instantiates it as `Xclamp ibias vg2 vdd vss ibias_clamp`. It sits outside `mirror_bias` because the layout script's plan of the mirror takes no device beyond the replica, its bypass and Rfeed, and because its comparator is fed from vdd, which the mirror has no port for.

## Design

A stacked pair of nMOS (XMc1, XMc2) sinks the bias current to vss when its gate is high. With no supply, a 2 Mohm rhigh (XRup) holds that gate at ibias, so the pair clamps ibias at 0.80 to 1.07 V. A 0.34 pF MIM (XCup) carries a bias edge to the gate faster than XRup can.

Once the supply is up, a comparator releases the clamp. XMf, a weak follower fed from vdd, sets a reference about 0.6 V below ibias across XRref. XMrel pulls the clamp gate down to that reference once vg2 comes within a few hundred mV of ibias. That is the point where the replica's M2 can carry the bias current, at every corner and at 0.5 and 1 mA, because both sides of the comparison are gate-source voltages of the same device type at the bias. At the operating point the clamp gate rests at 0.21 to 0.27 V, where the stacked pair leaks at most 0.11 uA, and at 0.29 to 0.39 V with 1 mA, where it leaks at most 1.5 uA (DC operating point of the power bench's circuit at each corner).

| Device | Nodes | Model | Size | Role |
|---|---|---|---|---|
| XMf | vdd ibias ref vss | sg13_lv_nmos | w=0.3u l=6u ng=1 | comparator reference, ibias less about 0.6 V, fed from vdd |
| XRref | ref vss vss | rhigh | w=0.5u l=60u (about 180 kohm) | sets XMf's current, 1 to 2 uA from vdd |
| XMrel | gate vg2 ref vss | sg13_lv_nmos | w=1u l=0.13u ng=1 | releases the clamp once vg2 nears ibias |
| XRup | ibias gate vss | rhigh | w=0.5u l=680u (about 2 Mohm) | holds the clamp on with no supply |
| XCup | ibias gate | cap_cmim | w=15u l=15u (about 0.34 pF) | carries bias edges to the clamp gate |
| XMc1 | ibias gate mid vss | sg13_lv_nmos | w=8u l=0.13u ng=4 | clamp, upper half |
| XMc2 | mid gate vss vss | sg13_lv_nmos | w=8u l=0.13u ng=4 | clamp, lower half |

The clamp has no window, because it hands over continuously. If vg2 is too low for the replica, ibias rises, the reference rises with it, XMrel lets go and the clamp takes the difference. The supply swept in DC from 0 V to full, the limit of any slow ramp, keeps every M1 gate at 1.29 V or less, which shows this for every ramp time.

In normal operation the block takes only XRup's current and the clamp's leakage from the bias, 0.21 to 0.33 uA at 0.5 mA (at most 0.07% of it). The comparator's 1 to 2 uA comes from vdd.

## Figures

Every figure is from `signoff sim` of the startup bench (`benches/startup.sp`, `ladder/post_startup.py`) on the schematic, one run at each locked corner, unless the row says otherwise. In the early sequences the bias current rises in 10 ns at 0 ns and the supply ramps from 100 ns. In the late sequence the supply ramps over 100 ns from 0 ns and 0.5 mA follows at 300 ns. Each transient runs until the gate line has settled for 1.5 us after the last source.

Highest voltage on any M1 gate (the four cells' and the replica's), in volts. The rows allow 1.5 V, under the NMOS VGS of 1.65 V that the SG13G2 Process Specification allows (section 2.1).

| Sequence | tt | slow_hot | fast_cold | slow_cold | fast_cold_rc_high |
|---|---|---|---|---|---|
| 0.5 mA, then a 100 ns supply ramp | 0.908 | 0.947 | 0.861 | 0.968 | 0.851 |
| 0.5 mA, then a 1 us supply ramp | 0.912 | 0.954 | 0.863 | 0.974 | 0.858 |
| supply, then 0.5 mA | 0.789 | 0.849 | 0.726 | 0.872 | 0.732 |
| 1 mA, then a 100 ns supply ramp | 1.087 | 1.146 | 1.034 | 1.145 | 1.023 |
| 1 mA, then a 1 us supply ramp | 1.088 | 1.148 | 1.034 | 1.147 | 1.025 |
| 0.5 mA, supply swept in DC | 0.979 | 1.064 | 0.924 | 0.999 | 0.889 |
| 1 mA, supply swept in DC | 1.182 | 1.293 | 1.121 | 1.194 | 1.075 |
| 0.5 mA, no supply (DC) | 0.846 | 0.892 | 0.795 | 0.905 | 0.796 |
| 1 mA, no supply (DC) | 1.002 | 1.068 | 0.945 | 1.060 | 0.946 |

Settled cell currents in mA, cell 1 after the first sequence of each bias current, and the worst cell of any sequence against its nominal. The four cells and the sequences of one bias current agree within 0.5 uA at 0.5 mA and within 1.5 uA at 1 mA.

| Corner | 0.5 mA | worst against 5 mA | 1 mA | worst against 10 mA |
|---|---|---|---|---|
| tt | 5.0405 | +0.81% | 10.0325 | +0.33% |
| slow_hot | 5.0258 | +0.52% | 9.9356 | -0.66% |
| fast_cold | 5.0817 | +1.63% | 10.0631 | +0.63% |
| slow_cold | 5.0180 | +0.36% | 9.9437 | -0.58% |
| fast_cold_rc_high | 5.0768 | +1.54% | 10.0476 | +0.48% |

vg2 settles within 0.2 uV of its operating point after every sequence at every corner (1.198, 1.080, 1.308, 1.080 and 1.306 V). The startup_vg2 row allows 5 mV either way. Moving vg2 by 5 mV moves every M1's VDS by 4.4 mV at tt and 4.9 mV at slow_hot, a twentieth of the 0.1 V headroom budget, and the cell current by under 0.01%, while a vg2 left held down or clamped after start-up would sit far outside it.

Bias current that does not reach the replica, in uA, from the startup bench's settled replica current:

| Corner | 0.5 mA | 1 mA |
|---|---|---|
| tt | 0.277 | 0.575 |
| slow_hot | 0.279 | 0.753 |
| fast_cold | 0.326 | 0.658 |
| slow_cold | 0.209 | 0.379 |
| fast_cold_rc_high | 0.271 | 1.720 |

Against the same schematic without the clamp, with the same benches, the clamp lowers each cell by 2.8 uA (0.055%) at tt and 2.7 uA at slow_hot, and changes:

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

Without the clamp the startup bench reads, at tt, 4.77 V on the M1 gates in the 0.5 mA early sequence with a 100 ns ramp, 7.08 V with a 1 us ramp, 7.64 and 8.91 V at 1 mA, and 8.40 and 9.48 V in the DC sweeps; at slow_cold 5.05 to 9.72 V. Only the late sequence passes.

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

## Layout

The drawn core does not hold the clamp yet. `layout/da_core.py` still draws the core without it, and `signoff extract` then refuses the layout (13 of the schematic's 17 nMOS, no rhigh, ibias and vdd short of the clamp's pins), so `make extracted`, and with it `make sim` and `make signoff`, stop until the clamp is drawn. Every figure here is from the schematic. The drawn clamp needs about 740 um of 0.5 um rhigh, best folded, and a 15 by 15 um MIM.
