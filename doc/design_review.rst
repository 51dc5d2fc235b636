Design review
=============

The plan was reviewed before design work started, a second reading added two cases (R1 and R2), a review of the first whole circuit added F14 to F20, and a review of the whole specification built added F21 to F31 (F26 and F30 concern the modes of later work), and a review of the first landing of the clean-starts work added F32 to F38 (F36 to F38 concern the modes). Each finding is listed with its failing case, its severity, the fix, the test or run that covers it and its status. Results name the run that made them. "CI sign-off run" means `signoff run signoff/hamstim.toml` as `bash .ci/run` ran it on a clean clone of the named commit on 2026-12-25, with the core simulated from its drawn layout (Magic's capacitance extraction, fingers merged by layout/pexmerge.py) and every other block as schematic. Block bench figures name their command (`tools/runblock.sh BLOCK CORNER [SEED]`, which `make block` calls) and are schematic. Recorded sweeps are in doc/records/, each with the command that wrote it.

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
     - Fixed in the limits. The CI sign-off run of c57e8d5 has points at the three corners for every sampled row.
   * - F2
     - Output mirrors at 6.5 /V with a 3 nm length draw per instance give 0.6 to 0.8 % sigma; the worst of 20 samples misses the 2 % net charge.
     - major
     - NMOS input 280 um2 or more, PMOS 165 um2 or more, at least four instances a side, L at least 1.5 um, output in 32 or more instances; 1:1 mirror sized like the PMOS input.
     - Mirror bench at 250 uA with 300 samples (make target, recorded); charge_balance row.
     - Sizes in place; the polarity mirror is now 12 x 80/1 um a side. `make mirrors` (doc/records/mirrors.txt, 300 samples at tt): cathodic against anodic gain 0.49 % sigma, worst -1.19 and +1.40 %. In the CI sign-off run of c57e8d5 charge_balance has 49 of 60 samples measured, at most 1.10 % (tt), and 11 stopped in ngspice, so the row is open and listed.
   * - F3
     - At slow_cold the cathodic phase ends at ELEC 0.58 V, below the full-scale test point, and a 1 % compliance loss there is a 1 % charge imbalance.
     - major
     - Output stacks hold 0.55 V with at most 0.2 % loss.
     - Pulse bench prints each phase's charge; compliance bench prints the loss at RET - 0.95 V.
     - Compliance bench at 3.0 V in the CI sign-off run of c57e8d5: loss at RET - 0.95 V 0.13 % (tt), 0.11 % (slow_cold) and 0.18 % (fast_hot).
   * - F4
     - The zero-current budget had no supply term; uncascoded trim paths and bias feed move the offset by 60 to 75 nA over 3.0 to 3.6 V.
     - major
     - Trim paths and bias feed cascoded, X follows VDDA, trim unit copied from the bias branch; supply share 10 nA.
     - zero_current_trimmed at 3.0 and 3.6 V; a zero-amplitude VDDA sweep at typical (make target, recorded).
     - `make vdda-sweep` (doc/records/vdda-sweep.txt): the zero-amplitude current moves by at most 2.35 nA from 3.0 to 3.6 V at tt, nominal and seeds 1 to 5. zero_current_trimmed is met in the CI sign-off run of c57e8d5: all 240 runs measured, at most 49.3 nA (tt), 45.7 nA (slow_cold) and 45.4 nA (fast_hot) over both supplies and temperatures, no operating point through the transient fallback.
   * - F5
     - Offset-binary trim puts zero on the 31 to 32 transition, where all six bits change; 80 nA steps need 300 um2 units, and reversal misleads the interpolation.
     - major
     - Sign-and-magnitude trim; step at most 80 nA within 8 codes of zero and monotonic; the picker checks the neighbours of its choice.
     - Own rows trim_step and trim_monotonic, 20 samples at each corner; picker tests with offsets of both signs.
     - trim_step and trim_monotonic in work-area runs (`signoff sim signoff/hamstim.toml trimstep --corner CORNER --samples N`, the cells of commit c57e8d5): 69.3 to 70.0 nA at tt (2 samples), 69.0 to 70.6 nA at slow_cold and 69.5 to 70.3 nA at fast_hot (4 samples each), monotonic in every one; the CI run's 60 had not finished when written. Picker tests pass (tests/test_trim.py).
   * - F6
     - SHORT rose as ANOD fell, so the anodic turn-off tail was lost from the integration while the cathodic tail was counted: 0.63 % of the phase charge.
     - major
     - 5 us dead time before SHORT; charge integrated from 0 to the SHORT edge; effective phase widths differ by at most 50 ns.
     - Pulse bench prints both charges and effective widths.
     - Pulse bench at tt in the CI sign-off run of c57e8d5: effective widths 49.97 and 50.00 us, net charge 0.075 %.
   * - F7
     - An IREF bench source without parallel resistance loses 1.5 to 21 % of full scale through the source alone.
     - major
     - IREF is 250/63 uA with 1 Gohm and 1 pF in parallel.
     - Compliance and quiescent benches print the IREF pin current.
     - Compliance bench in the CI sign-off run of c57e8d5: 3.970 uA at the pin at every corner.
   * - F8
     - One non-inverting output per level shifter cannot turn the PMOS switches off, so S_C and the eshort PMOS conduct in the wrong phases.
     - critical
     - lvlshift has true and complementary outputs; PMOS switches take the complement.
     - biphasic_typical: 2 mA in both phases; switch gates printed in each phase.
     - Pulse bench in the CI sign-off run of c57e8d5: 2.010 and 2.010 mA (tt), 2.002 and 2.004 mA (slow_cold), 2.018 and 2.017 mA (fast_hot), cathodic and anodic; S_A and S_C gates at their rails in each phase, eshort on only after SHORT.
   * - F9
     - CATH and ANOD together close both steering switches and the amplifier sinks 0.8 to 2 mA at code 0.
     - critical
     - Guard gates S_A, S_C and eshort in the 3.3 V domain; both phases select neither, SHORT overrides both.
     - Own row control_misuse: both phases, and a phase with SHORT, at full scale and at zero, every corner.
     - control_misuse on the present circuit, work-area runs of commit 4bce2cc's bench: 0.55 uA (tt) and 0.70 uA (fast_hot); 0.47 uA at slow_cold with the bench before the amplitude was loaded after the start. The misuse bench now loads the amplitude at 1 us, because at fast_hot its first operating point with the amplitude loaded was not found.
   * - F10
     - With VDDD absent the shifters keep their last state, so a phase in progress keeps 2 mA flowing, and at power-up the latches settle at random.
     - critical
     - VDDD-present detector in the guard forces both phases off and the short on; all-zero trim is the untrimmed state.
     - Own rows vdddloss_trip and vdddloss_powerup, every corner.
     - On the present circuit (work-area runs): trip charge 0.013 nC (tt) and 0.008 nC (slow_cold), power-up charge 0.0048 and 0.0037 nC. At fast_hot the supply-loss bench finds no operating point, so vdddloss_trip and vdddloss_powerup are open and listed.
   * - F11
     - At fast_hot the HV NMOS off current at X gives 13 nA at ELEC from 10 um of off switch width, over the leakage share.
     - major
     - Off-state leakage into X at most 1.2 nA at 70 C.
     - zero_current_trimmed at fast_hot, 70 C, 3.6 V.
     - Polarity block bench at fast_hot: 0.85 nA from the polarity mirror's output into X and no measurable current through S_A (`tools/runblock.sh polarity fast_hot`); at the crossing ff, 70 C, 3.0 V 0.83 nA (doc/records/crossings.txt). The row's fast_hot points give at most 45.4 nA after trim in the CI sign-off run of c57e8d5.
   * - F12
     - A single bias stack of level diode, NMOS replica, PMOS replica and current source does not fit in 3.0 V at slow_cold.
     - major
     - VBN at VDDA, the stack hangs from VDDA, PMOS replica in its own well, cascoded NMOS sink at the bottom; X follows VDDA.
     - The biasgen's shortest bench at slow_cold 3.0 V and the crossings prints each device's saturation margin.
     - Met: `make biasgen-margins` (doc/records/biasgen-margins.txt), every one of the 18 bias devices at least 322 mV above saturation at slow_cold, 3.0 V and at least 180 mV at the crossings (ff, 70 C, 3.0 V, the VCASM feed).
   * - F13
     - The pulse bench dominates CPU: 60 sampled runs at 3 to 8 minutes each take 24 to 64 minutes on 8 cores.
     - major
     - 140 us pulse bench, a CPU time per bench, faults aimed at single-run rows.
     - CI's log prints the sign-off wall time; the design notes' CPU table.
     - See F19.
   * - F14
     - The trim unit is 15.5 nA at X, because ITB carries the whole bias branch, so one code moves the electrode current by 117 to 131 nA and quantisation alone is 62 nA.
     - major
     - ITB is half a branch (250 nA); step 64.5 nA at the electrode.
     - Own rows trim_step (at most 80 nA within 8 codes of zero) and trim_monotonic, 20 samples at each corner.
     - Fixed: ITB is 258 nA (biasgen block bench at tt). trim_step met in the CI sign-off run of ed2b249: at most 76.5 nA (tt), 77.0 nA (slow_cold) and 75.8 nA (fast_hot) over 20 samples each, and trim_monotonic is 1 in every sample.
   * - F15
     - With no phase D is left to the DAC, so every phase start recharges the DAC: 2.61 and 2.83 mA peaks, settling to 0.5 % after 0.86 and 0.70 us; with VDDD absent the shifters hold a random code.
     - major
     - Dump switch S_D to a diode load, make-before-break; AMP loaded 2 us ahead of the pulse; AMP bits forced off while VDDD is absent.
     - Own row phase_start_overshoot (pulse bench); vdddloss rows; idle current with AMP held at 63, reported.
     - Fixed: dump switch and load in the polarity block, make-before-break drive and AMP gating in the guard. phase_start_overshoot met in the CI sign-off run of ed2b249: 0.58 % (tt), 0.40 % (slow_cold), 0.89 % (fast_hot), against 30 % and 41 % in the first cut. The row is nominal: over mismatch samples the overshoot reaches 0.61 %, 0.50 % and 7.4 % (fast_hot), and at code 16 it is 9 to 12 % (nominal). vdddloss rows met at every corner (at most 0.022 and 0.006 nC). With AMP at 63 and no phase the supply current is 263 uA at tt (quiescent bench, loaded_ua), so the amplitude must be loaded only around a pulse.
   * - F16
     - The polarity mirror's output cascode has 9 to 44 mV at full scale (tt), and at ff, 3.0 V, 70 C the cathodic copy loses 1 to 3 %.
     - major
     - Common-gate PMOS and its replica widened; VCASM from X's level; short, wide mirror.
     - Polarity block bench printing both devices' saturation margins at every corner and at ff, 3.0 V, 70 C; full_scale and charge_balance.
     - Fixed: common-gate PMOS and replica 224/0.5 um (four times the first cut), mirror 80/1 um, cascodes 480/0.5 um on VCASM. Both devices at least 68 mV above PSP's saturation voltage at tt, slow_cold, fast_hot and the four crossings (`tools/runblock.sh polarity CORNER`, doc/records/crossings.txt, the bench now one transient from the idle point). full_scale met in the CI sign-off run of ed2b249: 0.41 % (tt), 0.15 % (slow_cold), 0.69 % (fast_hot), and over 20 samples at most 1.98, 1.73 and 2.16 %.
   * - F17
     - The shifters stop changing state below about 1.0 V of VDDD while the detector reports VDDD present down to 0.73 to 0.79 V.
     - major
     - Weaker latch PMOS; detector built from copies of a shifter pull-down and latch, present from 1.0 V, absent wherever a shifter could fail.
     - Own rows vddd_present_level, vddd_detector_margin (20 samples at each corner), vddd_sag_cathodic_release (slow_cold, 3.0 and 3.6 V).
     - Fixed: shifters change state down to 0.70 V of VDDD at ss, 0 C (0.50 V at ff, 70 C). In the CI sign-off run of ed2b249 the detector reports VDDD present at 0.82 V (tt), 0.88 V (slow_cold) and 0.74 V (fast_hot) at worst over 20 samples, 0.90 V at ss, 3.6 V, and its falling trip lies at least 113, 76 and 153 mV above the highest shifter flip. S_C opened in every sample of the release case. Slow_cold sample 5 reached its operating point only through the transient fallback, which may raise its falling trip by about 10 mV (listed).
   * - F18
     - Pulses stop deterministically 3 ns into a control edge, option changes move the stops, and operating points fail or come only through the transient fallback.
     - major
     - Settings over every sample at every corner; operating points from nodesets of every node.
     - Every sampled run of every row gives its value; no run's log holds 'Transient op'.
     - Cause found and fixed (design notes): the kit's MOS models have no voltage limiting, and ngspice restarts a rejected step from the diverged Newton iterate, which turns to NaN. Step pacing at every control edge, and step limiters in the detector bench, keep the steps short where gates switch. In the CI sign-off run of ed2b249 no run stopped, and charge_balance (at most 1.36 %) and full_scale_mismatch are met over all 60 samples. In the CI sign-off run of 13926e4 the DNL walk of slow_cold sample 14 refused a start from the fallback (59 of 60 walks); the walk now solves such a start again from the fallback's values and gives 0.158 LSB for that sample, and in the CI sign-off run of ed2b249 all 60 walks give a value, at most 0.211 LSB (design notes). Open: slow_cold samples 10 and 14 of the pulse and compliance benches and sample 5 of the detector bench reach their operating point only through the transient fallback, which signoff only notes, so these runs are listed. Since closed under F23: no run of the CI run of 4ebb522 uses the fallback.
   * - F19
     - The first cut's sign-off took 340 to 440 core-minutes, so CI on 2 cores would pass its two hours.
     - major
     - 200 core-minutes for the whole sign-off, a CPU time a run for every bench, a CPU table in the design notes.
     - CI prints the sign-off wall time; the design notes' CPU table.
     - Open and listed: 430 core-minutes in the CI sign-off run of ed2b249 (3272 s for signoff/hamstim.toml on 8 cores), against about 760 before; about 455 in the CI sign-off run of 36de788 (3646 s), after the model bench (40), the d_cosim pulse (2) and the flow (about 6) were added. The DNL walk takes about 200 of them. The design notes give the CPU table and what bounds each bench. Followed under F21: 208.8 core-minutes in the CI run of 4ebb522.
   * - F20
     - At codes 4 and 16 the mirrors work near weak inversion: net charge sigma about 1.1 % at code 4, so the worst of 20 samples passes 2 %.
     - minor
     - Reported, not bound, until the gain-asymmetry trim of later work.
     - Own stretch row low_code_charge (nominal, every corner); `make low-codes`, 20 samples at tt.
     - `make low-codes` (doc/records/low-codes.txt, tt, 20 samples, extracted core, before the pacing): net charge sigma 0.77 % at code 4 (worst 2.71 %, 18 of 20 measured) and 0.43 % at code 16 (worst 1.39 %, 16 of 20). Nominal in the CI sign-off run of ed2b249: at most 1.31 % (fast_hot, code 4). Reported, gates nothing.
   * - R1
     - IREF is one LSB, so a single-unit DAC reference gives full scale a 1.5 % sigma that does not average out, and no full-scale row samples mismatch.
     - major
     - Reference as a 3 x 3 series-parallel array of unit devices; a full-scale row with mismatch samples at every corner.
     - Own row full_scale_mismatch: compliance bench, 20 samples at each corner, 3.0 V.
     - Fix in place (DAC full-scale sigma 0.45 % over seeds 1 to 20, `tools/runblock.sh cdac tt SEED`; DAC full scale at the crossings within 0.54 %, doc/records/crossings.txt). full_scale_mismatch met in the CI sign-off run of ed2b249: at most 1.98 % (tt), 1.73 % (slow_cold), 2.16 % (fast_hot). Slow_cold samples 10 and 14 reached their operating point only through the transient fallback (listed).
   * - R2
     - No figure checks that SHORT shorts the electrode; a missing SHORT term or a switch of several kilohms passes every locked row.
     - major
     - A row at every corner with SHORT asserted and VDDD present, ELEC forced 50 mV above and below RET, worst on-resistance at most 200 ohm.
     - Own row short_resistance: shortres bench, every corner.
     - Met in the CI sign-off run of ed2b249: 68 ohm (tt), 95 ohm (slow_cold), 57 ohm (fast_hot). At the crossings the eshort block bench gives at most 110 ohm (doc/records/crossings.txt).
   * - F21
     - The CI run of f66cf1a on an otherwise idle machine of 8 cores took 36.5 minutes and about 258 core-minutes, 108 of them in the DNL walk (60 runs at 107 s). On a CI machine of 2 cores `bash .ci/run` would need about 130 minutes against CI's 120.
     - major
     - The whole `bash .ci/run` within 200 core-minutes, aiming at about 150, from cheaper solver work with every sample, corner and code still run and the blocks still transistors (F29): looser truncation limits and a shorter pace in the DNL walk, and nodesets with every node.
     - CI prints the whole run's CPU; the design notes' CPU table from the final CI run.
     - Open again (see F33): 181.9 core-minutes for the whole `bash .ci/run` of 1242b12 (26.0 minutes on 8 cores), against 208.8 for 4ebb522 and about 258 for f66cf1a, but 253.1 and 309.1 for 924f220 and 0b62922 (documents only) on another machine; listed in signoff/pending. The design notes' CPU table gives each bench of the run of 0b62922.
   * - F22
     - The phase-start row was nominal. Over mismatch the overshoot reached 7.4 % at fast_hot, and at code 16 it was 9 to 12 % (nominal), because the 1:1 mirror's common gate MIN (about 10 pF) slewed 0.6 V down at every cathodic start and D jumped as S_C shared its charge.
     - major
     - Keep the mirror at its operating level between phases, with a defined current in its idle path. The first attempt ran the dump through the mirror input and steered the mirror output between X and a copy of the core's common-gate device, make-before-break from an inverter on SCB, with 2.6 pF on VBP.
     - phase_start_overshoot (full scale, nominal) today; the rows over 20 samples at every corner and at codes 4 and 16 come with the fix.
     - Fixed by the second attempt (F32): at most 0.36 % over 20 samples at every corner and 0 % at codes 4 and 16 in the CI run of 1242b12, against 12.1 % at code 16 (tt) before. The first attempt met its rows but was withdrawn, because its idle path was held by leakage alone and 46 runs of the CI run of a794c0a reached no operating point without the fallback.
   * - F23
     - Slow_cold samples 10 and 14 of the pulse and compliance benches and sample 5 of the detector bench reached their operating point only through ngspice's transient fallback, which moved the detector's trip by about 10 mV.
     - major
     - Nodesets hold every node, the bench's own (IREF) included; the deck benches disarm the fallback (optran in the [spice] init lines) and the command benches treat its messages as errors.
     - tests/test_fallback.py (a deck only the fallback solves is refused); every run of the sign-off.
     - Fixed. In the CI run of 4ebb522 every run of every bench reached its operating point without the transient fallback, which the deck benches disarm and the command benches refuse (the DNL walk and the leakage and trim-step benches solve such a point again from the fallback's state and keep it only if that converges). tests/test_fallback.py passes. The former cases converge by Newton alone (detector slow_cold sample 5: falling trip 0.8014 V against 0.8115 V through the fallback).
   * - F24
     - The trimmed residual is half the local step at the chosen code plus the drift from 27 C and 3.3 V, so the stretch target of 50 nA missed by 0.25 nA (fast_hot, 70 C, 3.6 V).
     - minor
     - Smaller local steps near zero (larger or better matched trim units) or less drift; the span stays 2 uA within 5 %.
     - Stretch row; its attempts in the design notes.
     - Stretch row met in the CI run of 1242b12: 46.04 nA at worst (fast_hot sample 12, 70 C, 3.6 V). Attempt 1 (trim bias 3 % longer) left 50.25 nA in the CI run of 4ebb522. The local steps near zero are still up to 72.7 nA, so the margin comes from the changed netlist's draws, not from smaller steps (design notes).
   * - F25
     - doc/pulse.png still showed the first cut's 30 to 41 % overshoot.
     - minor
     - Every committed plot comes from the present circuit and names its run, view and corner.
     - `make pulse` writes doc/pulse.png; tools/datasheet_plots.py names the sign-off run.
     - Fixed: doc/pulse.png from `make pulse` at 9b0bc63 (the present circuit with the steered polarity mirror, extracted core, tt), and the datasheet's curves from the CI run of 1242b12, each naming its run. The withdrawn attempt's phase-start plot is not committed.
   * - F27
     - The plan read the worst local trim step (76.5 nA) as the span; the span is about 2.09 uA a side at tt, and scaling ITB by 2.0/2.37 would have made it 1.76 uA.
     - minor
     - I(+31) - I(0) and I(0) - I(-31) measured and bound at 2 uA within 5 %; the trim bias was lengthened 3 % to centre the span between the corners.
     - Own row trim_span, trimstep bench, 20 samples at every corner.
     - Met (see F34): in the CI run of 1242b12 the worst side is 3.32 % at tt, 2.92 % at slow_cold and 3.59 % at fast_hot. Before the trim bias was built from units it was 5.11 % at fast_hot sample 10 (CI run of 4ebb522).
   * - F28
     - The plan's first CPU split was guessed; the detector, the model and the single-run benches already exceeded their shares, and later rows were left out.
     - minor
     - The CPU table is measured from each final CI run, and every later row is paid for inside the 200 core-minutes.
     - The design notes' CPU table.
     - The design notes' CPU table gives the measured split of the CI run of 1242b12.
   * - F29
     - The plan let static benches drive the 3.3 V switch gates from ideal rail sources in place of the shifters and the guard.
     - major
     - The shifters and the guard stay transistors behind the fixture's source resistances in every bench; time comes from nodesets, sweeps and solver limits instead.
     - Every bench deck instantiates hamstim through benches/fixture.sp.
     - Kept in every bench changed here: the benches drive only the macro's pins through benches/fixture.sp, and the changes are solver limits, pacing and nodesets. The model bench's transfer run forces a probe current into X beside the polarity pair, as before, to read the push-pull's transfer.
   * - F31
     - On a fresh clone `make pulse` stopped with a .nodeset syntax error (extracted-core node names in a schematic run), and `make sim BENCH=pulse CORNER=tt` stopped for want of build/extracted/core_merged.spice.
     - major
     - `make pulse` builds the layout first and simulates the extracted core that its nodesets name; `make sim` builds the layout, the model and the d_cosim image first.
     - CI runs `make pulse` on its clean clone.
     - Fixed: `make pulse` and `make sim BENCH=pulse CORNER=tt` ran to the end on fresh clones of 71694a9 with an empty HOME, and CI runs `make pulse` on its clean clone (CI runs of 10ff3aa and 4ebb522).
   * - F26
     - A power-down that blocks the IREF pin while the reference source stays on drives the pin to the source's compliance, and the bias generator's diode-fed branch then draws 40 to 70 uA.
     - major
     - In power-down the macro ties its IREF node to VSS; the power-down row runs with the source off and on; wake-up includes recharging the IREF node.
     - Own rows on power-down current and wake-up time, with the modes.
     - Open: power-down is not built yet (modes, later work).
   * - F30
     - A 1 nA limit on the average electrode current of a train measures the electrode model, whose 100 kohm passes about 60 pC a full-scale pulse.
     - minor
     - The train is judged by its phase currents and per-pulse net charge; shorted idle by its idle DC current into the electrode, at most 1 nA.
     - Own rows on the d_cosim train and the shorted-idle current, with the modes.
     - Open: the modes are not built yet (later work).
   * - F32
     - The first phase-start fix met its rows but left MIN, NIN, D, STEER and OL held only by leakage at zero amplitude, and 46 runs of the CI run of a794c0a reached no operating point once the fallback was refused.
     - major
     - A keep-alive of 31 nA from a copy of the VCASP diode into sixteen units sinks from D at every time and from MIN in the anodic phase, so every node of the idle path carries a DC current. Its copy ends in the output load between phases; in either phase it adds the same 0.25 uA at the electrode, which cancels in a balanced pulse. The load takes its gate from its own replica (VBL), and VBP has 0.9 pF.
     - phase_start_overshoot over 20 samples at every corner; phase_start_overshoot_low_codes at codes 4 and 16 at every corner; every run of the sign-off without the fallback.
     - Fixed. In the CI run of 1242b12 phase_start_overshoot is at most 0.34, 0.36 and 0.30 % over 20 samples at tt, slow_cold and fast_hot, and 0 % at codes 4 and 16 at every corner, and every run reached its operating point without the fallback (two trim-step points at slow_cold were refused from it and solved again from its state). The design notes give the idle path's node levels at zero amplitude at each corner.
   * - F33
     - Two clean-clone CI runs of one circuit gave 208.8 and 215.6 core-minutes, against 200 with a run's noise of about 3 % inside it.
     - major
     - ngspice's KLU solver in every run; `trtol=40` in the compliance and misuse decks, whose figures are settled averages; the production trim at its three measurements, with a neighbour only over half a step. The detector and pulse decks keep ngspice's truncation test (design notes).
     - CI's total line; the design notes' CPU table from the final CI run.
     - Open again: the CI runs of 924f220 and 0b62922, with the same decks and the same values, took 253.1 and 309.1 core-minutes on another machine (design notes, signoff/pending). Met before: 181.9 core-minutes for the whole `bash .ci/run` of 1242b12 (26.0 minutes on 8 cores) and 182.6 for 0d89d3a, which changes only documents, against 215.6. The aim of about 150 is not reached, although the same circuit's runs were 15 to 20 % cheaper in the failed CI run of 1b1760b, for a reason not found (design notes). The compliance deck went back to ngspice's truncation test after 13 of its runs stopped with the steered mirror.
   * - F34
     - The trim span missed 5 % at fast_hot sample 10 (5.11 %) after two attempts that changed a length, because the devices that all 31 units share (ITB's 5 um2 copy of the VCASP diode above all) do not average.
     - major
     - The VCASP diode and ITB are built from one 2/10 um unit: the diode four in series (80 um2, the same W/L), ITB a stack of 22 units with 0.483 of its W/L, chosen from the corners' centres.
     - trim_span over 20 samples at every corner.
     - Met: trim_span at most 3.32 % (tt), 2.92 % (slow_cold) and 3.59 % (fast_hot) over 20 samples in the CI run of 1242b12, with the span's sigma 0.9 to 1.2 % a side in the trim-step runs of the design notes.
   * - F35
     - tools/benchcpu.py printed 0.0 core-minutes for benches whose folders hold no CPU line and called its sum of the read folders "all".
     - minor
     - Such a bench reads "unread" in every column, and the sum is named as that of the read folders; the whole run's figure is CI's total line.
     - The CPU table printed by CI.
     - Fixed: the table printed by CI in the run of 1242b12 reads unread for faults, flow and sequencer and names its sum "read folders" (177.9), beside CI's total line (181.9).
   * - F36
     - In power-down the idle path's nodes, the core mirrors' diode nodes, the trim's cascode and sign nodes and the DAC's internal nodes would again have no DC path but leakage.
     - major
     - Small, long clamp switches pull each such node to its rest rail in power-down, within the 1.2 nA leakage share at X when off.
     - The power-down rows from a converged operating point in power-down, with the modes.
     - Open: power-down is not built yet (modes, later work).
   * - F37
     - Wake-up is serial (IREF node, VCASP, VCASN, then VBP 2.05 V down on 0.5 uA), and a hold capacitor on VBP like the withdrawn fix's 2.6 pF would take wake-up to 18 to 23 us at slow_cold against 20 us.
     - major
     - C(VBP) times 2.05 V over VBP's current stays near 5 us or less: the output load has its own replica bias VBL, and VBP carries 0.9 pF with 0.2 pF of gates (4.5 us at 0.5 uA).
     - The wake-up row at every corner, with the modes.
     - Open: the wake-up row comes with power-down (modes, later work). VBP's capacitance is within the arithmetic.
   * - F38
     - During an anodic phase the keep-alive leaves MIN 0.27 to 0.32 V above its cathodic level, so a cathodic phase right after an anodic one would overshoot again.
     - minor
     - An anodic-first pulse keeps an interphase with the dump closed, which re-settles MIN; the sequencer enforces a minimum interphase.
     - The phase-start row after an anodic phase and the sequencer's bench at an interphase of zero, with the modes.
     - Open: anodic-first pulses are not built yet (modes, later work). With the keep-alive built, the polarity block bench gives MIN 365 to 438 mV above its cathodic level in the anodic phase, and within 0.13 mV of its dump level 0.9 us after a full-scale anodic phase, so the minimum interphase is about 1 us, not 0.1 us (design notes).
   * - F39
     - Zero-amplitude figures named no phase state; a phase selected at code 0 passes the keep-alive (0.25 uA) to the electrode.
     - minor
     - Documents say neither phase selected; CATH and ANOD low between pulses.
     - Leakage bench, phases low.
     - Fixed (documents).
