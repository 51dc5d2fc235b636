hamstim
=======

hamstim is a biphasic constant-current stimulator macro for the IHP SG13G2 process, built on 3.3 V sg13_hv MOS, for the microcontrollers of wearable neuromuscular stimulators. A 6-bit current DAC sets an input current of up to 250 uA, a polarity steering pair gives it a sign, and a complementary push-pull current amplifier with a gain of 8 sources or sinks up to 2 mA into the electrode. A 6-bit sign-and-magnitude trim current at the amplifier's input node cancels the offset between its two branches, so that zero amplitude with neither phase selected gives almost zero electrode current. Its main figure is that current after production trim, at most 100 nA from 3.0 to 3.6 V and from 0 to 70 C.

```
 IREF ──► cdac ──D──► polarity ──► X ◄── trim (sign and magnitude)      VDDA 3.3 V
 (1 LSB)   6 bit      S_A: D─X       │                                  VDDD 1.2 V
           NMOS       S_C: D─pmirror─┘                                  VSS
                      S_D: D─pmirror input, output to a load (no phase)
                                     │
 biasgen ── VBP VCASN VCASP VCASM ITB ──► pushpull ──► ELEC ──► electrode ──► RET
                                     NMOS CG ─► PMOS 1:8 mirror (anodic)
                                     PMOS CG ─► NMOS 1:8 mirror (cathodic)
 AMP[5:0] TRIM[5:0] CATH ANOD SHORT (1.2 V) ──► lvlshift x15 ──► guard ──► switch gates (3.3 V)
 eshort: ELEC to RET while SHORT, or while VDDD is absent
```

## Results

