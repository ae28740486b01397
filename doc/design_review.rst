Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. They worked concrete cases by hand and reported the faults below with the failing case each showed. A second reading of the plan added cases C1 to C3, and the stability benches added C4 to C6. The plan was fixed as shown, and no limit was eased. Where a row still stands open, the pending key in ``signoff/pending`` is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The 4 dB gain window has no room for tilt, corner spread and termination tolerance. With 28 to 32 mS a cell, S21 at 1 GHz is 9.2 to 10.3 dB at slow_cold, and slow_hot falls near 5.2 dB at 12 GHz.
     - serious
     - A gain budget for each corner at 1 and 12 GHz, 20 pF termination blocks, and tilt compensated in the lines. The gm/ID tables (``make tables``) show the least gm spread at the highest gm/ID, so the cell stays at 5 mA. gm is near 30 mS because the port and termination blocks cost about 1 dB at 1 GHz. The tilt at typical is still 0.9 dB against 0.4 dB.
     - sp bench prints S21 at 1, 2, 6 and 12 GHz at every corner. Rows ``s21_min``, ``s21_max`` and ``s21_12g_mismatch`` are met on the schematic. The tilt stands as ``tilt-budget``.
   * - R2
     - A 10 ohm Rgx does not damp the cascode-gate loop. With 30 mS, 60 fF, 100 fF and 0.2 nH of gate wiring the loop shows -37 ohm near 58 GHz. K stops at 40 GHz and cannot see an unstable pole.
     - serious
     - Rgx sized on the cell_stab bench with 0.3 nH in the vg2 path, and a 2 pF bypass placed at M2's gate inside the cell, after Rgx. Without that capacitor 10 ohm left the cell's output resistance near -18 ohm at 28 GHz. With it the loop keeps +45 ohm or more with Rgx at 56 ohm, and +10 ohm with 10 ohm.
     - cell_stab bench, rows ``cell_gate_loop`` and ``cell_yout`` at every corner. Planted fault ``gate_bypass_side.patch`` moves the bypass ahead of Rgx and fails ``s21_min``. The kick bench (C6) runs the whole amplifier with the same wiring.
   * - R3
     - The cascode-gate bias cannot keep M1 saturated at slow_cold. VGS2 is near 0.8 V, so vg2 must reach 1.03 to 1.10 V from a 1.08 V supply.
     - serious
     - M2 at 150 um, vg2 pulled to vdd at the slow corners by a three-diode stack that stays off there. VDS1 - VDSAT1 is 0.06 V at both slow corners, short of the 0.1 V budget.
     - sp bench prints VDS1 - VDSAT1 of every M1. Row ``m1_headroom``, pending at the slow corners.
   * - R4
     - At 0 dBm output node x swings about 0.11 V, so M1 enters triode on every crest, and the last cell's drain carries 0.40 V peak.
     - minor
     - VDS1 near 0.4 V at typical, M2's trough budgeted on 0.40 V.
     - p1db bench prints the least VDS - VDSAT of M1 and M2 in every cell and M2's peak VDS at 0 dBm output.
   * - R5
     - The power row can read an unsettled or dead amplifier. The gate bias settles through 5 kohm into 20 pF, about 100 ns.
     - serious
     - A 1 us transient from the operating point, averaged over the last 100 ns and printed only if settled to 0.5%, with each cell's current.
     - power bench, rows ``power``, ``cell_current`` and ``cell_current_last``. Planted fault ``mirror_ratio.patch``. The vdd and ibias ramp is part of the crossings run (``crossings``).
   * - R6
     - The yield model draws the replica's mismatch per cell, which halves the predicted tail, and the model cannot read the 30 transistor samples.
     - serious for model_yield
     - One replica term per sample shared by all cells, per-cell terms and the length spread, and a make target that compares the model with the 30 samples.
     - Not built. Pending as ``model``, ``pearl_ladder:spec:model_yield`` and ``model-spread``.
   * - R7
     - The gate-line inductance range did not follow the capacitance range. Z0^2 C at 60 fF is 0.15 nH.
     - minor
     - Stated as 0.15 to 0.30 nH. The gate line uses 0.28 nH on 114 fF.
     - None needed.
   * - C1
     - The output-impedance figure of cell_stab can pass a cell whose cascode-gate loop oscillates, and the whole-amplifier kick has no gate-path inductance.
     - serious
     - cell_stab now also judges the loop at the vg2 pin, cell side plus wiring and bypass, by its series resistance where the reactance crosses zero. Before the local bypass was added, the 10 ohm case kept +7 ohm in the loop but took the output resistance negative, so both figures are rows.
     - Rows ``cell_gate_loop`` and ``cell_yout``, and the kick bench with 0.3 nH in each vg2 path (row ``kick``).
   * - C2
     - Resistors and transistors vary apart. Fast transistors with wcs terminations give about 9.6 dB at 1 GHz, slow transistors with bcs terminations 5.5 dB before tilt, so the spread exceeds the 4 dB window.
     - serious
     - Not fixed yet. Source degeneration in M1 and its replica, which moves against the termination, is the candidate.
     - Crossings run, not built (``crossings``).
   * - C3
     - The inductor model's fixed shunt loss makes Q fall as 1/f, which adds damping at 40 GHz that a real spiral does not have and can hide an unstable port.
     - serious
     - ``inductor_skin`` gives Q of 10 at 10 GHz from a series resistance that rises as the square root of frequency (five R-L sections, within 1.2% from 0.1 to 100 GHz), so its Q is 20 at 40 GHz where the product's model has 2.5. The sp, sp_wired and kick benches run a copy of the amplifier with it beside the product and judge the worse. On the degenerated cell at fast_cold, K falls from 8.13 with ``inductor_q10`` to 5.80 with ``inductor_skin`` (sp bench, schematic). With the gate wiring of C5 only the skin-effect copy oscillates.
     - Rows ``k_min`` and ``delta_max`` (sp), ``k_min_wired`` and ``delta_max_wired`` (sp_wired) and ``kick``. ``tests/test_inductor_skin.py`` checks Q and the square-root law from an ngspice AC run of the model.
   * - C4
     - The ``cell_zout`` row read the least real part of the cell's output impedance, which for a capacitive output falls as the inverse square of frequency toward the top of the sweep. It read 0.93 ohm at 100 GHz at slow_cold whatever the damping, so its margin could not be read.
     - minor
     - The row is now ``cell_yout``, the least real part of the output admittance. It has the same sign and does not fade with frequency. Without gate wiring it reads the cascode's output conductance, 0.09 to 0.16 mS at 0.1 GHz, and a dip below that shows where it lies. The least output resistance is still printed beside it.
     - cell_stab bench, row ``cell_yout`` at every corner. The post step is tested on a conductance dip of known depth and place.
   * - C5
     - The local bypass sits between Rgx and M2's gate, so the wiring from it to M2's gate bus is undamped. On the first-cut cell at fast_cold, 50 pH there took the output resistance to -3.8 ohm at 61 GHz, and 100 pH in every cell took K to 0.24 at 40 GHz and made the amplifier oscillate at 42 GHz.
     - serious
     - An rsil at M2's gate after the bypass (``XRgd``). The 4 ohm now in da_cell holds 50 pH but not 100 pH. About 17 ohm is the least that holds ``cell_yout``, the wired K and delta and the kick at all five corners with the skin-effect inductor, and 20 ohm keeps the wired K at 1.30 for 0.29 dB of S21 at 12 GHz at slow_hot. The sweep is in ``doc/notes/m2-gate-loop.md``.
     - cell_stab sweeps 0, 50 and 100 pH at M2's gate (``cell_yout``), sp_wired and kick use 100 pH. Pending until ``XRgd`` is resized.
   * - C6
     - K from an AC run assumes the circuit has no unstable pole. With 100 pH at each M2's gate, the first-cut amplifier with the product's inductors still rang with 112 mV at 42 GHz from 8 to 10 ns after a 20 ps input pulse at fast_cold, while the sp bench read K of 11.1.
     - serious
     - The kick bench drives both inductor models with 0.3 nH in each vg2 path and 100 pH at each M2's gate from a 0.2 V, 20 ps pulse through 50 ohm. It compares the ringing from 9 to 11 ns with that from 2 to 4 ns after the pulse, with drift slower than 2 GHz taken out, and the row holds the ratio at 0.1 or less. A lossless 50 GHz tank in the same deck must keep 90% of its ringing, or the run fails, so that the integration cannot damp what it judges.
     - kick bench at every corner, row ``kick``. The post step is tested on damped sinusoids of known decay, an undamped one that fails the row, a damped tank and a garbled file.
