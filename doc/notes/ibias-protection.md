# Bias input clamp

The block `ibias_clamp` (`circuits/ibias_clamp.sp`) keeps the bias input, and with it every M1 gate, near its normal level while the supply is absent or still too low for the replica's cascode to carry the bias current. `da_core` instantiates it as `Xclamp ibias vg2 vddc vss ibias_clamp`, its supply vddc fed from vdd through the 1.1 kohm rppd XRvc (`doc/notes/vdd-join.md`). It sits outside `mirror_bias` because the layout script's plan of the mirror takes no device beyond the replica, its bypass and Rfeed, and because its comparator is fed from vdd, which the mirror has no port for.

## Design

A stacked pair of nMOS (XMc1, XMc2, 40 um each) sinks the bias current to vss when its gate is high. With no supply, a 1.12 Mohm rhigh (XRup) holds that gate at ibias, so the pair clamps ibias at 0.57 to 0.68 V with 0.5 mA and at 0.64 to 0.75 V with 1 mA. A 0.34 pF MIM (XCup) carries a bias edge to the gate faster than XRup can.

Once the supply is up, a comparator releases the clamp. XMf, a weak follower fed from vdd, sets a reference about 0.6 V below ibias across XRref. XMrel pulls the clamp gate down to that reference, through XMs, once vg2 comes within a few hundred mV of ibias. XMs is gated by vdd, so the release path opens as the supply falls. That is the point where the replica's M2 can carry the bias current, at every corner and at 0.5 and 1 mA, because both sides of the comparison are gate-source voltages of the same device type at the bias.

| Device | Nodes | Model | Size | Role |
|---|---|---|---|---|
| XMf | vdd ibias ref vss | sg13_lv_nmos | w=0.3u l=6u ng=1 | comparator reference, ibias less about 0.6 V, fed from vdd |
| XRref | ref vss vss | rhigh | w=0.5u l=15u b=3 (201 kohm) | sets XMf's current, 1 to 2 uA from vdd |
| XMrel | gate vg2 rel vss | sg13_lv_nmos | w=1u l=0.13u ng=1 | releases the clamp once vg2 nears ibias |
| XMs | rel vdd ref vss | sg13_lv_nmos | w=1u l=0.13u ng=1 | opens the release path when the supply falls |
| XRup | ibias gate vss | rhigh | w=0.5u l=34u b=9 (1.12 Mohm) | holds the clamp on with no supply |
| XCup | ibias gate | cap_cmim | w=15u l=15u (about 0.34 pF) | carries bias edges to the clamp gate |
| XMc1 | ibias gate mid vss | sg13_lv_nmos | w=40u l=0.13u ng=10 | clamp, upper half |
| XMc2 | mid gate vss vss | sg13_lv_nmos | w=40u l=0.13u ng=10 | clamp, lower half |

The clamp has no window, because it hands over continuously. If vg2 is too low for the replica, ibias rises, the reference rises with it, XMrel lets go and the clamp takes the difference. The supply swept in DC from 0 V to full, the limit of any slow ramp, keeps every M1 gate at 1.17 V or less, which shows this for every ramp time.

In normal operation the block takes XRup's current and the pair's leakage from the bias, and the comparator's 1 to 2 uA comes from vdd. The released clamp gate rests at 0.24 to 0.29 V with 0.5 mA, where the pair leaks 0.04 to 1.18 uA, and at 0.32 to 0.42 V with 1 mA, where it leaks 2.7 to 15.7 uA. These figures are operating points at 0.5 and 1 mA of a copy of the startup bench's deck on the extracted core, one at each corner. The highest leakage is at fast_cold_rc_high, whose high rhigh lifts the reference. The rest of the bias that the replica does not get, 0.31 to 0.55 uA at 0.5 mA, is mostly XRup's current, and the whole of it is in the figures below.

Both rhigh are drawn as the kit's meander, because the strip is only about 62 um tall. XRref is four segments of 15 um (b=3) and XRup ten segments of 34 um (b=9). The schematic gives them exactly in that form, with l per segment and b bends, because the kit's model adds about 0.68 um of length for each bend (twice the effective width over kappa, plus the poly space), so the simulation sees the drawn resistance. With 1 V across each in ngspice at the kit's typical resistor corner and 27 C, XRref reads 201.2 kohm against 194.6 kohm for a straight 60 um body (+3.4%), and XRup 1.121 Mohm against 1.101 Mohm for a straight 340 um body (+1.8%). Magic extracts both with the same l and b.

