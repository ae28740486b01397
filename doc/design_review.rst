Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. They worked concrete cases by hand and reported the faults below with the failing case each showed. A second reading of the plan added cases C1 to C3. The plan was fixed as shown, and no limit was eased. Where a row still stands open, the pending key in ``signoff/pending`` is named.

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
     - cell_stab bench, rows ``cell_gate_loop`` and ``cell_zout`` at every corner. Planted fault ``gate_bypass_side.patch`` moves the bypass ahead of Rgx and fails ``s21_min``. The transient kick of the whole amplifier is not built (``kick``).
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
     - Rows ``cell_gate_loop`` and ``cell_zout``. The kick with 0.3 nH in each vg2 path is not built (``kick``).
   * - C2
     - Resistors and transistors vary apart. Fast transistors with wcs terminations give about 9.6 dB at 1 GHz, slow transistors with bcs terminations 5.5 dB before tilt, so the spread exceeds the 4 dB window.
     - serious
     - Not fixed yet. Source degeneration in M1 and its replica, which moves against the termination, is the candidate.
     - Crossings run, not built (``crossings``).
   * - C3
     - The inductor model's fixed shunt loss makes Q fall as 1/f, which adds damping at 40 GHz that a real spiral does not have and can hide an unstable port.
     - serious
     - Not fixed yet. K, delta and the kick must also run with a skin-effect inductor model, Q of 10 at 10 GHz from a series resistance rising as the square root of frequency.
     - Not built (``inductor-lowloss``).
