Design notes
============

Each entry is a failure met while the circuit was built and simulated, with its cause and the fix. Figures name the run that made them. In the entries on the first cut, "the CI sign-off run" is `signoff run signoff/hamstim.toml` as `bash .ci/run` ran it on a clean clone of commit 2a54d9d on 2026-12-25; in the later entries it is the run of commit c57e8d5 on the same day, unless an entry names the run of commit 13926e4, ed2b249 or 36de788, or a run of 2026-12-26 by its commit; the CPU table uses the CI run of 0d89d3a. Block bench figures come from `tools/runblock.sh BLOCK CORNER [SEED]` (what `make block` calls); `signoff sim` figures from runs in the work area, whose cells were those of the entry's own fix.

Cascode bias too low for the output mirrors
-------------------------------------------

The first VCASN came out at 1.09 V at the typical corner. With 0.55 V needed across each output stack, the NMOS mirror devices sat in triode, and the cathodic full-scale gain was 1.2 % high in the pushpull block bench at tt (first-cut sizes, not kept). The VCASN diode was narrowed to 0.3 um and the mirror devices were given a higher W/L. The pushpull block bench now gives VCASN 1.42 V at tt (1.37 V at fast_hot, 1.47 V at slow_cold) and full scale within 0.15 % of 2 mA with ELEC at mid-supply -0.9 and +0.9 V at the three corners.

Series-stacked DAC reference conducts more than one unit
--------------------------------------------------------

The 3 x 3 reference array of the DAC (three strings of three unit devices) makes the reference error a third of a unit's, but a string of three 4 um devices conducts more than one device of three times the length, because the lower devices work at small drain voltage. With the reference drawn from 4 um unit devices, the full-scale DAC current came out 2.5 % below 63 times the IREF pin current (cdac block bench at tt, VCASN 1.2 V, the reference lengths set back to 4 um in a copy of the cell). The reference devices were lengthened to 4.11 um: the same bench now gives 0.04 % at its own VCASN of 1.2 V, and 0.45 % with its VCASN source set to the 1.42 V of the bias generator. The bias generator's eight-device stacks take about an eighth of a unit current for the same reason, slightly more than an eighth.

Controls in ngspice's control language
--------------------------------------

Two block benches failed on the control language rather than on the circuit. An `alter` with a parameter expression (`vdd/2`) is not evaluated inside `.control`, so the value is computed first into a variable. `<` in a control expression is an output redirection, so comparisons use `lt`, `ge` and the like.

Whole-circuit transients stopped by the simulator
-------------------------------------------------

Pulse and amplitude-walk transients of the whole circuit stopped with "timestep too small" within a few nanoseconds after a control edge, always naming node iref. The node named is only the first unknown of the matrix that failed the convergence test; holding IREF with an ideal source moves the report to the next node (amp5), so the whole solution was failing at that step. Tighter or looser tolerances, KLU, backward Euler, pivoting options, larger gmin and slower edges each moved the stop to another edge without removing it. Removing single blocks showed that the stop needs the DAC, the polarity pair and the push-pull output with its NMOS output cascode together; the cause was found later (see the entry on the diverged Newton iterate). With `method=gear reltol=1e-4 vntol=1e-5 rshunt=1e12` and a maximum step of 50 ns the pulse bench runs to the end at the three corners without mismatch, but 17 of its 60 mismatch samples still stopped in a `signoff run` made in the work area on 2026-12-24, before the bias generator change below, and 21 of 60 (14 at fast_hot, 7 at tt) in the CI sign-off run, so the charge_balance row stays open. The supply-loss bench, where the trip and the short switch within nanoseconds of each other, runs with backward Euler. The amplitude walk has 128 control edges, so the DNL bench restarts a stopped walk at the first unfinished step from a fresh operating point, in a new ngspice process on the same netlist and seed, and prints the number of restarts.

DC sweep of the amplitude code
------------------------------

In the first linearity bench, a DC sweep of the code through the level shifters (at tt; the deck is not kept), every point needed dynamic gmin stepping (about 4 s each), so 128 points took far longer than the transient walk that replaced it. The level shifters and the nodes that float at zero amplitude (D, the polarity mirror gate) make each operating point hard to reach from the previous one.

Polarity mirror output cascode in triode
----------------------------------------

X sits below VDDA by about a PMOS gate-source voltage, because the common-gate pair takes its level from the replicas: 0.97 V below at idle in the quiescent bench of the CI sign-off run (tt). The polarity mirror's output cascode, biased from VCASP like the push-pull's PMOS cascodes, therefore works with little voltage across it in the cathodic phase: 8.7 mV at code 1 and 44 mV at code 63, at tt, 3.3 V (whole-circuit cathodic operating points made from the quiescent deck with the amplitude code set to 1 and to 63; the decks are not kept). The output mirror device itself stays in saturation, and the cathodic phase current of the pulse bench at tt is 0.13 % above 2 mA in the CI sign-off run, but the cascode adds no output resistance there. The cascode needs its own, lower gate bias before the corners are closed; this is listed in signoff/pending.

Zero-current state in the bias generator
----------------------------------------

In the `signoff run` made in the work area on 2026-12-24 the pulse of slow_cold mismatch sample 6 delivered its cathodic current about 10 us late, which showed as a 30 % net charge. The cascode of the VCASP branch sink was gated by VCASN, and VCASN was fed by a copy of the VCASP branch current, so the two cascode biases formed a self-biased loop with a stable state at zero current. That sample's operating point came out of ngspice's transient fallback near that state, and the loop then climbed out exponentially from leakage. The VCASP branch device is now diode-connected as a level shift, so that branch is set by IREF alone and the loop is gone. In the CI sign-off run the same sample gives 0.20 % net charge and a 50.07 us cathodic width.

VDDD-present margin at slow_cold
--------------------------------

In the guard block bench the detector reports VDDD lost at 0.73 V (tt), 0.77 V (fast_hot) and 0.79 V (slow_cold) in a falling ramp, but it is slow, and in a rising ramp it reports VDDD present only at 0.99 V (tt), 1.02 V (fast_hot) and 1.02 V (slow_cold), close to the 1.08 V of slow_cold. No run has failed on it so far. The crossings and a mismatch sweep of the detector are still to be run, and the margin is on the pending list.

Averages of a node pair in a measurement
----------------------------------------

The first short-resistance bench gave no figure: ngspice's `.meas avg` does not take a differential vector such as `v(ELEC,RETPIN)` and fails with "no such vector". The bench now averages each node on its own and takes the difference in a `param` measurement.

Kit models from the shell's process kit
---------------------------------------

The command benches load the kit's compiled device models themselves, and took the kit's folder from $PDK. On this machine $PDK names another kit, so the benches found no models. The models are now taken from ihp-sg13g2 under $PDK_ROOT whatever $PDK says, and a missing model file fails the bench (tests/test_ngspice.py).

DAC output left open between phases
-----------------------------------

With AMP loaded and no phase selected, D had no path but the DAC, so it fell to a few tens of millivolts and every DAC unit and cascode left saturation. Each phase start then recharged D and the DAC through the steering switch, and the electrode current overshot to 2.61 mA (cathodic) and 2.83 mA (anodic) in the first cut. A dump switch S_D now ties D to a diode-connected PMOS load whenever neither phase switch is closed. The guard drives it make-before-break: the dump select has strong pull-downs and a weak pull-up, and the phase switch drivers turn their switches off through weak devices, so the dump closes before a phase switch opens and opens about 10 ns after one has closed. In the pulse bench at tt (`signoff sim signoff/hamstim.toml pulse --corner tt --samples 0`, present cells) the overshoot is 0.44 % and the current is within 0.5 % of its settled value 1 us after each phase edge. With AMP at 63 and no phase the supply current is 263 uA (quiescent bench, loaded_ua), because the dump carries the DAC current, so the amplitude code must be loaded only around a pulse.

Name clash in the guard
-----------------------

The first cut of the AMP gating in the guard named its inputs A0 to A5, which were already the internal nodes of the anodic NAND stack. ngspice joined them without a warning, and the anodic phase delivered no current (pulse bench at tt: 0.1 uA anodic). The inputs are now AM0 to AM5.

Polarity mirror output stack at ff, 3.0 V, 70 C
-----------------------------------------------

In the cathodic phase X rises with the PMOS common-gate current, and the polarity mirror's output device and cascode must both stay in saturation between VDDA and X. With the first-cut common-gate device the stack had about 0.30 V at ff, 3.0 V, 70 C, and its cascode, biased from VCASP, sat 9 to 44 mV above its drain at tt. The kit's model puts the saturation voltage of these devices at 0.15 to 0.22 V (PSP's vdss at 250 uA), even near weak inversion, so the stack needs about 0.45 V. The common-gate device and its replica were widened four times (224/0.5 um), which leaves 0.47 V at that crossing; the mirror devices became 80/1 um and the cascodes 480/0.5 um. The cascodes take a separate bias VCASM from a replica of the common-gate device at about three times its full-scale current density, less a weak-inversion PMOS diode, so VCASM follows the threshold of the cascode and the level of X. The polarity block bench gives both devices at least 69 mV above saturation at tt, slow_cold, fast_hot, ff at 3.0 V and ss at 3.6 V (`tools/runblock.sh polarity CORNER`).

Two current sources on one node
-------------------------------

The first VCASM generator fed its replica node from a copy of the VCASP diode and took current out of it through two cascoded sinks, the replica's and the diode's. The feed has the VCASP diode's 0.6 V overdrive, more than the 0.37 V it gets at ff, 3.0 V, so it fell into triode there and the two sinks decided the node between them (biasgen block bench at fast_hot_3v0: feed 174 mV below saturation, the replica sink's cascode 433 mV below at slow_cold). The replica now drains to ground and takes whatever the diode's sink leaves, and the feed is a weak-inversion mirror of its own diode: at least 180 mV of margin on every bias device at ff, 3.0 V (`tools/runblock.sh biasgen fast_hot_3v0`). The bias generator now draws 3.8 uA, against 3.5 uA in the plan's budget; the quiescent row has 13 uA to spare.

Trim unit at the full branch current
------------------------------------

The trim reference ITB was two 1/10 um PMOS devices in series, which is the W/L of the VCASP diode, so it carried the whole 0.5 uA branch and one trim code moved the electrode current by 117 to 131 nA. The two devices are now 0.5/10 um, half the diode's W/L, and ITB is 258 nA (biasgen block bench at tt). The trim-step bench gives 66 to 69 nA a code at the electrode at tt (two mismatch samples, `signoff sim signoff/hamstim.toml trimstep --corner tt --samples 2`).

