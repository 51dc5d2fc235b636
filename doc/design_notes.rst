Design notes
============

Each entry is a failure met while the first cut was built and simulated, with its cause and the fix.

Cascode bias too low for the output mirrors
-------------------------------------------

The first VCASN came out at 1.09 V at the typical corner. With 0.55 V needed across each output stack, the NMOS mirror devices sat in triode, and the cathodic full-scale gain was 1.2 % high in the pushpull block bench. The VCASN diode was narrowed to 0.3 um and the mirror devices were given a higher W/L, which moved VCASN to 1.42 V (1.37 to 1.47 V over the corners) and brought full scale within 0.15 % with ELEC at RET -0.9 and +0.9 V.

Series-stacked DAC reference conducts more than one unit
--------------------------------------------------------

The 3 x 3 reference array of the DAC (three strings of three unit devices) makes the reference error a third of a unit's, but a string of three 4 um devices conducts 2.3 % more than one device of three times the length, because the lower devices work at small drain voltage. With the reference drawn from unit devices, every DAC unit carried 2.3 % less than IREF. The reference devices were lengthened to 4.11 um, which puts the full-scale DAC current within 0.5 % of 63 times the IREF pin current at VCASN 1.42 V. The bias generator's eight-device stacks take about an eighth of a unit current for the same reason, slightly more than an eighth.

Controls in ngspice's control language
--------------------------------------

Two block benches failed on the control language rather than on the circuit. An `alter` with a parameter expression (`vdd/2`) is not evaluated inside `.control`, so the value is computed first into a variable. `<` in a control expression is an output redirection, so comparisons use `lt`, `ge` and the like.

Whole-circuit transients stopped by the simulator
-------------------------------------------------

Pulse and amplitude-walk transients of the whole circuit stopped with "timestep too small" within a few nanoseconds after a control edge, always naming node iref. The node named is only the first unknown of the matrix that failed the convergence test; holding IREF with an ideal source moves the report to the next node (amp5), so the whole solution was failing at that step. Tighter or looser tolerances, KLU, backward Euler, pivoting options, larger gmin and slower edges each moved the stop to another edge without removing it. Removing single blocks showed that the stop needs the DAC, the polarity pair and the push-pull output with its NMOS output cascode together; the cause inside the device evaluation was not found. With `method=gear reltol=1e-4 vntol=1e-5 rshunt=1e12` and a maximum step of 50 ns the pulse bench runs to the end at the three corners without mismatch, but in the sign-off run of 2026-12-24 17 of its 60 mismatch samples still stopped, so the charge_balance row stays open. The supply-loss bench, where the trip and the short switch within nanoseconds of each other, runs with backward Euler. The amplitude walk has 128 control edges, so the DNL bench restarts a stopped walk at the first unfinished step from a fresh operating point, in a new ngspice process on the same netlist and seed, and prints the number of restarts.

DC sweep of the amplitude code
------------------------------

A DC sweep of the code through the level shifters needed dynamic gmin stepping at every point (about 4 s each), so 128 points took far longer than the transient walk. The level shifters and the nodes that float at zero amplitude (D, the polarity mirror gate) make each operating point hard to reach from the previous one.

Polarity mirror output cascode in triode
----------------------------------------

X sits at about VDDA - 0.85 V at idle and higher at full scale, because the common-gate pair takes its level from the replicas. The polarity mirror's output cascode, biased from VCASP like the push-pull's PMOS cascodes, therefore works with about 10 mV across it at low codes. The output mirror device itself stays in saturation and the full-scale cathodic error is 0.13 % at the typical corner, but the cascode adds no output resistance there. The cascode needs its own, lower gate bias before the corners are closed; this is listed in signoff/pending.

Zero-current state in the bias generator
----------------------------------------

In the sign-off run the pulse of slow_cold mismatch sample 6 delivered its cathodic current about 10 us late, which showed as a 30 % net charge. The cascode of the VCASP branch sink was gated by VCASN, and VCASN was fed by a copy of the VCASP branch current, so the two cascode biases formed a self-biased loop with a stable state at zero current. That sample's operating point came out of ngspice's transient fallback near that state, and the loop then climbed out exponentially from leakage. The VCASP branch device is now diode-connected as a level shift, so that branch is set by IREF alone and the loop is gone. The same sample then gave 0.20 % net charge and a 50.07 us cathodic width. VCASN, VCASP, the full-scale error and the quiescent current are unchanged at the three corners.

VDDD-present margin at slow_cold
--------------------------------

The guard's detector trips at 0.80 to 0.86 V statically, but it is slow, and in a rising ramp it reported VDDD present only at about 1.02 V, close to the 1.08 V of slow_cold. No run has failed on it so far. The crossings and a mismatch sweep of the detector are still to be run.
