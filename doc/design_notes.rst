Design notes
============

Each entry is a failure met while the first cut was built and simulated, with its cause and the fix. Figures name the run that made them; "the CI sign-off run" is `signoff run signoff/hamstim.toml` as `bash .ci/run` ran it on a clean clone of commit 2a54d9d on 2026-12-25, and block bench figures come from `tools/runblock.sh BLOCK CORNER [SEED]` (what `make block` calls) on the present cells.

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

Pulse and amplitude-walk transients of the whole circuit stopped with "timestep too small" within a few nanoseconds after a control edge, always naming node iref. The node named is only the first unknown of the matrix that failed the convergence test; holding IREF with an ideal source moves the report to the next node (amp5), so the whole solution was failing at that step. Tighter or looser tolerances, KLU, backward Euler, pivoting options, larger gmin and slower edges each moved the stop to another edge without removing it. Removing single blocks showed that the stop needs the DAC, the polarity pair and the push-pull output with its NMOS output cascode together; the cause inside the device evaluation was not found. With `method=gear reltol=1e-4 vntol=1e-5 rshunt=1e12` and a maximum step of 50 ns the pulse bench runs to the end at the three corners without mismatch, but 17 of its 60 mismatch samples still stopped in a `signoff run` made in the work area on 2026-12-24, before the bias generator change below, and 21 of 60 (14 at fast_hot, 7 at tt) in the CI sign-off run, so the charge_balance row stays open. The supply-loss bench, where the trip and the short switch within nanoseconds of each other, runs with backward Euler. The amplitude walk has 128 control edges, so the DNL bench restarts a stopped walk at the first unfinished step from a fresh operating point, in a new ngspice process on the same netlist and seed, and prints the number of restarts.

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