Level shifters and VDDD detector at low VDDD
--------------------------------------------

The first-cut shifter changed state down to 0.75 V of VDDD at ss, 0 C, 3.6 V, while the detector reported VDDD lost at 0.73 to 0.79 V in the guard block bench's fast ramp, at or below the shifters. The latch PMOS was lengthened from 2 to 6 um, so the shifters flip down to 0.70 V at ss, 0 C and 0.50 V at ff, 70 C, and their falling delay with 0.5 pF grew from 6 to 15 ns at slow_cold. The detector now compares 26 series units of the shifter pull-down, gated by VDDD, against two copies of the latch PMOS mirrored from a 60-device reference at full gate drive, so its trip follows the shifters. Units of the pull-down's own 0.45 um length were needed: one long device's current per square varied 3.6 times against the short one's across the corners. In the detector bench the falling trip lies 77 to 181 mV above the highest shifter flip over 20 samples at each corner and at ss, 0 C, 3.6 V, and VDDD is reported present at 0.92 V at worst (`signoff sim signoff/hamstim.toml detector --corner CORNER --samples 20`, schematic core, before the guard's AMP gating was added).

Detector bench stopped at the trip
----------------------------------

The first detector bench stopped with "timestep too small" where the trip opened S_A and closed the short together (slow_cold, no mismatch). As in the supply-loss bench, it runs with backward Euler. Under backward Euler each of its four switching events takes 150 to 450 time points within 50 ns, also in a deck of the shifters, guard and eshort alone, so a run takes 45 to 49 s against about 10 s planned. This stays open in signoff/pending.

Operating points of the whole circuit from nodesets
---------------------------------------------------

An operating point of the whole circuit reached from nothing needed dynamic gmin stepping, 2224 Newton iterations and 7.7 s at slow_cold mismatch sample 6, 3.3 V, 27 C, and the leakage bench needed six of them a run (52 to 57 s a run). Started from a nodeset of all nodes of a tt solution, the same point converged in 19 iterations and 0.37 s to the same -89.46 nA. A nodeset of only the bias and latch nodes was slower than none (12.7 and 32 s). ngspice starts every op from the nodesets alone, also after `reset`, so each op of the leakage and trim-step benches is a fresh parse of the deck with its own complete nodeset (1.1 to 1.4 s). The switched units of the trim array must start in the state of the new code, or a code change falls back to gmin stepping. The typical solutions are in benches/typical_op.csv, written by tools/typical_op.py (`make typical-op`), and the detector bench's starting points in benches/detector.nodeset, written by tools/nodeset.py. Both must be written again after any change of the cells or the layout: when the netlist gained the guard's new nodes, the detector's old file named nodes of the schematic core, which ngspice refused with a syntax error once the core was simulated from its extraction. Where a point of these generators is reached only through the transient fallback, the generator solves it again from that point and keeps it only if that op converges.

Truncation limits of the amplitude walk
---------------------------------------

Of about 122 time points in each 2 us code step of the DNL walk, 78 fell within the first 10 ns of the code edge and fewer than 10 in the settled window (tt, seed 1). With `trtol=40 chgtol=1e-13` a step takes about 39 points, the settled currents of 16 steps moved by under 0.001 LSB, and the DNL of tt samples 1 and 2 by 0.004 LSB (`signoff sim signoff/hamstim.toml linearity --corner tt --samples 2`).

Stops at the third time point of a control edge
-----------------------------------------------

Every stop of the amplitude walk fell on the third time point after a control edge began, after steps of a tenth and a fifth of the edge: 3 ns into a 10 ns edge and 6 ns into a 20 ns edge, rising or falling. Gear, trapezoidal and backward Euler stopped alike, and so did a run with the truncation test switched off (trtol=1e6), so Newton fails from that point at every step down to 2.5e-19 s. At the last accepted point only the switching level shifter had moved, and no device's operating point at that point holds a NaN (`show all` after a transient to 16.0029 us, tt seed 1). With the dump switch the pulse bench no longer stops in the runs made here, but the walk still does, and abstol, gmin or reltol changes move its stops without removing them. With `set ngdebug` the failing step reports "non-convergence, node iref is nan" at every try (pulse bench, tt sample 1, stopping 3 ns into the amplitude-load edge at 3 us), so the solution itself turns to NaN: some device evaluation returns NaN or infinity at a Newton trial point, and the first node of the matrix carries it. Splitting the 10 ns edge into two 5 ns segments, or making it 13 ns, let the same sample through, so the stop follows the time-step sequence and not an input level. The cause is in the entry that follows.

Cause of the stops: a diverged Newton iterate reused
----------------------------------------------------

The stops were traced with a copy of the kit's PSP model source, compiled with OpenVAF outside the project with print statements for non-finite results and for terminal voltages near the failing edge, in the pulse bench's run of tt sample 1 (stop at 3.003 us, 3 ns into the amplitude-load edge). The accepted point at 3.003 us is clean. The next step, 4 ns long, takes the amplitude shifters through their flip, and the guard's amplitude gate then turns the DAC bits on while the dump diode still carries a few picoamperes. Newton's iterates stay within microvolts for four iterations while the latch regenerates, then the NAND output of bit 4 jumps to -4.5 V and D to -14 V, and within a few more iterations nodes reach tens of volts. The kit's MOS models have no voltage limiting, unlike ngspice's built-in models, and ngspice's iteration limit in transient is at least 100, so the failed step ends with node voltages of kilovolts. ngspice then cuts the step by 8 and starts again from that last iterate, because its OSDI interface evaluates the devices at the previous iterate and not at a prediction from the accepted points, as the built-in models do on a new step. Junction currents at kilovolts overflow to NaN, and every smaller step starts from NaN down to the minimum step. This is why the stops followed the time-step sequence and why no option moved them for good.

The fix keeps every step short while gates switch. The fixture has a subcircuit, pace, whose source places a breakpoint every 2 ns for 32 ns after a given time, and every bench places one at each control edge. The four pulse samples that stopped at tt in a `signoff sim` of 20 samples on commit 3ceb232 (1, 6, 15 and 17) run to the end with it and give 0.11 to 0.54 % net charge. With the steps at the edges bounded, the maximum step of the pulse bench went from 50 to 200 ns, which changed no figure of sample 1 by more than 0.001 percentage points and took its CPU from 72 to 46 s.

Restarts of the amplitude walk
------------------------------

After a stop the walk starts a new run at the first unfinished step, from its own operating point. With the present circuit that operating point, at a nonzero code with a phase on, was found only through ngspice's transient fallback (tt samples 1 and 2 at steps 84 and 40, and at each of the three steps before them), which the bench refuses. Starting the restart from the state of the stopped run, as a complete nodeset, did no better. A restarted run now holds code 0 for one step in the phase of its first step, where the operating point converges as it does at the start of the walk, and then applies the code. Both samples then gave their DNL, 0.127 and 0.131 LSB, with one restart each (`signoff sim signoff/hamstim.toml linearity --corner tt --samples 2`), at 307 to 316 s a run on a machine loaded with other runs. In the CI sign-off run of c57e8d5 that was not enough: of the first 20 tt samples 11 gave no value, some because a restarted walk stopped again at the same code edge until its twelve attempts were used up, some because the very first operating point at code 0 came only through the transient fallback. The walk now gives up after four runs, or at once when a restart stops before its first step is measured, and the DNL row stays open.

Overshoot at low codes
----------------------

At code 16 the cathodic phase starts with a 10.7 % overshoot (tt, pulse bench at code=16), against 0.5 % at full scale. While S_C is open the polarity mirror's output node NOUT floats up towards VDDA, and when the phase starts its charge runs through the 480 um output cascode into X and is copied eight times to the electrode. At full scale that charge is small against the phase current. The low-code rows gate nothing, and the net charge at code 16 is 0.14 % at tt.

Finger-level extraction too slow for the whole-circuit benches
--------------------------------------------------------------

Magic extracts every finger of the core as a device of its own: 787 MOS devices against 129 in the schematic, plus 228 wiring capacitors. The pulse bench at tt took 3 min 22 s with that netlist against 1 min 17 s on the schematic. layout/pexmerge.py sums the fingers that share their four nets, length and finger width back into the schematic's devices, each with the schematic's finger count and the sum of the drawn junction areas and perimeters, and keeps every capacitor. Fingers that the schematic does not have must be shorted dummies, or the merge fails. signoff/hamstim.toml simulates that netlist (`extracted`), and the pulse bench at tt took 63 s a run with it.

Bench values lost between operating points
------------------------------------------

The first core gain bench printed no figure, because each `op` in ngspice's control language starts a new plot, so a vector computed after one operating point is gone after the next. Each gain is now kept in a control variable with `set`. The mirror and bias generator block benches make their vectors before the first analysis, so that they land in the constant plot.

Geometric bench without a netlist
---------------------------------

The first rule bench of signoff/core.toml gave no value, because a command bench that never reads $SIGNOFF_NETLIST is taken as not measuring the circuit. layout/rules.py now takes `--netlist $SIGNOFF_NETLIST` and fails unless that netlist defines the GDS's top cell.

Trim units clustered by group
-----------------------------

The first placement of the 62 trim units went out from the centre by radius and filled each slot with the group furthest behind its share. Most of the reference copies ended up on one side and most of bit 4 on the other, so the groups did not share a centroid. Units now take point-symmetric pairs of slots, so every group's centroid is at the array's centre.

Sign-off CPU time
-----------------

The whole `bash .ci/run` (tests, layout, extraction, both sign-offs, flow) must take at most 200 core-minutes, so that a CI machine of 2 cores finishes inside its 120 minutes. The table gives each bench's runs and CPU a run, the median over the run folders of the CI run of commit 0b62922 (`bash .ci/run` on a clean clone with an empty HOME on an otherwise idle machine of 8 cores, 44.8 minutes; tools/benchcpu.py on its build/signoff/hamstim). The last line is the user and system time of the whole script as bash's `time` gave it (18338 s and 206 s), which CI's log also prints. That run took 309.1 core-minutes and misses the 200, and the item stays in signoff/pending.

Its circuits and benches are those of the CI runs of 1242b12 and 0d89d3a (181.9 and 182.6 core-minutes) and of 924f220 (253.1 core-minutes, 37.3 minutes), and the sign-off's spec/values.csv of the runs of 924f220 and 0b62922 are byte for byte the same. The datasheet table written again from the run of 924f220 differs from the committed one only in its first line. The two runs on this machine, one after the other with nothing else running, differ by 22 % (a nominal DNL walk at tt took 89.6 and 102.7 s and wrote the same steps), against the 0.4 % of the two runs of 1242b12 and 0d89d3a on the machine before. Against 0d89d3a each bench's median CPU a run is 35 to 85 % higher in the run of 0b62922. The CPU for the same work thus moves with the machine: this one reports AMD EPYC at 2.45 GHz and little steal time (about 15 s over the second run), and its speed was not measured against the earlier machine's. The CI runs of 4ebb522 and 85989d1 took 208.8 and 215.6.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU a run
     - core-minutes
   * - linearity
     - 60
     - 106 s
     - 109.2
   * - model
     - 18 and 3 fault reruns
     - 102 s
     - 36.0
   * - compliance
     - 63 and 3 fault reruns
     - 31 s
     - 35.1
   * - pulse
     - 72
     - 24 s
     - 29.9
   * - leakage
     - 240
     - 6.6 s
     - 25.5
   * - detector
     - 61
     - 25 s
     - 25.4
   * - trimstep
     - 60
     - 23 s
     - 25.4
   * - vdddloss, misuse, cosim, shortres, quiescent
     - 11
     - 8 to 160 s
     - 16.0
   * - sign-off runs read
     - 
     - 
     - 302.7
   * - tests, layout, extraction, flow, sequencer, faults' patching (no CPU line in their folders)
     - 
     - 
     - 6.4
   * - whole `bash .ci/run`
     - 
     - 
     - 309.1

KLU, the production trim at its three measurements and the misuse deck's truncation test ("Solver work of the sign-off") cut the CPU, and the steered polarity mirror and the trim bias units added devices to every run. The CI runs of 1242b12 and 0d89d3a agree within 0.4 %; there the DNL walks took a median of 60 s, the model runs 55 s and the pulse runs 16 s. The same circuit's runs were about 15 to 20 % cheaper again in the CI run of 1b1760b, which failed on the compliance and DNL runs mended since (50, 48 and 13 s), for a cause not found. On the machine of the runs of 924f220 and 0b62922 the whole run needs a quarter to a third less CPU to stay inside 200 core-minutes with its noise. The DNL walk is bounded by the level shifters' flips at its 127 code edges, the leakage and trim-step benches by one parse of the deck an operating point, and the model bench by its held-output run and the transistors' pulse.

Operating points with the amplitude loaded
------------------------------------------

With the dump load in place, an operating point with the amplitude code loaded and no phase selected is hard to find: in the CI sign-off run of c57e8d5 the first operating points of the pulse bench came only through the transient fallback or not at all in several samples, and in work-area runs the misuse and supply-loss benches found none at fast_hot. The pulse, compliance and misuse benches now load the amplitude 1 to 2 us after the start, as the sequencer will, and start from nodesets written by tools/nodeset.py; the pulse bench's nominal runs and the misuse bench at tt and fast_hot then run to the end. The supply-loss bench now does the same: it loads the amplitude at 3 us, 2 us before the phase, from a generated nodeset, and at fast_hot it gives 0.022 nC after the trip and 0.006 nC at power-up (`signoff sim signoff/hamstim.toml vdddloss --corner fast_hot --samples 0` on the cells of commit 5b6a17e). It keeps backward Euler, because with gear2 it still stops at the trip (25.1 us at fast_hot): the trip follows a slow VDDD ramp, so no pacing source can sit at a known time, and backward Euler's larger error estimate keeps the steps short there. A run takes about 210 s.

Operating points away from the corners' own supplies
----------------------------------------------------

The nodesets of tools/nodeset.py were a quadratic in VDDA through the three corners, so at tt with VDDA at 3.0 V (the full-scale rows) they gave the slow_cold solution. The compliance bench's operating point then failed gmin stepping and needed source stepping, about 25 s of its 56 s a run. The generator now solves each bench at the three corners and at 3.0, 3.3 and 3.6 V each, and writes every node as a quadratic in VDDA whose coefficients are quadratics in VDDD, which tells the corners apart. The same compliance run at tt, 3.0 V converges at once and takes 35 s (`signoff sim signoff/hamstim.toml compliance --corner tt --samples 0`).

Shorter compliance run
----------------------

The compliance bench holds ELEC with a source, so the phase current settles within about a microsecond, not within the electrode model's time constants. Its phases were 20 us long. They are now 6 us, measured over their last 3 us, with the same sequence (amplitude, cathodic at -0.9 V, anodic at +0.9 V, cathodic at -0.95 V), and the run is 25 us instead of 75 us. At tt, 3.0 V, nominal, the full-scale error is 0.408 % against 0.407 % before.

Parallel devices as kit multiples
---------------------------------

The DAC's units (63), its reference strings (three of three) and the polarity mirror's two arrays (12 each) were separate instances, so that each drew its own mismatch. The kit's MOS subcircuit scales its threshold and current-factor mismatch by 1/sqrt(m), which is the spread of m independent devices in parallel, so each group is now one kit device with m (a bit of 2^k units, the reference string with m=3 on each device, the mirror sides with m=12). Only the small absolute width and length draws (3 nm) are not averaged, which makes the groups slightly more pessimistic. The whole circuit lost 85 of its 590 MOS instances, and every whole-circuit run its share of load time. The planted fault of the polarity mirror now sets m=11 on the output side.

Polarity block bench at the crossings
-------------------------------------

The polarity block bench took its figures from operating points at cathodic full scale, anodic full scale and idle. At slow_cold with 3.6 V and at fast_hot with the passives at their worst case, no operating point was found at full scale. The bench is now one transient from the idle operating point through the same states (amplitude at 1 us, cathodic, dump, anodic, idle), with step pacing at each edge, and reads its figures at the end of each state. At those two crossings the output cascode keeps 70 and 78 mV above saturation (`tools/runblock.sh polarity slow_cold_3v6` and `fast_hot_wcs`). The off-state current into X is read 10 us after the amplitude is cleared, while the mirror gate is still rising, so it reads 10 to 14 nA there, not the settled value of an operating point.

Parse time of the operating-point benches
-----------------------------------------

The leakage and trim-step benches need one parse of the deck for every operating point, because ngspice starts each op from the nodesets alone and a trim code change must bring its latch states with it. Profiling a leakage run at tt (sample 1, 0 C, 3.0 V) and a trim-step run (sample 1) in scratch copies of their `signoff sim` folders gave 1.5 to 1.7 s a parse on a quiet machine (3.0 s under load) against 0.55 to 0.86 s an op of 13 to 18 Newton iterations. The expanded deck has 68,722 lines, because every instance of the kit's MOS subcircuit brings the kit's parameter file with it. Several ways to reuse a solution were tried: a second op in one session (3,100 to 6,500 iterations), a `dc` sweep continued with `alter` and `resume` across a trim code change (gmin or source stepping at each change), nodesets left off the trim-dependent nodes, and several circuits loaded at once (the second load drops the first one's paused sweep). None was faster than a fresh parse, so a leakage run takes 13 to 15 s and a trim-step run about 23 s, which is what keeps these benches above their share of the CPU budget.

Detector bench under gear2
--------------------------

Under backward Euler the detector bench took 9982 Newton iterations a run (tt sample 1). Four fifths of its 1893 time points lay in six windows of 50 to 100 ns around its switching events, with steps down to 1 ps and 1392 rejected steps. Under gear2 the run stopped with "timestep too small" at a shifter flip, at 28.3 us with the bench's 500 ns maximum step and at 27.6 to 28.1 us with 100 and 200 ns (tt sample 1). This is the diverged-iterate stop described above, but the latches and the detector's inverters switch at times that the sample sets in the slow VDDD ramps, so pacing at fixed times cannot reach them.

The bench now runs under gear2 with seven step limiters. Each is a 1 nF capacitor that a behavioural source holds at exp((v - VDDA/2)/0.15 V) of a watched node: SET and SETB of the CATH and SHORT shifters, and DET, PRAW and ABSENT of the detector. The truncation test on its charge bounds how far the watched node moves in one step, and a limiter adds no time points while its node is still. The sources start from zero over the first 100 ns, so they take no part in the operating point. With a width of 0.35 V, tt sample 1 still stopped at the CATH flip, and with limiters on SETB alone tt sample 12 stopped there, where SET moved 90 mV a step. A run now takes 4737 iterations and 1167 time points (tt sample 1), about 24 s against 52 s for the old bench on the same loaded machine (`signoff sim signoff/hamstim.toml detector --corner CORNER --samples 20`, each corner). The figures moved by less than 1 mV on every sample whose operating point converged with both benches. Over 20 samples the new bench gives at most 0.817, 0.876 and 0.745 V for VDDD present and at least 120, 76 and 153 mV of margin (tt, slow_cold, fast_hot).

Transient fallback raises the falling trip
------------------------------------------

A mismatch sample of the detector bench whose operating point is reached only through ngspice's transient fallback reports a falling trip about 10 mV higher than the same sample solved properly, so its margin is optimistic by that amount. At slow_cold, sample 10 gave 0.8012 V through the fallback and 0.7908 V converged, and sample 5 gave 0.8020 V converged and 0.8115 V through the fallback. Which samples fall back changes with the deck. A plain op of slow_cold sample 10 fails Newton, dynamic gmin and true gmin stepping and completes only by source stepping. In the fallback solutions the code-0 trim mirror sits about 0.19 V from its nodeset values, the guard's NAND stack nodes sit at 1.7 V instead of a few millivolts, and the detector's reference stack sits up to 0.3 V from its nodeset values (pulse bench, slow_cold sample 10). Leaving the reference stack's nodes out of the nodeset let that sample's op converge through gmin stepping, but every other run then needed gmin stepping too, so the nodesets were kept and the affected runs are listed in signoff/pending.

DNL walk paced at every edge
----------------------------

The DNL walk was stopped with "timestep too small" at code edges (tt sample 2 at steps 40, 64, 72 and 102, where it gave up), and each restart biased its first step, because that step started from code 0 and had not settled by its window: 0.090 LSB at tt sample 2, step 40, and 0.054 and 0.035 LSB at slow_cold sample 1, so that sample gave 0.127 LSB against 0.096 LSB from one unbroken walk. The first operating point at code 0 was also reached only through the transient fallback (tt sample 1) or not at all (fast_hot samples 1 and 2). The walk now places a pace at every control edge, with breakpoints every 2 ns for 16 ns instead of the fixture's 32 ns, because every breakpoint cuts the next step to a tenth of the one before and the 32 ns pace took about 80 of the 104 time points of a code step. Every cathodic run starts from benches/linearity_start.nodeset, written by tools/nodeset.py from benches/linearity_start.sp (`make nodeset-linearity_start`). Ten walks at tt, slow_cold and fast_hot (samples 1 and 2 of seeds 1 and 3, `signoff sim signoff/hamstim.toml linearity --corner CORNER --samples 2 [--seed 3]` on commit 5b6a17e with the walk's change) ran without a stop or restart, at 166 to 194 s of CPU a run, with DNL within 0.0006 LSB of the 32 ns pace. The 2 us step stays, because at step 32 (code 16 to 48) the current is still 0.013 LSB from its settled value 1.2 us after the edge (tt sample 2).

A DNL walk started from the fallback's solution
-----------------------------------------------

In the CI sign-off run of 13926e4 one walk of 60, slow_cold sample 14, gave no value: its first operating point, at code 0 in the cathodic phase, failed Newton, gmin and source stepping from the generated nodeset and came only through the transient fallback, which the walk refuses. Op decks cut from that run's deck failed the same way with the nodeset lacking the detector's reference stack or the trim mirror, but converged in 3.4 s with the fallback's own solution as the nodeset, so that solution is a true operating point that the generated nodeset (0.3 V off on those nA nodes) does not reach. The walk now stops a run as soon as ngspice reports the fallback, solves the start again from the fallback's node voltages as a nodeset, and walks from that nodeset only if the op converges without the fallback. Slow_cold sample 14 then gives 0.158 LSB, by hand on the CI run's header and netlist of that sample and again in the CI sign-off run of ed2b249, where all 60 walks give a value. The deck benches cannot do this within one deck, so their fallback runs stay listed.

Newton work of the DNL walk
---------------------------

In the CI sign-off run of f66cf1a a walk took 107 s of CPU, 42 % of the sign-off (architecture, "Sign-off within 200 core-minutes"). Copies of the tt walk cut off after one to sixteen code steps, with `rusage all`, show where it goes. A step without an edge (the first, at code 0) takes 21 time points and 40 Newton iterations. A step with an edge takes about 82 points and 356 iterations, of which 238 fall within the first 16 ns, 54 between 16 and 50 ns and 64 over the rest of the 2 us. Within those 16 ns the paced points take 2 to 3 iterations each, and the shifter's flip takes the rest: the truncation test holds the step there to 0.1 to 0.2 ns and rejects about a third of the steps tried, and each point needs about 10 iterations. With the pace cut to 4 ns, the rising flip alone took 229 of the step's 383 iterations. Every code edge needs its flip, so the pace decides little of the CPU.

A shifter whose input rises flips 6 to 8 ns after the edge starts at tt and 8.3 to 10 ns at slow_cold. One whose input falls flips 15 to 17 ns in (the latch's falling delay, see "Level shifters and VDDD detector at low VDDD"), and at the phase edges the guard opens the dump switch about 10 ns after the phase switch has closed. The rising amplitude edges are now paced for 8 ns, and the cleared bits and both phase edges keep the 16 ns pace. Run side by side at tt, so that both saw the same load, the walk went from 10400 to 9597 time points, from 43440 to 40902 Newton iterations and from 121.3 to 116.6 s of CPU. No walk below stopped or restarted.

.. list-table::
   :header-rows: 1

   * - run (`signoff sim signoff/hamstim.toml linearity`)
     - DNL before
     - DNL after
     - CPU before
     - CPU after
   * - tt, nominal
     - 0.04711 LSB
     - 0.04710 LSB
     - 153 s
     - 107 s
   * - tt, worst of samples 1 to 4 (sample 2)
     - 0.13032 LSB
     - 0.12983 LSB
     - 155 to 177 s
     - 106 to 117 s
   * - fast_hot, worst of samples 1 to 4 (sample 2)
     - 0.12340 LSB
     - 0.12380 LSB
     - 126 to 161 s
     - 97 to 114 s

The before runs are of commit 71694a9 and the after runs of this change, made one after the other in the work area (run folders /work/runs/walk/base_* and pace_*). The CPU of those runs follows the load of the machine, which fell between them, so only the side-by-side figures above measure the change. The LSB currents of every run agree to the 0.1 nA printed, and no step current moved by more than 0.001 LSB. Samples 1 to 4 at slow_cold also ran without a stop (worst DNL 0.13042 LSB, sample 2).

The first sixteen code steps at tt (nominal) measured the other options. A shift is the largest change of a step's window mean against the 16 ns pace with the walk's `trtol=40 chgtol=1e-13`.

.. list-table::
   :header-rows: 1

   * - walk deck
     - Newton iterations
     - largest shift
   * - 16 ns pace at every edge (before)
     - 5186
     - none
   * - no pace
     - 5649
     - 0.00004 LSB
   * - breakpoints at 2 to 8 ns only
     - 4246
     - 0.00005 LSB
   * - breakpoints every 1 ns for 8 ns
     - 4550
     - 0.00007 LSB
   * - a decaying exponential on a capacitor in place of breakpoints
     - 4431
     - 0.00011 LSB
   * - maximum step 1 us
     - 5044
     - 0.005 LSB (code 12)
   * - trapezoidal integration, breakpoints at 2 to 8 ns
     - 4354
     - 0.0023 LSB
   * - breakpoints at 2 to 8 ns, `trtol=200`
     - 3446
     - 0.0034 LSB (code 1)
   * - breakpoints at 2 to 8 ns, `reltol=1e-3`
     - 3001
     - 0.0036 LSB (code 1)
   * - 8 ns rising and 16 ns falling pace (kept)
     - 4845
     - 0.00005 LSB
   * - the same with `chgtol=1e-12`
     - 3292
     - 0.0034 LSB (code 1)
   * - the same with `chgtol=1e-12 trtol=10`
     - 3884
     - 0.0006 LSB (code 1)

Without a pace the steps into the flips are longer, more of them are rejected (176 against 130), and the iterations grow. Looser truncation or Newton tolerances cut the flips' iterations by a third or more, and they move the settled currents of the slow codes by a few thousandths of an LSB. The pair `chgtol=1e-12 trtol=10` raises the charge floor of the small logic nodes and tightens the test on the larger charges. It looked neutral on sixteen steps, but over whole walks it moved steps 32 and 48 (the bit 5 edges) by 0.0025 LSB and the DNL of tt sample 1 from 0.0958 to 0.0982 LSB. Against a walk with ngspice's own `trtol=7 chgtol=1e-14` (tt sample 1, steps 0 to 49) it left step 32 0.0105 LSB off, against 0.0081 LSB with the walk's options. That reference also shows that `trtol=40` leaves the bit 5 steps up to 0.008 LSB from a tighter solution, and 0.0015 LSB rms over the fifty steps.

Two shorter paces failed. With an 8 ns pace at every edge the tt walk stopped 15 ns into the CATH edge (127.915 us) and the slow_cold walk 17 ns into a falling edge of AMP0 (134.017 us), and both restarts came only through the transient fallback, which the bench refuses. With the cleared bits at 16 ns but ANOD at 8 ns, fast_hot sample 1 stopped 15 ns into the ANOD edge (127.965 us) and needed one restart (that run also carried `chgtol=1e-12 trtol=10`). The phase edges have kept the 16 ns pace since.

The pace alone left a walk at about 100 s on an idle machine, so the walk now runs with `trtol=200 chgtol=1e-12` in place of `trtol=40 chgtol=1e-13`. Over whole walks that costs accuracy that the sixteen steps above did not show, so it was measured against ngspice's own `trtol=7 chgtol=1e-14` on tt samples 1 and 2, the worst of the first four (`signoff sim signoff/hamstim.toml linearity --corner tt --samples 2`, run folders /work/runs/walk/lead_ref_tt_2 and lead_t200_tt_4):

.. list-table::
   :header-rows: 1

   * - tt sample
     - ngspice's limits
     - `trtol=40 chgtol=1e-13`
     - `trtol=200 chgtol=1e-12`
   * - 1
     - 0.0879 LSB, 194 s
     - 0.0958 LSB, 106 s
     - 0.1017 LSB, 60 s
   * - 2
     - 0.1219 LSB, 199 s
     - 0.1298 LSB, 117 s
     - 0.1361 LSB, 65 s

Both looser settings read the DNL high, by up to 0.015 LSB against a limit of 0.5 LSB, and the CPU of a walk falls to about a third of the reference's. Samples 1 to 4 at fast_hot gave at most 0.1294 LSB (sample 2) against 0.1238 LSB with the walk's former limits, at 59 to 65 s a run, with no stop or restart.

With the polarity mirror held between phases (an attempt since withdrawn) the tt walk stopped 30 ns after CATH fell (127.93 us, "trouble with node iref"), after the 16 ns pace had ended, because the steering switches and their select inverter were still moving, and the restart from step 64 needed the transient fallback, which the bench refuses. Both phase edges got a 64 ns pace, which stays. The tt walk (nominal) then ran through in 73 s, and samples 1 to 3 at slow_cold and fast_hot in 63 to 66 s each, without a stop (worst DNL 0.1645 and 0.1551 LSB). The walk's former limits, `trtol=40 chgtol=1e-13`, also ran through at tt, in 111 s.

On the circuit without the steering, tt sample 5 stopped at 136.007 us ("trouble with node iref") under the looser limits, and its restart from step 68, an anodic run with no nodesets, reached its operating point only through the transient fallback, which the bench refuses. A restart whose operating point needs the fallback is now solved again from the fallback's node voltages, as the first operating point is, and runs only from a converged one. Samples 1 to 5 at tt then gave a value each (sample 5: 0.0810 LSB with one restart, 109 s; `signoff sim signoff/hamstim.toml linearity --corner tt --samples 5`). In the CI run of 10ff3aa the walk of tt sample 8 stopped at step 16 and its restart stopped again before that step was measured, so a restart now runs under the former limits, `trtol=40 chgtol=1e-13`, which no walk has stopped under since the edges were paced. Tt sample 8 then gave 0.0710 LSB with one restart (96 s), and sample 5 0.0806 LSB (`signoff sim signoff/hamstim.toml linearity --corner tt --samples 8`).

Model trim curvature that the probes cannot see
-----------------------------------------------

The model's first trim term was offset + step * t + bow * t * abs(t), fitted from the zero-amplitude currents at trim codes -16, 0 and +16. That curvature is odd in the code, so the two probes measure step and curvature only as one sum and the fit put the whole difference in the curvature (tests/test_model.py, first run). The curvature term is now even, bow * t^2, which the three probes separate and which describes the difference between the two halves of the sign-and-magnitude trim.

Model without its phase edges
-----------------------------

The first model had one lag for every edge, which keeps a phase's charge, while in the transistors the cathodic phase loses about 70 ns at its start and both phases give back about 30 ns at their end (model bench's held run, tt). The model's net charge therefore missed the transistors' by 0.097, 0.068 and 0.137 points at tt, slow_cold and fast_hot (`signoff sim signoff/hamstim.toml model --corner CORNER --samples 0`). Each phase enable now has a start lag and an end lag measured from the held run's edges at full scale, and the same runs give 0.031 points at tt. Over five mismatch samples at each corner the difference is at most 0.052 points (`--samples 5`).

First operating point of the model bench
----------------------------------------

The model bench first solved the zero-amplitude current at trim code -16 and at the corner's own supply and temperature, from the typical table. At slow_cold samples 1 to 3 and fast_hot samples 1, 2 and 4 that operating point came only through ngspice's transient fallback or failed (`signoff sim signoff/hamstim.toml model --corner CORNER --samples 5`). The bench now starts as the leakage bench does, at code 0, 3.3 V and 27 C, and moves from that solution to the corner and to the other codes. All fifteen sampled runs then gave their value.

Element names in the library session
------------------------------------

The DC sweep of the current forced into X failed with "current source named IIN is not in the circuit", although the deck held it. Through ngspice's shared library the `dc` command matches element names only in lower case, while batch ngspice takes either. The bench sweeps `iin`, and reads the sweep as `i-sweep`.

Second harmonic of the closed form at small drive
-------------------------------------------------

The elliptic form of the second harmonic has the bracket (2 - m)E(m) - 2(1 - m)K(m), which is of order m^2 and cancels at small drive: against quadrature with mpmath its error was 4e-8 at x/I = 0.01 and 1.3 % at x/I = 0.001 (a check run by hand, not kept). Below m = 1e-3 the closed form takes the same function from its hypergeometric series, 2F1(1/2, 3/2; 3; m). The first tests of the measurement code also passed a result 6e-6 off, because pytest's approx adds an absolute tolerance of 1e-12 and the currents in those tests are of that order; they now compare with no absolute tolerance.

Unknown inputs in the sequencer's macro model
---------------------------------------------

In Icarus, `$isunknown` on a concatenation returned 1 for known values, so the first run of the sequencer testbench flagged hundreds of unknown control inputs. The macro model tests for unknowns with a reduction XOR compared against 1'bx. The same run missed 12 pulses whose net charge was negative, because the tolerance was scaled by the signed expected charge; it now scales with its magnitude.

Hold repair of the sequencer in the flow
----------------------------------------

The flow stopped in clock tree synthesis with RSZ-0060 (the buffer limit reached): with a hold margin of 0.2 ns and input delays counted from the ideal clock, 92 endpoints needed hold repair and 119 buffers were added. The port budgets now count from the mean clock arrival at the registers, timing is repaired after the tree is built (SKIP_CTS_REPAIR_TIMING with a POST_CTS_TCL), and the hold margin is 0.05 ns, which needs 8 hold buffers after the tree and 9 after global routing (`signoff sim signoff/hamstim.toml flow --corner tt`). OpenROAD 26Q2 has no `report_worst_slack -corner`, so the slack is read in one session a corner with only that corner's Liberty loaded.

Clock of the d_cosim pulse
--------------------------

The first d_cosim pulse clocked the sequencer from a 10 MHz pulse source with 10 ns edges, through 1 kohm into 2 fF pin loads, and took 698 s against the bench-source pulse's 29 s at tt (`signoff sim signoff/hamstim.toml cosim --corner tt --samples 0`, and the same for pulse). Each period sets four breakpoints, after each of which ngspice cuts the step to a tenth, and the pin loads brought the clock nodes into the truncation control. A sine clock with the pulse bench's 200 ns maximum step missed clock edges, because the bridge reads its input only at time points. The clock is now a sine whose rising edge crosses VDDD/2 1 ns after each 100 ns mark, with a 30 ns maximum step and no pin loads, and a run takes 130 to 145 s at tt with every phase width an exact number of cycles. ngspice lowers trtol from 7 to 1 in any circuit with an XSPICE device; setting it back (`set xtrtol=7`) gave 146 s against 129 s and the same figures, so the default was kept.

Bench nodes left out of the nodesets
------------------------------------

tools/nodeset.py wrote nodesets for the nodes of the circuit under test only, and IREF, the gate of the DAC's reference string, is a node of the bench. In the CI sign-off runs slow_cold samples 10 and 14 of the pulse and compliance benches and sample 5 of the detector bench reached their operating point only through ngspice's transient fallback. Op decks cut from `signoff sim` runs of those samples (the run's deck with its transient replaced by an op) failed the same way: detector sample 5 failed Newton and both gmin steppings and completed by source stepping (31 s), pulse sample 14 failed source stepping too and came through the fallback (35 s), and pulse sample 10 needed dynamic gmin stepping (16 s). With one more nodeset, IREF at 0.942 V from a converged neighbouring sample, all three converged at once in 2.1 to 3.2 s. The generator now writes every node of the operating point, the bench's own included, except the pacing sources' and those that a voltage source holds against ground.

The generator failed on the supply-loss bench at slow_cold and 3.0 V, where Newton, gmin stepping, source stepping and then the fallback ("timestep too small") failed from nothing. Started from the slow_cold 3.3 V solution it failed the same way, because that solution held the rails and every node near them 0.3 V above the new supply, and a nodeset on a source-held node fights the source. The generator now solves the three corners at 3.3 V from nothing and every other point from its corner's 3.3 V solution scaled by the ratio of the supplies, which converged at once (1.5 s). A point whose start fails is solved again from nothing, and one reached only through the fallback is solved again from the fallback's values, as before.

With the regenerated nodesets, 20 samples at slow_cold of the detector bench (`signoff sim signoff/hamstim.toml detector --corner slow_cold --samples 20`) reached every operating point by Newton alone, with the transient fallback switched off (below). The margin is at least 75.9 mV (sample 10) and VDDD is reported present at 0.876 V at worst. Sample 5, which had given a falling trip of 0.8115 V and a margin of 97.7 mV through the fallback, now gives 0.8014 V and 87.5 mV. The pulse and compliance benches over the same 20 samples also converged by Newton alone and met every row (net charge at most 1.30 %, full-scale error at most 1.73 %), and the misuse and supply-loss benches did at slow_cold and fast_hot without mismatch.

Transient fallback switched off
-------------------------------

ngspice arms its transient fallback at start-up with `optran 1 1 1 100n 10u 0`, so an operating point that Newton, gmin stepping and source stepping all miss is replaced by the state after 10 us of transient. The deck benches now have `optran 1 1 1 0 10u 0` among the [spice] init lines of signoff/hamstim.toml. The first three arguments keep Newton, gmin stepping and source stepping, and a step size of 0 disarms the fallback, so such an operating point ends the run with ngspice's error that the operating point could not be simulated, and the run is void. The command benches keep the fallback but treat its "Transient op started" and "Transient op finished" lines as errors (hamstim/ngspice.py), so a run that needs it fails, except that the DNL walk still solves such a first point again from the fallback's node voltages and walks only from a converged one. tests/test_fallback.py holds a deck whose node is held by a capacitor alone, which only the fallback solves: a library session refuses it, and batch ngspice with the deck benches' init lines reports the failed operating point and never starts the fallback.

Leakage bench carried to its condition by a dc sweep
----------------------------------------------------

Each leakage run solves the trim search at 3.3 V and 27 C (five to seven codes) and then the trimmed code and code 0 at its own supply and temperature, every one as a fresh parse of the deck with its own nodeset. Measured in one library session at tt (sample 1, scratch folder), a `source` of the deck took 1.0 to 1.9 s and an op from the nodesets 0.44 s, while a further point of a dc sweep took about 0.04 s, because a sweep starts each point from the one before. Every op and every new analysis starts from the nodesets alone:

.. list-table::
   :header-rows: 1

   * - way to reuse the session
     - result
   * - second op of a deck without nodesets
     - 17 s, dynamic gmin stepping: the op starts again from its junction initialisation, not from the last solution
   * - op at a new code with the code-0 nodesets
     - 11 s (code 1) and 19 s (code 16), gmin stepping
   * - dc sweep of one trim input from 0 to 1.2 V in 0.1 V steps
     - no convergence where the level shifter's latch flips, then the transient fallback
   * - `reset` in place of a new `source`
     - 0.77 s against about 1 s, and the nodesets stay those of the parse

A code change therefore still needs a parse of its own, so the trim search keeps one parse a code. What changed is that every code solved at the trim condition is carried on to the run's condition by a dc sweep of VRET and the temperature (VDDA is now a behavioural source at twice the return voltage, so the one sweep moves both), and the trimmed and untrimmed currents at that condition come from those sweeps instead of two more parses. All figures are as printed before, in `signoff sim signoff/hamstim.toml leakage --corner tt --samples 0` and `--corner fast_hot --samples 2 --at temp=70 --at vdd=3.6`, and in the trim-step bench at tt nominal and fast_hot samples 1 and 2, which shares the deck. The CPU of a leakage run went from 7.7 and 8.9 s to 5.9 and 7.4 s at fast_hot, and stayed at about 5 s at tt nominal, where the run's condition is the trim condition. The trim-step bench took 16.3 to 16.5 s a run against 17.2 s, within the machine's load, because all its codes are at one condition. Neither bench reaches 3 s a run. tools/typical_op.py writes benches/typical_op.csv from the same deck, and was run again. In the CI run of a794c0a the sweep's step from 27 to 0 C at slow_cold reached no operating point without the transient fallback in 38 of the 40 runs at 0 C, and those runs took up to 118 s, so the bench is back to one parse for every operating point, at its own condition, as before. In the CI run of 10ff3aa the trim-step bench's op at one trim code of slow_cold sample 12 came only through the fallback, which the session refuses. The leakage and trim-step benches now solve such a point again from the fallback's state and keep it only if that converges without the fallback, as the DNL walk does, and that sample then gave all its figures (`signoff sim signoff/hamstim.toml trimstep --corner slow_cold --samples 12`).

Polarity mirror held between phases, withdrawn
----------------------------------------------

This first attempt at the phase start was built and measured, then withdrawn after the CI run of a794c0a (last paragraph), so the circuit is again the one described before it. It is kept because the next attempt starts from it.

While S_C was open the polarity mirror carried no current, and its common gate MIN (about 10 pF of gate) sat near VDDA. At each cathodic start the DAC current had to slew MIN about 0.55 V down, and D jumped 0.4 V as S_C shared its charge, so the electrode current overshot at low codes: 12.1, 9.2 and 10.0 % at code 16 at tt, slow_cold and fast_hot, against 0.57, 0.40 and 0.89 % at full scale and none at code 4 (`signoff sim signoff/hamstim.toml pulse --corner CORNER --samples 0 --at code=4,16,63` on the cells of commit 71694a9, runs before_tt_codes, before_slow_cold_codes and before_fast_hot_codes in the work area).

The dump switch S_D tied D to MIN instead of to a diode load, so the DAC current runs through the mirror input whenever AMP is loaded and MIN stayed at its cathodic level. The mirror output no longer ended on X but on a node STEER, which a 320 um switch joins to X in the cathodic phase, and a second 320 um switch joins to a load OL at every other time. OL is a copy of the core's PMOS common-gate device (224/0.5 um, gate on VBP, own well), so at the same current it sits where X sits in the cathodic phase, and the overlap of the two switches moves neither node. The load switch is driven by an inverter from SCB, so it opens only after the output switch has closed and closes before it opens. VBP got a 2.6 pF MOS capacitor to VDDA (see the entry on VBP below). With AMP at full scale and no phase, VDDA carried twice the DAC current, once through the mirror input and once through its output into the load.

Over 20 mismatch samples at full scale the overshoot is at most 0.56, 0.59 and 0.42 % at tt, slow_cold and fast_hot, and at codes 4 and 16 it is 0 % at every corner (nominal), with the full-scale nominal at 0.34, 0.28 and 0.30 % (`signoff sim signoff/hamstim.toml pulse --corner CORNER --samples 20`, runs final_pulse_tt, final_pulse_slow_cold and final_pulse_fast_hot in the work area). The full-scale rise was 19 to 20 ns against 64 to 100 ns. At tt, sample 13 reached no operating point: Newton, gmin and source stepping and the transient fallback all failed, from the new nodesets and from the old ones, so the tt figure covers 19 samples and that sample stays a failing run (see the entry on operating points below). The output switch's gate charge lengthens the cathodic phase by about 40 ns at full scale and 110 ns at code 4, so the net charge moved from 0.45 to 0.72 % at code 4 at tt and from 1.31 to 1.50 % at fast_hot. Over mismatch the full-scale net charge reaches 1.76, 1.81 and 1.69 % (tt, slow_cold, fast_hot), against 1.36, 1.30 and 1.32 % in the CI sign-off run. The new devices change every later device's mismatch draw, so the samples are not the same ones, but about 0.1 points of the rise is the longer cathodic phase. The polarity block bench gives the mirror output and its cascode 344 and 61 mV above saturation at slow_cold (3.0 V), the output switch 8 mV of drop there, MIN within 0.01 mV and STEER within 3.5 mV of their cathodic levels in the dump, and STEER rises at most 132 mV at either end of the cathodic phase. The steering switch leaves no measurable channel current in X at zero amplitude (below 1e-13 nA at fast_hot, 70 C), and the mirror output no longer ends on X at all (`tools/runblock.sh polarity CORNER` at tt, slow_cold and fast_hot). At fast_hot_3v0 the block bench reached no operating point. The other rows hold in the runs made here: the trimmed zero-amplitude current is at most 17.6 nA and the untrimmed one 149 nA (fast_hot, samples 1 and 2, 0 and 70 C, 3.0 and 3.6 V), the full-scale error at 3.0 V is 0.16 % at slow_cold, the idle supply current 11.9 uA at tt, and the planted fault with eleven output devices still gives 8.0 % full-scale error at tt (runs final_leakage_fast_hot, final_compliance_slow_cold, final_quiescent_tt and fault_compliance_tt). The pulse bench still makes 72 runs in a whole sign-off, because the sampled overshoot row shares its runs with the charge-balance row and the low-code row with the low-code charge row, and its runs took a median of 17 to 19 s of CPU against 20 to 26 s before the change (same machine, nominal runs at codes 4, 16 and 63). A plot of the cathodic start at code 16 and full scale, the attempt's cells against those of 71694a9 (tools/phase_start.py of commit 52fbf4b, tt, extracted core), gave 12.2 % before and 0.0 % after at code 16 and 0.6 % and 0.2 % at full scale; the plot and its tool were not kept, because the attempt was withdrawn.

Polarity output steered into D
------------------------------

The first cut of the fix steered the mirror output into D in the dump, through a 30 um switch driven by SDB, so that the mirror input and output each carried half of the DAC current. The make-before-break overlap of the two output switches then joined X to D and through S_D and S_C to MIN, which at code 4 sat 0.41 V above the idle level of X. At the cathodic start X rose 0.13 V above its settled level and the current overshot 275 % at code 4 (tt), while code 16 gave 0 % and full scale 0.33 % (run wip1_tt_codes). The output now runs into a copy of the common-gate device, which holds it at the level of X.

Output load switched by SDB
---------------------------

With the load in place but its 320 um switch still driven by SDB, the overshoot was 0, 0 and 0.28 % at codes 4, 16 and 63 (tt, run wip2_tt_codes). The switch's gate loaded the dump select's weak pull-up, so the dump opened 100 to 150 ns after a phase switch had closed instead of about 10 ns. The anodic phase started 80 ns late (anodic width 49.92 us against 49.99 us), and in the anodic phase STEER floated up to VDDA and fell 1.2 V when the dump closed, which pulled VCASM down 0.7 V through the output cascode's gate. The load switch now has its own select from an inverter on SCB and stays closed in the anodic phase, so STEER never floats.

VBP without a hold capacitor
----------------------------

Without the capacitor on VBP the bias replica's 0.5 uA could not hold VBP against the gates of the common-gate device and of the output load: at a cathodic start VBP rose 0.53 V with X, and the overshoot was 16.9 % at code 16 and 3.9 % at full scale, while the code-4 run stopped with "timestep too small" at the anodic start (tt, run wip3_noxcbp_tt_codes). With 1.3, 2.6 and 5.2 pF each run gave 0 % at codes 4 and 16 (runs wip5, wip4 and wip2). The capacitor is 2.6 pF, twice what was needed at tt.

Operating points from nothing with the steering load
----------------------------------------------------

At zero amplitude MIN, D, STEER and OL are held only by leakage. With the steering load, tools/typical_op.py found no operating point from nothing at 27 C (3.0 and 3.3 V), and tools/nodeset.py none at fast_hot, 3.6 V for the pulse bench and at any supply of tt for the compliance bench: gmin and source stepping failed and the transient fallback ended in NaN. Both generators now solve such a point again from the converged point nearest in supply, and tools/nodeset.py last from the bench's present nodesets, which lack only the new nodes. With the bench's own nodes such as IREF in the nodesets as well ("Bench nodes left out of the nodesets"), the supply-loss bench still found no operating point at slow_cold, 3.3 V, from nothing or from its nodesets of the circuit before the change, but converged at once from the pulse bench's new nodesets, whose first state (zero amplitude, no phase, VDDD present) is the same. tools/nodeset.py now takes other benches' nodesets as a last start (`--start`, which `make nodesets` gives the pulse bench's). With the nodesets written this way pulse tt sample 13 reaches its operating point and gives 0.44 % overshoot and 0.91 % net charge (`signoff sim signoff/hamstim.toml pulse --corner tt --samples 13`). The polarity block bench at fast_hot_3v0 still reached no operating point, so that crossing was unmeasured.

In the CI run of a794c0a (`bash .ci/run` on a clean clone with an empty HOME, 2026-12-26) the steered mirror met its own rows, but without the transient fallback 46 whole-circuit and operating-point runs reached no operating point: the leakage bench at slow_cold and 0 C (38 runs, in the dc sweep of VRET and temperature), the trim-step bench at slow_cold (4), the pulse bench at slow_cold sample 18, the shortres bench at tt and one more corner, and the DNL walk at tt sample 7 (a stop at 144 us, "trouble with node iref", then a restart whose operating point needed the fallback). At zero amplitude MIN, D, STEER and OL are held by leakage alone, so every operating point of the idle state hangs on nA-level nodes. The leakage and trim-step runs also took up to 118 s each and brought the whole CI run to about 235 core-minutes. The steering, its load and the VBP capacitor were therefore taken out again, with the nodesets of the circuit before them. On that circuit the shortres bench at every corner, the leakage bench at slow_cold, 0 C and 3.0 V (samples 1 and 2), the trim-step bench at slow_cold (samples 1 and 2), the pulse bench at slow_cold (samples 1 to 18) and the DNL walk at tt (samples 1 to 7) reached every operating point without the fallback (`signoff sim`, runs in the work area). The next attempt needs a defined current in the idle path, for example a bleed of a few tens of nA from D, before the steering can return.

Trim span and the stretch target
--------------------------------

The trim-step bench measured only the local steps within 8 codes of zero, so nothing held the span of the trim, which the specification gives as 2 uA a side. It now measures I(+31) - I(0) and I(0) - I(-31) in the same run, and an own row, trim_span, bounds the worse side at 2 uA within 5 % over 20 samples at every corner. At twice the diode's length the trim bias gave about 2.09 uA a side at tt. The bias devices were drawn 3 % longer (l = 10.3 um, 2.06 times the diode's length), which centres the span between the corners: in the CI run of 4ebb522 the worst side is 4.81 % at tt and 4.42 % at slow_cold, but 5.11 % at fast_hot sample 10, one of 60 values over the 5 %, so the row is listed as unmet.

That change was also the first attempt at the stretch target of 50 nA for the trimmed zero-amplitude current, because a shorter step lowers half the local step that the trim leaves. It changed nothing at the worst value. Fast_hot sample 11 still trims to code 0, with 31.5 nA left at 27 C and 3.3 V, which a smaller step does not reach while that residual stays under half a step, and its drift of 19 nA to 70 C and 3.6 V gives 50.25 nA against 50 nA (CI run of 4ebb522). The stretch needs a smaller residual at code 0 or less drift, for example trim units whose local steps near zero are at most about 62 nA, and stays listed.

Trim span set by a count of units
---------------------------------

With the bias devices 3 % longer (the second attempt), trim_span still missed at fast_hot sample 10, 5.11 % in the CI run of 4ebb522 and 5.109 % again in a run of commit 85989d1 here (`signoff sim signoff/hamstim.toml trimstep --corner fast_hot --samples 20`). Two things added up. Without mismatch the span lay above 2 uA at every corner, with its worse side 1.36 % over at tt, 0.74 % at slow_cold and 1.98 % at fast_hot (`--samples 0`). Over the 20 samples at fast_hot its sigma was 30 nA (1.5 %) on the positive side and 34 nA (1.7 %) on the negative side. The spread between the corners does not come from ITB, which the biasgen block bench gives as 0.4891 to 0.4896 of the diode's 512 nA at the three corners. It comes from the core, where the span per unit of ITB runs from 8.04 at slow_cold to 8.12 at fast_hot. The spread over samples came largely from the bias copy. The VCASP diode and the two bias devices were 0.5 um wide and about 5 um2 each, so the kit's 3 nm width draw per instance was 0.6 % of each device's current on its own, and their threshold mismatch of about 2 mV each added roughly as much.

The diode and ITB are now built from one unit, a 2/10 um PMOS of four 0.5 um fingers. The diode is four units in series, so its W/L stays at 0.05, with 80 um2 of gate. ITB is a stack of 22 units, two positions of seven in parallel followed by eight single units, which has 0.483 of the diode's W/L. Its current is 0.484 of the diode's at every corner (247.7 nA at slow_cold, 248.0 nA at tt and fast_hot, biasgen block bench). The fingers are kept at the old width because the narrow-width threshold shift sets the diode's level. With 2 um fingers at the same W/L, VCASP came out 43 mV lower at tt. With 0.5 um fingers VCASP is within 6 mV of its old level at every corner (1.8257 V against 1.8210 V at tt), and VCASN within 5 mV. A first count with eight single units after one position of three (0.480 of the diode's W/L) put the mean of the two sides at -0.4 % at tt, -1.0 % at slow_cold and +0.1 % at fast_hot without mismatch, -0.44 % over the corners. The final count raises the span by 0.58 %.

The trim-step bench now gives the figures below (`signoff sim signoff/hamstim.toml trimstep --corner CORNER --samples 20`, commit 0762cb4). The nominal column is the `--samples 0` run. Every sample is monotonic.

.. list-table::
   :header-rows: 1

   * - corner
     - nominal span, positive and negative
     - positive span over 20 samples, mean and sigma
     - negative span over 20 samples, mean and sigma
     - trim_span, worst
     - largest step within 8 codes of zero
   * - tt
     - 2.0012 and 2.0042 uA
     - 1.9987 uA, 19.1 nA
     - 2.0052 uA, 21.9 nA
     - 2.805 % (sample 2)
     - 73.2 nA
   * - slow_cold
     - 1.9912 and 1.9928 uA
     - 1.9887 uA, 20.1 nA
     - 1.9940 uA, 23.3 nA
     - 2.635 % (sample 17)
     - 73.7 nA
   * - fast_hot
     - 2.0110 and 2.0153 uA
     - 2.0084 uA, 17.4 nA
     - 2.0159 uA, 19.8 nA
     - 3.081 % (sample 2)
     - 72.4 nA

The span's sigma is now 0.9 to 1.2 % a side. The rest is the share of the devices that the bias copy does not include (the output mirrors at their 0.5 uA input, the negative side's 1:1 mirror, the trim array and the branch sink against the DAC reference), which cells/biasgen.sp cannot change except for the sink.

