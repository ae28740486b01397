# pearl-ladder

pearl-ladder is a 1 to 12 GHz distributed amplifier on IHP SG13G2, the broadband gain stage of an optical-link transceiver. Four cascode gain cells on sg13_lv nMOS load two artificial 50 ohm lines. The gate line carries the input wave past each cell in turn, and the cells' drain currents add in phase on the drain line. Both lines end in m-derived half-sections (m = 0.6) and 50 ohm rppd terminations. Each cell has a damping resistor (Rgx) in its common-gate device's gate and a local bypass after it, so the cascode cannot oscillate on the reactive lines.

```
            Cin          gate line (Lg sections, m-derived ends)
  rfin ---||---[m-half]--Lg--+--Lg--+--Lg--+--Lg--[m-half]--+-- Rterm_g --||-- vss
                             |      |      |      |         |
                            M1     M1     M1     M1         +-- Rfeed -- mirror_bias <- ibias
                            M2     M2     M2     M2    (cascode gates <- Rgx <- vg2 <- cascode_bias)
                             |      |      |      |
  vdd --Lchoke--+--[m-half]--Ld--+--Ld--+--Ld--+--Ld--[m-half]-------||--- rfout
                |                                        Cout
                +-- Rterm_d --||-- vss
```

Drain current enters through a 30 nH choke at the reverse end of the drain line, so no DC flows in either termination. The cell current is set by a cascoded replica of one cell at 1/10 width, fed with 0.5 mA from the testbench.

## Results

Every figure below comes from `signoff run signoff/pearl_ladder.toml` on the schematic (no layout is drawn yet), with the worst value over the corners named. The limits are the specification's.

| Row | Limit | Value | Worst corner | Netlist |
|---|---|---|---|---|
| S21 at 6 GHz, typical | 5.5 to 9.5 dB | 8.66 dB | tt | schematic |
| Least S21, 1 to 12 GHz | at least 5.5 dB | 6.09 dB | slow_hot | schematic |
| Greatest S21, 1 to 12 GHz | at most 9.5 dB | 9.10 dB | fast_cold | schematic |
| S11, 1 to 12 GHz | at most -7 dB | -11.5 dB | fast_cold | schematic |
| S12, 1 to 12 GHz | at most -20 dB | -36.1 dB | fast_cold | schematic |
| Rollett K, 0.1 to 40 GHz | above 1 | 11.1 | fast_cold | schematic |
| abs(delta), 0.1 to 40 GHz | below 1 | 0.92 | fast_cold | schematic |
| Noise figure, 2 to 10 GHz | at most 7 dB | 5.18 dB | slow_hot | schematic |
| S21 at 12 GHz, 30 mismatch samples | at least 5 dB | 5.95 dB | slow_hot | schematic |
| Supply power | at most 60 mW | 24.5 mW | tt | schematic |
| Output 1 dB compression at 6 GHz (stretch) | at least 0 dBm | 5.95 dBm | tt | schematic |
| S22, 1 to 12 GHz (reported) | none | -17.7 dB | fast_cold | schematic |
| Model against transistors | within 1 dB | not built | | |
| Model yield (stretch) | at least 99% | not built | | |
| Core area (reported) | none | not drawn | | |

The project's own rows, from the same run:

| Row | Limit | Value | Worst corner |
|---|---|---|---|
| Cascode-gate loop resistance at resonance | above 0 ohm | 45.0 ohm | fast_cold |
| Least real part of a cell's output admittance, 0.1 to 100 GHz, 0 to 100 pH at M2's gate | above 0 mS | not in this run | |
| Rollett K and abs(delta), 0.1 to 40 GHz, with gate wiring | above 1, below 1 | not in this run | |
| Kick ring-down, late against early ringing | at most 0.1 | not in this run | |
| Cell current, first and last cell | 4.75 to 5.25 mA | 4.95 to 5.04 mA | slow_cold, fast_cold |
| M1 VDS - VDSAT | at least 0.1 V | 0.056 V (unmet) | slow_cold |
| rppd termination noise against an ideal resistor | 0.9 to 1.1 | 1.00 | every corner |

S21 at 1, 6 and 12 GHz from the sp bench of the same run:

| Corner | 1 GHz | 6 GHz | 12 GHz |
|---|---|---|---|
| tt | 8.70 dB | 8.66 dB | 7.83 dB |
| slow_hot | 7.78 dB | 7.34 dB | 6.09 dB |
| fast_cold | 8.62 dB | 9.06 dB | 8.68 dB |
| slow_cold | 8.82 dB | 8.39 dB | 7.16 dB |

![S-parameters at tt](doc/sparams_tt.png)

Everything that is not met or not built yet is listed in `signoff/pending`, which CI prints. The tilt of 0.9 dB at tt is over its 0.4 dB budget, and M1's headroom at the slow corners is under its 0.1 V budget.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, GNU make, Python 3 with its venv module and the `signoff` command. `signoff` is the project's sign-off tool: it runs the benches at every corner, judges each figure against the specification's limits and plants the faults in `tests/faults/`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the amplifier at typical and write its S-parameter plot to `doc/sparams_tt.png`:

```
make sim
```

Run the tests and the sign-off of every configuration in `signoff/`:

```
make test signoff
```