## Figures

Every figure in this section is from the startup bench (`benches/startup.sp`, `ladder/post_startup.py`) of one `signoff run signoff/pearl_ladder.toml` by `.ci/run` on a clean clone, on the extracted core with the 40 um pair and the clamp's supply feed drawn, at each locked corner, unless the text names another run. The no-supply rows are from `signoff sim signoff/pearl_ladder.toml startup --corner C` on the core before the feed was drawn, which carries no current without a supply. In the early sequences the bias current rises in 10 ns at 0 ns and the supply ramps from 100 ns. In the late sequence the supply ramps over 100 ns from 0 ns and 0.5 mA follows at 300 ns. In the fall sequences both came up 1 us before the supply falls. Each transient runs until the gate line has settled for 1.5 us after the last source. The figures are given as the bench prints them.

Highest voltage on any M1 gate (the four cells' and the replica's), in volts. The rows allow 1.5 V, under the NMOS VGS of 1.65 V that the SG13G2 Process Specification allows (section 2.1). The no-supply figures are the first point of each DC sweep.

| Sequence | tt | slow_hot | fast_cold | slow_cold | fast_cold_rc_high |
|---|---|---|---|---|---|
| 0.5 mA, then a 100 ns supply ramp | 0.7889 | 0.8488 | 0.7261 | 0.8721 | 0.7311 |
| 0.5 mA, then a 1 us supply ramp | 0.8168 | 0.8662 | 0.7668 | 0.8759 | 0.7527 |
| supply, then 0.5 mA | 0.7889 | 0.8488 | 0.7261 | 0.8721 | 0.7311 |
| 1 mA, then a 100 ns supply ramp | 0.9610 | 1.0800 | 0.8792 | 1.0832 | 0.8866 |
| 1 mA, then a 1 us supply ramp | 0.9973 | 1.0819 | 0.9414 | 1.0832 | 0.9097 |
| supply falling over 100 ns, 0.5 mA held | 1.1034 | 1.1723 | 1.0157 | 1.2282 | 1.0005 |
| supply falling over 1 us, 0.5 mA held | 0.9740 | 1.0410 | 0.8974 | 1.0744 | 0.9066 |
| supply falling over 100 ns, 1 mA held | 1.2386 | 1.3308 | 1.1441 | 1.3556 | 1.1243 |
| supply falling over 1 us, 1 mA held | 1.1007 | 1.1909 | 1.0285 | 1.1700 | 1.0034 |
| supply falling over 10 ns, 1 mA held | 1.2634 | 1.3663 | 1.1611 | 1.3923 | 1.1328 |
| supply falling over 1 ns, 1 mA held | 1.2652 | 1.3693 | 1.1620 | 1.3955 | 1.1333 |
| 0.5 mA, supply swept in DC | 0.8916 | 0.9572 | 0.8371 | 0.9373 | 0.8210 |
| 1 mA, supply swept in DC | 1.0782 | 1.1686 | 1.0134 | 1.1256 | 0.9819 |
| 0.5 mA, no supply (DC) | 0.6127 | 0.6405 | 0.5704 | 0.6761 | 0.5704 |
| 1 mA, no supply (DC) | 0.6879 | 0.7209 | 0.6437 | 0.7490 | 0.6438 |

The highest figure is the supply falling over 1 ns with 1 mA held at slow_cold, 1.396 V, 104 mV under the row. In the sequences where the supply rises, the highest gate is the settled bias level or a shallow rise during the ramp, and none overshoots. The highest gate is always the replica's (ibias), because the cells' gates follow it through Rfeed and the gate line.

Settled cell currents in mA, cell 1 after the first sequence of each bias current, and the worst cell of any sequence against its nominal. The four cells and the sequences of one bias current agree within 0.7 uA at 0.5 mA and within 2 uA at 1 mA.

| Corner | 0.5 mA | worst against 5 mA | 1 mA | worst against 10 mA |
|---|---|---|---|---|
| tt | 5.0355 | +0.71% | 9.9940 | -0.07% |
| slow_hot | 5.0204 | +0.42% | 9.8707 | -1.31% |
| fast_cold | 5.0755 | +1.51% | 10.0211 | +0.21% |
| slow_cold | 5.0156 | +0.32% | 9.9169 | -0.84% |
| fast_cold_rc_high | 5.0646 | +1.30% | 9.9038 | -0.96% |