The new devices change the mismatch draw of every device after them in the netlist, so a sample number no longer names the draw it named before. Without mismatch the trimmed zero-amplitude current is unchanged: 19.92 nA against 19.87 nA at fast_hot, 70 C and 3.6 V (code 1 in both), and 5.97 nA against 6.00 nA at tt, 27 C and 3.3 V (`signoff sim signoff/hamstim.toml leakage --corner CORNER --samples 0`, with `--at temp=70 --at vdd=3.6` at fast_hot, on 0762cb4 and on 85989d1). The stretch run `signoff sim signoff/hamstim.toml leakage --corner fast_hot --samples 11 --at temp=70 --at vdd=3.6` gives 42.90 nA at worst (sample 1, code 1), where 85989d1 gives 50.25 nA (sample 11, code 0). These are different draws, not a better design, so this change is not an attempt on the stretch target. The quiescent bench gives 11.93 uA at tt. The smallest saturation margin in the biasgen block bench is 325.6 mV at tt, 318.8 mV at slow_cold and 195.8 mV at fast_hot, against 329.1, 322.1 and 195.8 mV before. The tt and slow_cold margins fell by 3.5 mV because XS1's cascode sits on VCASN.

In the planted fault the last four single units of the stack have their source on VDDA, which gives ITB the diode's W/L. The model bench then gives a trim step of 133.6 nA at tt (`signoff sim signoff/hamstim.toml model --corner tt --samples 0` in a patched copy). The rest of the stack is left in place because every bench's nodeset names its nodes, and ngspice stops with a syntax error on a nodeset for a missing node. An earlier version of the patch removed those devices, and the model bench then stopped on that error.