You install nothing by hand. Every target that runs Python first creates `build/venv` from `requirements.txt`, which takes about a minute, and creates it again when `requirements.txt` changes. The recipes put `build/venv/bin` first on PATH, because signoff's post steps run `python3 -m ladder`. `.ci/run` removes `build/venv` and runs `make test signoff` from a fresh clone, then prints `signoff/pending`.

Two longer runs stay outside CI. `make tables` sweeps the gm/ID and fT tables at every corner and rewrites `doc/gmid_table.md` and `doc/gmid.png`. `make crossings` runs each block's shortest bench at the corner crossings, the cascode-gate wiring at 0.1 and 0.3 nH and a 100 ns supply ramp, and rewrites `doc/crossings.md`.

## Blocks

Each block is one SPICE subcircuit in `circuits/`, and the reason for each size is written beside the device.

| Block | Ports | Contents |
|---|---|---|
| da_cell | g d vg2 vss | M1 (66 um) and M2 (150 um), Rgx (rsil, about 56 ohm), 2 pF local bypass at M2's gate, estimated wire loads |
| cascode_bias | vdd vg2 vss | rppd pull-up, three-diode clamp, four 1.35 pF bypasses |
| mirror_bias | ibias vg2 gbias vss | cascoded replica at 1/10 width, gate bypass, 4.7 kohm rppd feed to the gate line |
| termination | t vss | 50 ohm rppd with a 20 pF cap_cmim DC block |
| da_core | g1 to g4, d1 to d4, gend, dend, ibias, vdd, vss | the four cells, both bias blocks and both terminations |
| gate_line | in t1 t2 t3 t4 end vss | 0.28 nH sections with m-derived ends |
| drain_line | out t1 t2 t3 t4 end vdd vss | 0.33 nH sections with m-derived ends and the 30 nH choke |
| inductor_q10 | p n (parameter l) | L with 0.07 ohm/nH of series resistance and a shunt resistor that sets Q to 10 at 10 GHz |
| pearl_ladder | rfin rfout ibias vdd vss | the core, both lines and the 10 pF port blocks |

The inductor model has no self-resonance, and its Q falls above 10 GHz as the shunt resistor dominates. That loss damps the amplifier at 40 GHz more than a real spiral would, so the stability benches also run a copy of the amplifier with `inductor_skin` (in `circuits/`), whose series resistance rises as the square root of frequency and gives the same Q of 10 at 10 GHz. Its sections add inductance below about 2 GHz (about 20% at 1 GHz), the reactance that goes with such a resistance, so it is used only for K, delta and the kick.

## Testbenches

The benches in `benches/` are plain ngspice decks. Figures that need more than `meas` (worst cases over a window, K, delta, noise figure, settling, compression, loop resonance) come from the Python package `ladder/`, run as each bench's post step.

| Bench | What it prints |
|---|---|
| sp | S-parameters 0.1 to 40 GHz, worst S21, S11, S12 and S22 over 1 to 12 GHz, S21 at 1, 2, 6 and 12 GHz, VDS - VDSAT of every M1, and K and delta on the worse of the two inductor models (each also on its own) |
| noise | noise figure from 2 to 10 GHz referred to a 290 K source, and the noise of an rppd termination against an ideal resistor |
| power | supply power from a 1 us transient, printed only when settled to 0.5% over the last 100 ns, and each cell's current |
| p1db | output 1 dB compression at 6 GHz from a power sweep, with the headroom of M1 and M2, M2's peak VDS at 0 dBm output and the drift of each drain's mean over the measurement window |
| cell_stab | one cell with 0.3 nH in its vg2 path (parameter `lwire`) and 0, 50 and 100 pH between its local bypass and M2's gate: the cascode-gate loop resistance at resonance and the least real part of its output admittance to 100 GHz, each at the worst wiring |
| sp_wired | K and delta of the amplifier with 0.3 nH in each vg2 path and 100 pH at each M2's gate, on the worse inductor model |
| kick | a 20 ps pulse into the amplifier with the same wiring, on both inductor models: the ringing from 9 to 11 ns against that from 2 to 4 ns after the pulse |
| ramp | each cell's current and vg2 after vdd and the bias current rise together over 100 ns, run by `make crossings` |
| gmid | the gm/ID and fT sweep of sg13_lv_nmos behind `make tables` |

The p1db bench runs each input power for 12 ns and measures over the last 3 ns (18 cycles). The drain's DC moves when the drive starts and rings in the 30 nH choke against the DC blocks near 170 MHz, so an earlier window would catch it still moving. `drain_drift_mv` is the largest change of a cell's mean drain voltage between the two halves of the window, over every cell and input power.

The wiring inductance and the skin-effect inductor stay out of the product's circuits. The benches reach them through copies in `benches/netlists/`, which `make netlists` writes from `circuits/` with `scripts/bench_netlists.py`. Run it after you change a circuit, because a test fails while a copy is stale.

The design review and its fixes are in `doc/design_review.rst`, and each design failure met so far is in `doc/notes/`.

## References

- R.-C. Liu, K.-L. Deng, H. Wang, "A 0.6-22-GHz Broadband CMOS Distributed Amplifier", sections III (cascode configuration) and IV (circuit design).
- S. C. Kim, D. An, S. K. Cho, J. S. Yoon, J. K. Rhee, "Design of a High Gain-Broadband MMIC Distributed Amplifier" (translated from Korean), section III.