vg2 settles within 0.3 uV of its operating point after every sequence at every corner (1.198, 1.0795, 1.308, 1.080 and 1.306 V). The startup_vg2 row allows 5 mV either way. On the schematic, moving vg2 by 5 mV moves every M1's VDS by 4.4 mV at tt and 4.9 mV at slow_hot, a twentieth of the 0.1 V headroom budget, and the cell current by under 0.01%, while a vg2 left held down or clamped after start-up would sit far outside it.

Bias current that does not reach the replica, in uA, from the settled replica current after the first sequence of each bias current. It is XRup's current, the pair's leakage and the gates' leakage together.

| Corner | 0.5 mA | 1 mA |
|---|---|---|
| tt | 0.7793 | 4.4368 |
| slow_hot | 0.7996 | 7.5346 |
| fast_cold | 0.9588 | 4.8673 |
| slow_cold | 0.4286 | 3.1306 |
| fast_cold_rc_high | 1.4858 | 16.0824 |

At 0.5 mA this is at most 0.30% of the bias, and it lowers every cell by the same share.

The amplifier's rows on the extracted core with the 40 um pair drawn, before the damped vg2 bypasses and the clamp's supply feed, from `signoff sim signoff/pearl_ladder.toml sp --corner tt,slow_hot` and `signoff sim signoff/pearl_ladder.toml power --corner tt,fast_cold`. Every row is met except M1's headroom at slow_hot, which stands on the pending list for the extracted core.

| Row | tt | slow_hot | fast_cold |
|---|---|---|---|
| S21 at 6 GHz | 8.4824 dB | 7.0474 dB | not run |
| Least S21, 1 to 12 GHz (at 12 GHz) | 7.6417 dB | 5.9042 dB | not run |
| Greatest S21, 1 to 12 GHz | 8.4950 dB | 7.1982 dB | not run |
| S11, 1 to 12 GHz | -13.122 dB | -13.662 dB | not run |
| S12, 1 to 12 GHz | -27.385 dB | -27.226 dB | not run |
| Rollett K | 2.4149 | 2.9559 | not run |
| Greatest \|delta\| | 0.8953 | 0.8676 | not run |
| M1 VDS - VDSAT | 0.20646 V | 0.05415 V | not run |
| Supply power | 24.771 mW | not run | 27.463 mW |
| Cell 1 current | 5.0355 mA | not run | 5.0755 mA |

The drawn core's own configuration (`signoff run signoff/da_core.toml`) passes DRC, LVS, the LEF and its power row with the 40 um pair, at 24.7715 mW.

Without the clamp the startup bench read on the schematic, at tt, 4.77 V on the M1 gates in the 0.5 mA early sequence with a 100 ns ramp, 7.08 V with a 1 us ramp, 7.64 and 8.91 V at 1 mA, and 8.40 and 9.48 V in the DC sweeps; at slow_cold 5.05 to 9.72 V. Only the late sequence passed.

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

The last row is the clamp as first drawn. The diode pair also took 3.4 uA from the bias at fast_cold in normal operation. The startup bench runs the supply falling over 100 ns and over 1 us with 0.5 mA and with 1 mA held, and judges only the gates there, since the cells have nothing left to settle to.

### A fast supply collapse with 1 mA held

The supply falling in 10 ns and in 1 ns with 1 mA held brought the clamp as first drawn, with its 20 um pair, within 5 mV of the row. On the extracted core the highest M1 gate read 1.4921 and 1.4955 V at slow_cold and 1.4755 and 1.4785 V at slow_hot. The startup bench now runs both sequences, and the rows `startup_gate_fall_1ma_10ns` and `startup_gate_fall_1ma_1ns` judge them at every corner.

The peak does not come from a slow pull-up. Once vdd is gone, XMs opens the release path and the clamp gate is left on XCup, which holds the 0.66 V between ibias and the released gate (1 mA, slow_cold). The gate then follows ibias almost one for one, and in the 1 ns case both rose by 0.412 V between the fall and the peak 65 ns later (in the copy of the bench described below). ibias therefore peaks where the gate reaches the voltage at which the pair sinks the bias, 0.83 V there, plus the difference that XCup still holds. A larger XCup keeps that difference longer, because XRup relaxes it with XCup and the gate's capacitance, and it raised the peak. A wider pair sinks the bias at a lower gate voltage. With 40 um the gate peaked at 0.74 V and ibias 89 mV lower, at 1.406 V.