With the steered polarity mirror merged as well, the CI run of 1242b12 gives trim_span at most 3.32 % at tt, 2.92 % at slow_cold and 3.59 % at fast_hot over 20 samples each, and the largest local step within 8 codes of zero is 72.7 nA. The stretch row for the trimmed zero-amplitude current is met in that run, 46.04 nA at worst over 240 values (fast_hot, 70 C, 3.6 V, sample 12, trimmed at code 0 with 31.0 nA left at 27 C and 3.3 V). Neither change aimed at it, and the local steps near zero are as large as before, so that margin belongs to the draws of this netlist rather than to the design.

Polarity mirror held between phases, with a keep-alive
------------------------------------------------------

While S_C was open the polarity mirror carried no current and its common gate MIN (about 10 pF) sat near VDDA. At each cathodic start the DAC current slewed MIN about 0.6 V down while D jumped as S_C shared its charge, so the current overshot 12.1 % at code 16 at tt, 0 % at code 4 and 0.57 % at full scale (`signoff sim signoff/hamstim.toml pulse --corner tt --samples 0`, run base_pulse_tt). The runs named base_* were made on a copy of commit 85989d1 and the others on commit 82abe9b (the change before the trim bias units were merged), all in the work area unless named otherwise. The first attempt at a fix (commit 52fbf4b, withdrawn) left MIN, NIN, D, STEER and OL without a DC path at zero amplitude (entry "Polarity mirror held between phases, withdrawn").