The core (push-pull amplifier, trim array and output mirrors) is drawn by layout/core.py: 272 x 324 um, zero errors in the kit's KLayout DRC deck, LVS matched, and the project's own rule script gives 13.5 um at most from N+ to a substrate tie (LU.b, 20 um) and 0.16 um to spare beside wide metal (signoff/core.toml, SIGNOFF PASS). Every whole-circuit figure below simulates the core from its extraction (capacitance, fingers merged back into the schematic's devices) and every other block as schematic. The figures are from the CI run of commit 1242b12: `bash .ci/run` on a clean clone with an empty HOME on 2026-12-26, 26.0 minutes on 8 cores and 181.9 core-minutes (182.6 in a second run on commit 0d89d3a, which changes only documents). The CI runs of 924f220 and 0b62922, which also change only documents, gave the same figures in every row, but took 37.3 and 44.8 minutes and 253.1 and 309.1 core-minutes on another machine, one run after the other. That is over the 200 core-minutes that a CI machine of 2 cores allows, and the item is in signoff/pending. Its sign-off of signoff/hamstim.toml ended with SIGNOFF PASS, with every row met at every sample, and all three planted faults of that configuration caught. Later commits change only the documents. Nominal figures are the runs without mismatch. Sampled figures are the worst of 20 mismatch samples at each corner (5 for the model), and for the zero-amplitude currents also of 0 and 70 C and 3.0 and 3.6 V. The datasheet, doc/datasheet.rst, gives every row of the same run at each corner.

![core layout](doc/core_layout.png)

| figure | limit | tt | slow_cold | fast_hot | bench, view |
|---|---|---|---|---|---|
| phase current error, full-scale biphasic pulse, nominal | 5 % | 0.53 % | 0.22 % | 0.91 % | pulse, extracted core |
| net charge before shorting, nominal | 2 % | 0.011 % | 0.067 % | 0.055 % | pulse, extracted core |
| net charge, worst mismatch sample | 2 % | 1.51 % | 1.54 % | 1.47 % | pulse, extracted core |
| rise time, 10 to 90 % | 2 us | 0.018 us | 0.017 us | 0.019 us | pulse, extracted core |
| phase-start overshoot, full scale, worst mismatch sample | 5 % (own row) | 0.34 % | 0.36 % | 0.30 % | pulse, extracted core |
| phase-start overshoot at codes 4 and 16, nominal | 5 % (own row) | 0 % | 0 % | 0 % | pulse, extracted core |
| full-scale error at 3.0 V, ELEC at RET -0.9 and +0.9 V, nominal | 5 % | 0.41 % | 0.16 % | 0.70 % | compliance, extracted core |
| the same, worst mismatch sample | 5 % (own row) | 1.09 % | 1.09 % | 1.33 % | compliance, extracted core |
| zero-amplitude current before trim, with neither phase selected | reported | 130 nA | 121 nA | 141 nA | leakage, extracted core |
| zero-amplitude current after trim, with neither phase selected | 100 nA (stretch 50 nA) | 45.3 nA | 43.3 nA | 46.0 nA | leakage, extracted core |
| trim step within 8 codes of zero | 80 nA (own row) | 72.4 nA | 72.7 nA | 71.8 nA | trimstep, extracted core |
| trim span, I(+31) - I(0) and I(0) - I(-31) against 2 uA, worse side | 5 % (own row) | 3.32 % | 2.92 % | 3.59 % | trimstep, extracted core |
| amplitude DNL, worst mismatch sample | 0.5 LSB | 0.184 LSB | 0.188 LSB | 0.176 LSB | linearity, extracted core |
| VDDD reported present, worst sample | 1.0 V (own row) | 0.82 V | 0.88 V | 0.74 V | detector, extracted core |
| detector margin above the shifters, worst sample | 50 mV (own row) | 113 mV | 76 mV | 153 mV | detector, extracted core |
| supply current at zero amplitude | 25 uA | 13.5 uA | | | quiescent, extracted core |
| control misuse, change of the amplifier's current | 1 uA (own row) | 0.049 uA | 0.036 uA | 0.069 uA | misuse, extracted core |
| charge after VDDD falls through 0.6 V | 3 nC (own row) | 0.005 nC | 0.002 nC | 0.010 nC | vdddloss, extracted core |
| charge at power-up without VDDD | 1 nC (own row) | 0.003 nC | 0.002 nC | 0.004 nC | vdddloss, extracted core |
| electrode short on-resistance | 200 ohm (own row) | 68 ohm | 95 ohm | 57 ohm | shortres, extracted core |
| net charge, Verilog-A model against transistors, worst mismatch sample | 0.3 points | 0.053 | 0.059 | 0.056 | model, against the extracted core |
| trim step of the model, from the transistors | 80 nA (own row) | 64.6 nA | 64.3 nA | 65.0 nA | model, against the extracted core |
| phase error and net charge, sequencer in d_cosim | 5 % and 2 % (own rows) | 0.53 % and 0.011 % | | | cosim, extracted core |
| sequencer testbench misses, reset unknowns | 0 and 0 | 0 and 0 | | | sequencer, RTL in Icarus |
| sequencer setup and hold slack, slow and fast Liberty, 5 % derate; routing violations | 0 ns, 0 ns, 0 | 77.5 ns, 0.053 ns, 0 | | | flow, routed sequencer |

Every trim code is monotonic in every sample, and S_C opens in every sample of the VDDD-sag case. The stretch rows give 0.65 % phase error at 2.7 V, at most 1.31 % net charge at codes 4 and 16 (nominal), and at most 46.0 nA for the trimmed zero-amplitude current against the stretch target of 50 nA (fast_hot, 70 C, 3.6 V, sample 12, trimmed at code 0 with 31.0 nA left at 27 C and 3.3 V). That margin comes from the mismatch draws of the changed netlist, not from a change aimed at the target, since the local trim step near zero is still up to 72.7 nA.

Between phases the DAC current runs through the polarity mirror's input and the mirror's output is steered into a load, so every cathodic phase starts with the mirror at its operating level. A keep-alive of 31 nA, derived from IREF by unit devices, gives every node of that path a DC current at zero amplitude. The trim bias and the VCASP diode are built from one unit device, so the trim span follows their count (design notes).

Every operating point of the sign-off is reached without ngspice's transient fallback: the deck benches disarm it, and the command benches refuse its state and solve such a point again from it (two trim-step points at slow_cold in the CI run of 1242b12). Every run uses ngspice's KLU solver. The DNL walk runs under looser truncation limits, which read its DNL up to 0.015 LSB high. signoff/pending holds one open item, the CPU of the whole CI run (bench-cpu). All four planted faults are caught: a missing polarity mirror device (full_scale), a trim bias at the full branch current (the model's trim step), missing substrate ties in the core's layout (signoff/core.toml) and AMP held through the dead time in the sequencer (its testbench). The recorded sweeps (mirror mismatch, VDDA sweep, bias margins, crossings, low codes, and the model's net charge at every code and current at every trim code) are in doc/records/; they were recorded on the circuit before the polarity mirror was held between phases and the trim bias was built from units, and are not run again here.

## Use

| command | what it does |
|---|---|
| `make pulse` | the main job: the whole-circuit full-scale biphasic pulse at the typical corner; prints its figures and writes doc/pulse.png |
| `make check` | the test command that CI runs: the project's own tests, `signoff run` on every configuration in signoff/, then the pending list |
| `make sim BENCH=pulse CORNER=tt` | one bench at one corner, nominal; the leakage bench has mismatch rows only, so it needs `SAMPLES=2` or more |
| `make block BLOCK=cdac CORNER=tt` | one block's own bench, in build/block/ |
| `make layout` | draws the core (build/layout/core.gds, doc/core_layout.png), extracts it and merges its fingers (build/extracted/core_merged.spice) |
| `make nodesets` | writes the benches' starting points again (benches/typical_op.csv for the leakage and trim-step benches, benches/BENCH.nodeset for the others, benches/linearity_start.nodeset for the start of the DNL walk); run it after any change of the cells or the layout |
| `make mirrors`, `make vdda-sweep`, `make biasgen-margins`, `make crossings`, `make low-codes` | the recorded sweeps too long for CI, written to doc/records/ |
| `make model` | compiles the Verilog-A model model/hamstim.va with OpenVAF (build/model/hamstim.osdi), which the model bench loads |
| `make model-records` | the records too long for CI, run on the model at each corner: net charge at every amplitude code and zero-amplitude current at every trim code (doc/records/model-codes.txt, doc/records/model-trim.txt) |
| `make sequencer` | the phase sequencer's self-checking testbench and reset test in Icarus |
| `make flow` | the sequencer through the kit's stock OpenROAD flow (build/flow), with its slack and routing figures |
| `make cosim` | the Icarus image of the sequencer that the whole-circuit d_cosim pulse (benches/cosim.sp) loads |
| `python3 -m hamstim.trim CODE=CURRENT ...` | the production trim for a tester: prints the next code to measure, or the code to program (doc/datasheet.rst) |
| `python3 tools/datasheet_table.py --run NAME`, `python3 tools/datasheet_plots.py --run NAME` | the datasheet's characteristics table and curves from a sign-off run's folders |
| `make bench-cpu` | the runs of a whole sign-off, bench by bench; `python3 tools/benchcpu.py build/signoff/hamstim` gives the CPU a run of a sign-off's folders |

## Tools

The project needs ngspice 45 with its shared library, the IHP SG13G2 kit under $PDK_ROOT (models compiled for ngspice, KLayout PCells and DRC deck), KLayout's Python module (for the layout script, from $PYTHON_EXE or the klayout package), Magic and Netgen (which `signoff extract` runs), Python 3.11 with pytest, numpy, scipy and matplotlib, OpenVAF (for the model), Icarus Verilog 13 with ngspice's ivlng (for the sequencer and its d_cosim run), Yosys, OpenROAD and OpenROAD-flow-scripts in $FLOW_HOME with the platform ihp-sg13g2 (for the sequencer's flow), GNU make and patch, and `signoff`, the sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level cells/hamstim.sp |
| benches/ | the whole-circuit testbenches (ngspice decks, the d_cosim pulse with the sequencer, and Python command benches for the trim search, the DNL walk and the model), and the sequencer's testbenches (benches/sequencer/) |
| benches/blocks/ | each block's own testbench |
| hamstim/ | Python: production trim search and its command line, trim-step transfer, DNL measurement, DC shift and second harmonic with the push-pull closed forms, ngspice session, nodesets, corner and crossing headers |
| layout/ | the core's layout script, the project's own rule script and the finger merge of the extraction |
| model/ | the Verilog-A model of the macro's electrode current |
| rtl/ | the phase sequencer in SystemVerilog |
| flow/ | the sequencer's OpenROAD flow script, configuration and constraints |
| tools/ | block bench runner, recorded sweeps, nodeset and typical-point generators, CPU table |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the Python code, and the planted faults in tests/faults/ (two in circuits, one in the sequencer; the layout fault is in signoff/core.toml) |
| doc/ | datasheet, design review table, design notes, plots, recorded sweeps (doc/records/) |