Each attempt was run on a copy of the startup bench's deck with only the three 1 mA fall sequences, on the extracted core's netlist with the clamp's devices resized in it, except the last row, which is the startup bench on the core drawn and extracted with the 40 um pair. The copy reproduced the bench's figures for the first clamp within 0.1 mV. Highest M1 gate in V:

| Clamp | slow_cold, 10 ns | slow_cold, 1 ns | slow_cold, 100 ns | slow_hot, 10 ns | slow_hot, 1 ns | slow_hot, 100 ns |
|---|---|---|---|---|---|---|
| 20 um pair, 0.34 pF XCup, as first drawn | 1.4922 | 1.4955 | 1.4556 | 1.4755 | 1.4785 | 1.4403 |
| 20 um pair, XCup doubled to 0.68 pF (21.2 um square) | 1.4956 | 1.4973 | 1.4762 | not run | not run | not run |
| 30 um pair | 1.4244 | 1.4278 | 1.3877 | not run | not run | not run |
| 40 um pair in 20 fingers of 2 um | 1.4030 | 1.4063 | 1.3661 | 1.3770 | 1.3801 | 1.3415 |
| 40 um pair, XCup doubled | 1.4036 | 1.4054 | 1.3839 | not run | not run | not run |
| 40 um pair in 10 fingers of 4 um, drawn and extracted | 1.3911 | 1.3944 | 1.3545 | 1.3650 | 1.3681 | 1.3298 |

The pair is now 40 um, drawn as 10 fingers of 4 um so that the block keeps its width and every other part of the core stays where it was. It leaves 106 mV to the row at slow_cold. The startup bench on the extracted core, before and after, at every corner:

| Figure | tt | slow_hot | fast_cold | slow_cold | fast_cold_rc_high |
|---|---|---|---|---|---|
| Supply falling over 10 ns, 1 mA held, 20 um pair | 1.3612 V | 1.4755 V | 1.2526 V | 1.4921 V | 1.2329 V |
| the same, 40 um pair | 1.2619 V | 1.3650 V | 1.1595 V | 1.3911 V | 1.1314 V |
| Supply falling over 1 ns, 1 mA held, 20 um pair | 1.3630 V | 1.4785 V | 1.2534 V | 1.4955 V | 1.2333 V |
| the same, 40 um pair | 1.2637 V | 1.3681 V | 1.1602 V | 1.3944 V | 1.1317 V |
| Bias the replica does not get at 0.5 mA, 20 um pair | 0.5899 uA | 0.5979 uA | 0.7062 uA | 0.4036 uA | 0.7595 uA |
| the same, 40 um pair | 0.7794 uA | 0.7996 uA | 0.9589 uA | 0.4286 uA | 1.4859 uA |
| Bias the replica does not get at 1 mA, 20 um pair | 2.0051 uA | 3.1923 uA | 2.2598 uA | 1.3656 uA | 6.6651 uA |
| the same, 40 um pair | 4.4373 uA | 7.5324 uA | 4.8679 uA | 3.1267 uA | 16.0849 uA |
| Cell 1 at 0.5 mA, 20 um pair | 5.0374 mA | 5.0225 mA | 5.0780 mA | 5.0159 mA | 5.0718 mA |
| the same, 40 um pair | 5.0355 mA | 5.0204 mA | 5.0755 mA | 5.0156 mA | 5.0646 mA |

The wider pair leaks 2.6 to 2.9 times as much as the 20 um pair at the released gate's rest with 0.5 mA, more than its width alone would give. The same 40 um in fingers of 2 um leaked 2.0 times as much at fast_cold in the copy, so the wider fingers account for the rest. At 0.5 mA the pair still takes at most 1.18 uA, and the cells lose at most 7.2 uA (0.14%). S21 at 12 GHz fell by 1.8 mdB at tt (7.6435 to 7.6417 dB) and 1.1 mdB at slow_hot (5.9053 to 5.9042 dB), and the supply power at tt by 0.010 mW (24.781 to 24.771 mW), in `signoff sim` of the sp and power benches on both extracted cores.

## Layout

The drawn core holds the clamp between the current mirror and the gate line's end, with a vdd pin on the gate edge that the core joins to the cascode bias's (`doc/notes/vdd-join.md`), and both rhigh as meanders. Its floorplan is described in the drawn core's documentation (Drawn core, Floorplan). The clamp's vss connections form one ground return, `clamp`, in the layout's ground record, and the split-ground netlist puts the vss terminal of every clamp device on it.