The dump switch S_D now ties D to MIN, so the DAC current runs through the mirror input between phases and MIN and D stay at their cathodic levels; S_D and S_C join the same two nodes, so D is never left open at a phase change. The mirror output ends on STEER, which a 320 um switch joins to X in the cathodic phase and a second 320 um switch joins to a load OL at every other time, make-before-break. OL is a copy of the core's PMOS common-gate device (224/0.5 um, own well), biased from its own copy of the bias generator's replica branch (VBL, 0.5 uA) rather than from VBP, and fed by a 0.5 uA copy of the VCASP diode while its switch is open, so it sits near the idle level of X.

A keep-alive of 31 nA, a sixteenth of a 0.5 uA copy of the VCASP diode (an eighth of a DAC unit from IREF), is drawn from D at all times, and from MIN in the anodic phase only. Between phases it runs through the mirror input and its copy ends in the load, so every node of the idle path carries a DC current at zero amplitude and nothing of it reaches X. In the cathodic phase it reaches X through the mirror, and in the anodic phase it is drawn from X through S_A, 31 nA in either phase (0.25 uA at the electrode, under 1 % of an LSB), so it cancels in a balanced pulse. Gated off in the cathodic phase instead, it would leave MIN without a DC path at code 0 there. In power-down, with VCASP parked at VDDA, the keep-alive and the load bias are off.

