Design review
=============

The plan was reviewed before design work started, and a second reading of the plan and the specification added two cases (R1 and R2). Each finding is listed with its failing case, its severity, the fix, the test or run that covers it and its status in the present first cut. Results name the run that made them. "CI sign-off run" means `signoff run signoff/hamstim.toml` as `bash .ci/run` ran it on a clean clone of commit 2a54d9d on 2026-12-25 (sign-off wall time 2654 s); the run of commit d958278 on the same day, with the same circuits and benches, gave the same figures. Block bench figures name their command (`tools/runblock.sh BLOCK CORNER [SEED]`, which `make block` calls).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 22 20 17

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - F1
     - Sampled rows without a corner list run at the typical corner only, so leakage and compliance are never sampled where they are worst.
     - major
     - Every sampled row in the locked limits names tt, slow_cold and fast_hot.
     - Sign-off run: points at all three corners for each sampled row.
     - Fixed in the limits. The CI sign-off run has points at the three corners for zero_current_trimmed, charge_balance, dnl and full_scale_mismatch.
   * - F2
     - Output mirrors at 6.5 /V with a 3 nm length draw per instance give 0.6 to 0.8 % sigma; the worst of 20 samples misses the 2 % net charge.
     - major
     - NMOS input 280 um2 or more, PMOS 165 um2 or more, at least four instances a side, L at least 1.5 um, output in 32 or more instances; 1:1 mirror sized like the PMOS input.
     - Mirror bench at 250 uA with 300 samples (make target, recorded); charge_balance row.
     - Sizes in place (pushpull: 4 x 36/2 um NMOS and 4 x 48/1.5 um PMOS input devices, 32 output instances; polarity: 12 x 40 um2 a side). In the CI sign-off run the measured charge_balance samples give at most 1.39 %, but 21 of 60 runs stopped in ngspice, so the row is open. The 300-sample mirror bench is open and listed in signoff/pending.
   * - F3
     - At slow_cold the cathodic phase ends at ELEC 0.58 V, below the full-scale test point, and a 1 % compliance loss there is a 1 % charge imbalance.
     - major
     - Output stacks hold 0.55 V with at most 0.2 % loss.
     - Pulse bench prints each phase's charge; compliance bench prints the loss at RET - 0.95 V.
     - Compliance bench at 3.0 V in the CI sign-off run: loss 0.13 % (tt), 0.11 % (slow_cold) and 0.18 % (fast_hot) at RET - 0.95 V.
   * - F4
     - The zero-current budget had no supply term; uncascoded trim paths and bias feed move the offset by 60 to 75 nA over 3.0 to 3.6 V.
     - major
     - Trim paths and bias feed cascoded, X follows VDDA, trim unit copied from the bias branch; supply share 10 nA.
     - zero_current_trimmed at 3.0 and 3.6 V; a zero-amplitude VDDA sweep at typical (make target, recorded).
     - Cascodes in place. In the CI sign-off run the trimmed current is at most 68.7 nA over both supplies and temperatures (5 of 240 runs did not converge, so the row is open). The recorded VDDA sweep is open and listed.
   * - F5
     - Offset-binary trim puts zero on the 31 to 32 transition, where all six bits change; 80 nA steps need 300 um2 units, and reversal misleads the interpolation.
     - major
     - Sign-and-magnitude trim; step at most 80 nA within 8 codes of zero and monotonic; the picker checks the neighbours of its choice.
     - Trim-step sweep over all codes with 20 samples at each corner (own row); picker tests with offsets of both signs.
     - Trim built as sign and magnitude; its block bench gave at most 73.5 nA a step within 8 codes over seeds 1 to 13 at tt, monotonic in all 13 (`tools/runblock.sh trim tt SEED`). Picker tests pass (tests/test_trim.py). The sampled trim-step row is open and listed.
   * - F6
     - SHORT rose as ANOD fell, so the anodic turn-off tail was lost from the integration while the cathodic tail was counted: 0.63 % of the phase charge.
     - major
     - 5 us dead time before SHORT; charge integrated from 0 to the SHORT edge; effective phase widths differ by at most 50 ns.
     - Pulse bench prints both charges and effective widths.
     - Pulse bench at tt in the CI sign-off run: effective widths 50.065 and 50.098 us (33 ns apart), net charge 0.45 %.
   * - F7
     - An IREF bench source without parallel resistance loses 1.5 to 21 % of full scale through the source alone.
     - major
     - IREF is 250/63 uA with 1 Gohm and 1 pF in parallel.
     - Compliance and quiescent benches print the IREF pin current.
     - Both benches at tt in the CI sign-off run: 3.970 uA at the pin.
   * - F8
     - One non-inverting output per level shifter cannot turn the PMOS switches off, so S_C and the eshort PMOS conduct in the wrong phases.
     - critical
     - lvlshift has true and complementary outputs; PMOS switches take the complement.
     - biphasic_typical: 2 mA in both phases; switch gates printed in each phase.
     - Pulse bench at tt in the CI sign-off run: 2.0026 mA cathodic, 2.0103 mA anodic; S_A and S_C gates at their rails in each phase, eshort gates on only after SHORT.
   * - F9
     - CATH and ANOD together close both steering switches and the amplifier sinks 0.8 to 2 mA at code 0.
     - critical
     - Guard gates S_A, S_C and eshort in the 3.3 V domain; both phases select neither, SHORT overrides both.
     - Own row control_misuse: both phases, and a phase with SHORT, at full scale and at zero, every corner.
     - Met: at most 0.25 uA change of the amplifier current (fast_hot) against 1 uA, CI sign-off run.
   * - F10
     - With VDDD absent the shifters keep their last state, so a phase in progress keeps 2 mA flowing, and at power-up the latches settle at random.
     - critical
     - VDDD-present detector in the guard forces both phases off and the short on; all-zero trim is the untrimmed state.
     - Own rows vdddloss_trip and vdddloss_powerup: VDDD ramped to 0 in a cathodic phase, and VDDA ramped with VDDD at 0, every corner.
     - Met: at most 0.012 nC after the trip and 0.005 nC at power-up (fast_hot) against 3 and 1 nC, CI sign-off run. The detector's margin at slow_cold's 1.08 V is open and listed.
   * - F11
     - At fast_hot the HV NMOS off current at X gives 13 nA at ELEC from 10 um of off switch width, over the leakage share.
     - major
     - Off-state leakage into X at most 1.2 nA at 70 C.
     - zero_current_trimmed at fast_hot, 70 C, 3.6 V.
     - Polarity block bench at fast_hot: at most 0.16 nA into X (`tools/runblock.sh polarity fast_hot`). The row's fast_hot, 70 C, 3.6 V points give at most 68.7 nA in the CI sign-off run.
   * - F12
     - A single bias stack of level diode, NMOS replica, PMOS replica and current source does not fit in 3.0 V at slow_cold.
     - major
     - VBN at VDDA, the stack hangs from VDDA, PMOS replica in its own well, cascoded NMOS sink at the bottom; X follows VDDA.
     - The biasgen's shortest bench at slow_cold 3.0 V and the crossings prints each device's saturation margin.
     - Built as fixed; the biasgen margin bench and the crossing runs are open and listed.
   * - F13
     - The pulse bench dominates CPU: 60 sampled runs at 3 to 8 minutes each take 24 to 64 minutes on 8 cores.
     - major
     - 140 us pulse bench, a CPU time per bench, faults aimed at single-run rows.
     - CI's log prints the sign-off wall time; each ngspice run's log gives its own elapsed time.
     - In the CI sign-off run, at tt: pulse 26 s, compliance 21 s, quiescent 5 s elapsed, from each run's ngspice log. The leakage bench took 34 s a run (median, from its files' times) against 15 s planned, because every operating point of the whole circuit needs gmin stepping, and the DNL walk 2.6 minutes against 30 s planned (see the design notes). The sign-off wall time was 2654 s (3299 s in the run of d958278), over the 30 minute aim; open and listed.
   * - R1
     - IREF is one LSB, so a single-unit DAC reference gives full scale a 1.5 % sigma that does not average out, and no full-scale row samples mismatch.
     - major
     - Reference as a 3 x 3 series-parallel array of unit devices (about 0.5 % sigma); a full-scale row with mismatch samples at every corner.
     - Own row full_scale_mismatch: compliance bench, 20 samples at each corner, 3.0 V.
     - Fixed: with the 3 x 3 reference the DAC's full-scale current has 0.45 % sigma over seeds 1 to 20 at tt (`tools/runblock.sh cdac tt SEED`), reference and units together. full_scale_mismatch gives at most 3.07 % over 57 measured samples in the CI sign-off run; 3 runs gave no value, so the row is open.
   * - R2
     - No figure checks that SHORT shorts the electrode; a missing SHORT term or a switch of several kilohms passes every locked row.
     - major
     - A row at every corner with SHORT asserted and VDDD present, ELEC forced 50 mV above and below RET, worst on-resistance at most 200 ohm.
     - Own row short_resistance: shortres bench, every corner.
     - Fixed and met: at most 95 ohm (slow_cold) in the CI sign-off run.