Overshoot and charge, nominal and over 20 mismatch samples (`signoff sim signoff/hamstim.toml pulse --corner CORNER --samples 0` and `--samples 20`, runs pulse_CORNER and pulse_CORNER_s20 in build/checks):

.. list-table::
   :header-rows: 1

   * - corner
     - overshoot, code 4 / 16 / 63, nominal
     - overshoot, full scale, worst of 20 samples
     - net charge, full scale, worst of 20 samples
     - net charge, code 4 / 16, nominal
   * - tt
     - 0 / 0 / 0.31 %
     - 0.46 % (sample 9)
     - 1.35 % (sample 9)
     - 0.56 / 0.16 %
   * - slow_cold
     - 0 / 0 / 0.26 %
     - 0.45 % (sample 9)
     - 1.27 % (sample 9)
     - 0.22 / 0.12 %
   * - fast_hot
     - 0 / 0 / 0.27 %
     - 0.36 % (sample 9)
     - 1.35 % (sample 9)
     - 1.33 / 0.37 %

The full-scale overshoot is that of the anodic phase at tt and fast_hot (the cathodic one is 0.20 and 0.14 %). The full-scale rise is 18 to 20 ns against 81 ns before, and the two phases' widths differ by at most 50 ns at every code and corner (widths printed to 10 ns). No run stopped or needed the transient fallback. The cathodic phase at code 4 is 40 ns longer than the anodic one at tt, against 33 ns shorter before, which moved the code-4 net charge at tt from 0.45 to 0.56 %.

The polarity block bench gives the mirror output device and its cascode 269 and 64 mV above saturation at tt, 344 and 61 mV at slow_cold, 147 and 73 mV at fast_hot and 79 and 71 mV at fast_hot_3v0, with 5 to 8 mV across the output switch, and MIN within 0.003 mV and STEER within 6 mV of their cathodic levels in the dump (`tools/runblock.sh polarity CORNER`). At ff, 70 C, 3.6 V and zero amplitude the polarity cell passes 0.0056 nA into X, against 0.79 nA before, all of it then from the mirror output cascode on X (an operating point of the leakage deck with a 0 V source in the polarity's X pin, for each cell version, made by hand). The trimmed zero-amplitude current moved from 24.06 to 24.16 nA at slow_cold, 0 C, 3.0 V and from 19.87 to 13.50 nA at fast_hot, 70 C, 3.6 V, and the untrimmed one from 85.6 to 79.2 nA there (`signoff sim signoff/hamstim.toml leakage --corner CORNER --samples 0 --at temp=T --at vdd=V`, runs base_leakage_nom_* and new_leakage_nom_*). The nominal trim step at slow_cold is unchanged (65.07 nA, runs base_trimstep_nom_slow_cold and new_trimstep_nom_slow_cold).

The circuit adds 1.6 uA of idle current (13.56 uA against 11.94 uA at tt, `signoff sim signoff/hamstim.toml quiescent --corner tt --samples 0`, runs quiescent_tt_again and base_quiescent_tt): the load's replica branch, the keep-alive reference and the bleed into the load, 0.5 uA each. With the amplitude at full scale and no phase the supply carries 516 uA against 263 uA, since the DAC current runs through the mirror input and its copy through the load. A pulse run at tt took a median of 14.4 s of CPU against 13.1 s, four runs each made one after the other on the same machine (runs new_pulse_tt and base_pulse_tt); the sampled runs took a median of 14.2 to 14.6 s.

VBP coupled to X at a cathodic start
------------------------------------

The first cut of the steering had the load on its own bias and both switches driven directly from SCB and its inverse, with nothing on VBP. At a cathodic start X must rise 0.1 to 0.35 V, and the core's common-gate PMOS coupled VBP (held by the 0.5 uA replica branch alone) up with it: at code 16 X rose to 3.12 V and VBP 0.57 V, and the current overshot 19.6, 16.7 and 5.4 % at codes 4, 16 and 63 (tt, run v1b_tt in build/runs). The load's own bias did not help, because the coupling is through the core's own device.

Slowing both selects to ramps of 0.2 to 0.5 us let VBP keep up and gave 0.1 to 0.3 % overshoot without any capacitor, but the steps grew to 69 ns on the linear ramp of the output switch's gate, after the benches' paced 32 ns, and the polarity block bench at tt stopped with "timestep too small" 368 ns after CATH fell. That variant was not kept. VBP now has a 0.9 pF MOS capacitor to VDDA in the bias generator: with its 0.2 pF of gates it falls the 2.05 V from VDDA in 4.5 us at the replica's 0.5 uA, within the wake-up arithmetic of F37, and it moves VBP by 98 to 112 mV at a full-scale cathodic start (polarity block bench), where without it VBP rose 0.57 V at code 16 (tt, run v1b_tt). Every switch now changes within a few ns of SCB.

Output switch opened before the load closed
-------------------------------------------

With SCB buffered for the output switch's gate and the load select taken as the inverse of that buffer, the load could only close after the buffer had switched, and the output switch opened first: at the end of a full-scale cathodic phase STEER and X rose 0.36 V and the current jumped to 3.23 mA for a few ns (fast_hot, a rerun of the pulse deck with saved waveforms). The load select now inverts SCB itself, with a strong pull-down, and SCB's buffer has a weak pull-down, so on SCB's 7 ns rise the load closes about 3 ns before the output switch opens; the jump is 2 % at full scale (2.06 mA at fast_hot) and 1.3 % at code 16, but 18 % at code 4 (tt), for a few ns at the phase end, where no row looks (reruns of the pulse deck with saved waveforms). At a cathodic start the buffer switches first and the load select rises through a weak pull-up over about 8 ns, so the load opens about 7 ns after the output switch has closed.

Without a capacitor on VBL the load's gate followed OL through its gate-source capacitance when the load switch joined OL to STEER at a phase end (VBL up 1.1 V at full scale, fast_hot), and STEER rose to VDDA; with 1.3 pF VBL moves 0.1 V and STEER at most 0.13 V. VBL carries no part of the electrode current.

Operating points with the steered mirror
----------------------------------------

With every node of the idle path on a DC current, the operating points that start from nodesets converge by Newton alone, but several points from nothing failed every homotopy, as the whole circuit's did in one run or another before. tools/typical_op.py found none at trim code -31 (3.3 V, 27 C), also from its converged code-0 neighbour; it now restarts such a point from the neighbour with the point's own trim shifter levels and trim-array nodes from the present table, and with the keep-alive's nodes from the neighbour, since the present table's MIN and D (near VDDA, before the keep-alive) defeated Newton. tools/nodeset.py found no cathodic code-0 point of the DNL start at tt, 3.3 V, from nothing or from the pulse bench's nodesets; that point was solved by hand from a converged solution of the circuit without the load path and given as a start, and the bench's present nodesets now serve a later run. With the trim bias units merged, tt and fast_hot at 3.3 V again failed from nothing and from the pulse bench's nodesets, and converged from the same start with the bias generator's new nodes taken from the pulse bench's nodesets. The quiescent bench had no nodesets and failed at tt; it now includes the pulse bench's, whose first state is its own, which also cut its run from 11.6 to 4.1 s of CPU. The polarity block bench starts from the pulse bench's nodesets at its corner (tools/blocknodeset.py, called by tools/runblock.sh), since from nothing it failed at tt, fast_hot and fast_hot_3v0 in one run or another.

Runs made without the transient fallback (the deck benches refuse it, the command benches treat it as an error), all in build/checks: pulse at each corner nominal and over 20 samples, leakage at slow_cold (0 C, 3.0 V) and fast_hot (70 C, 3.6 V) over 2 samples, trimstep at slow_cold over 2 samples, quiescent, compliance, shortres, misuse and vdddloss at each corner, detector at slow_cold over 2 samples, linearity at tt over 2 samples (no restart) and model at tt. Quiescent at tt failed before its nodesets were added, and every run after that reached its operating point.

The idle path at zero amplitude
-------------------------------

The polarity block bench's operating point at zero amplitude and no phase (`tools/runblock.sh polarity CORNER`):

.. list-table::
   :header-rows: 1

   * - corner
     - MIN, NIN, D
     - NOUT
     - STEER, OL
     - X
     - VBL - VBP
     - keep-alive
   * - tt, 3.3 V
     - 2.965 V
     - 2.486 V
     - 2.338 V
     - 2.335 V
     - -1.6 mV
     - 33.1 nA
   * - slow_cold, 3.0 V
     - 2.553 V
     - 2.148 V
     - 2.000 V
     - 1.994 V
     - -0.9 mV
     - 32.9 nA
   * - fast_hot, 3.6 V
     - 3.417 V
     - 2.843 V
     - 2.691 V
     - 2.690 V
     - -2.3 mV
     - 33.2 nA
   * - fast_hot_3v0
     - 2.819 V
     - 2.309 V
     - 2.160 V
     - 2.158 V
     - -1.7 mV
     - 32.9 nA

The load carries the keep-alive's copy and the bleed, 0.54 to 0.55 uA. In the anodic phase MIN holds on the keep-alive alone, 365 to 438 mV above its cathodic level (F38). Back in the dump after a full-scale anodic phase it undershoots by 93 to 201 mV after 0.1 us, as D comes back from the anodic level of X, and is within 0.13 mV of its dump level after 0.9 us, so an anodic-first pulse needs an interphase of about 1 us, not 0.1 us.

Solver work of the sign-off
---------------------------

Nearly all of a whole-circuit run is device evaluation. In a compliance run at tt (the run's deck with `.option acct`) the matrix load took 13.9 s of 16.7 s, the factorisation 1.3 s, and the run made 6053 Newton iterations over 1500 accepted and 362 rejected time points. The remaining levers are therefore fewer iterations and a cheaper factorisation, and three were taken.

ngspice's KLU solver replaces SPARSE 1.3 in every run (`klu` in the [spice] options of signoff/hamstim.toml). One run of each bench at tt, side by side with and without it on the cells of commit 85989d1 (work area, two runs at a time), gave the same figures to four or five digits and took 0 to 22 % less CPU a run: pulse 12.1 against 13.7 s, quiescent 12.0 against 15.3 s, vdddloss 63.5 against 73.4 s, DNL walk 57.0 against 60.9 s, model 48.3 against 51.0 s, compliance 16.3 against 16.2 s. All 60 DNL walks then gave a value, three of them after one restart, and the worst DNL was 0.212 LSB (`signoff sim signoff/hamstim.toml linearity --corner tt,slow_cold,fast_hot --samples 20` on commit 01f737c).

The misuse deck runs with `trtol=40` in place of ngspice's 7, because each of its figures is an average over a settled window. The run at tt took 41.0 s against 50.3 s, and misuse_ua moved from 0.5552 to 0.5537 uA. The compliance deck gained the same way on the circuit before the phase-start fix (4157 iterations and 13.0 s against 6053 and 16.7 s at tt, fs_error_pct 0.40908 against 0.40858 %), but with the steered polarity mirror 13 of its 63 runs in the CI run of 1b1760b stopped with "timestep too small" 0.1 to 0.2 us after the amplitude load, past the pace, while the mirror input slews to its full-scale level. Four of them (fast_hot nominal and samples 7 and 13, tt sample 14) ran through under ngspice's own truncation test, which the compliance deck keeps. The detector deck gained 30 % the same way, but with KLU and `trtol=40` together three of 20 samples at slow_cold (10, 14 and 18) stopped with "timestep too small" 30.7 us into the run, which neither setting did alone, so the detector keeps ngspice's truncation test and its 20 samples at slow_cold then ran through. The pulse deck would gain about 30 % too, but a coarser time grid reads the overshoot peak differently (0.63 against 0.57 % at full scale, 12.4 against 12.1 % at code 16 before the phase-start fix), so it keeps ngspice's test.

The leakage bench runs the production trim as the specification gives it: code 0, a probe code, the interpolated code and a check of that code. A neighbour is measured only where the checked current lies more than half the interpolated step from zero. A run then solves five operating points instead of six or seven, and took 5.5 against 6.5 s at tt (samples 1 and 2, each condition, with KLU). Over 240 runs on commit 01f737c the trimmed current is at most 47.0 nA (fast_hot, 70 C, 3.6 V, sample 12), with at most 31.7 nA left at the trim condition.

Nodesets of another netlist
---------------------------

tools/nodeset.py tries the bench's present nodesets and another bench's (the pulse bench's) where a point fails from nothing. Since the nodesets hold the bench's own nodes, such a file names nodes that the bench lacks (ecap and el of the pulse bench's electrode in the compliance bench, whose ELEC is held) or nodes that a changed netlist no longer has (the dump load DL), and ngspice stops on the first of them with ".nodeset syntax error". Both fallbacks had therefore failed silently into the next one since the bench nodes were added, and with the polarity mirror held between phases the compliance bench found no operating point at tt, 3.3 V. The generator now drops the lines that ngspice reports as naming a non-existent node and solves again, and the compliance nodesets then converged from the pulse bench's. tools/typical_op.py starts a failed point from the converged points of the same code and supply, interpolated in temperature, or else from the nearest one scaled to its supply, with the present table's trim states where the code differs.

Anodic restarts of the DNL walk
-------------------------------

A walk that ngspice stops is started again at its first unfinished step, from the operating point at code 0 held for one step. In the anodic half that point had no starting values and was solved from nothing. With the steered polarity mirror it failed every homotopy and the transient fallback as well, also from the cathodic start's nodesets, so in the CI run of 1b1760b the walks of fast_hot sample 2 (stopped at step 89) and slow_cold sample 19 (step 75) gave no DNL. A restart now begins cathodic at code 0, whose operating point converges from the walk's own starting values, and changes phase within its lead step with the timing and pacing of the walk before step 64. Both walks then gave their DNL with one restart each, 0.122 and 0.188 LSB (the bench run by hand in copies of those run folders, commit 1242b12).
