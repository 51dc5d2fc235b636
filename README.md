hamstim
=======

hamstim is a biphasic constant-current stimulator macro for the IHP SG13G2 process, built on 3.3 V sg13_hv MOS, for the microcontrollers of wearable neuromuscular stimulators. A 6-bit current DAC sets an input current of up to 250 uA, a polarity steering pair gives it a sign, and a complementary push-pull current amplifier with a gain of 8 sources or sinks up to 2 mA into the electrode. A 6-bit sign-and-magnitude trim current at the amplifier's input node cancels the offset between its two branches, so that zero amplitude gives almost zero electrode current. Its main figure is that current after production trim, at most 100 nA from 3.0 to 3.6 V and from 0 to 70 C.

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

The core (push-pull amplifier, trim array and output mirrors) is drawn by layout/core.py: 272 x 324 um, zero errors in the kit's KLayout DRC deck, LVS matched, and the project's own rule script gives 13.5 um at most from N+ to a substrate tie (LU.b, 20 um) and 0.16 um to spare beside wide metal (signoff/core.toml, SIGNOFF PASS). Every whole-circuit figure below simulates the core from its extraction (capacitance, fingers merged back into the schematic's devices) and every other block as schematic. The figures are from the CI run of commit 4ebb522: `bash .ci/run` on a clean clone with an empty HOME on 2026-12-26, 30.2 minutes on 8 cores and 208.8 core-minutes. Its sign-off of signoff/hamstim.toml measured every row at every sample and ended with SIGNOFF FAIL on one own row, the trim span (5.11 % at one of 60 values against 5 %), which is now in signoff/pending, so the same runs give SIGNOFF OPEN. Later commits change only the documents and the pending list. Nominal figures are the runs without mismatch. Sampled figures are the worst of 20 mismatch samples at each corner (5 for the model), and for the zero-amplitude currents also of 0 and 70 C and 3.0 and 3.6 V. The datasheet, doc/datasheet.rst, gives every row of the same run at each corner.

![core layout](doc/core_layout.png)

| figure | limit | tt | slow_cold | fast_hot | bench, view |
|---|---|---|---|---|---|
| phase current error, full-scale biphasic pulse, nominal | 5 % | 0.52 % | 0.21 % | 0.90 % | pulse, extracted core |
| net charge before shorting, nominal | 2 % | 0.080 % | 0.13 % | 0.072 % | pulse, extracted core |
| net charge, worst mismatch sample | 2 % | 1.36 % | 1.30 % | 1.32 % | pulse, extracted core |
| rise time, 10 to 90 % | 2 us | 0.081 us | 0.064 us | 0.100 us | pulse, extracted core |
| phase-start overshoot, nominal | 5 % (own row) | 0.57 % | 0.40 % | 0.89 % | pulse, extracted core |
| full-scale error at 3.0 V, ELEC at RET -0.9 and +0.9 V, nominal | 5 % | 0.41 % | 0.15 % | 0.69 % | compliance, extracted core |
| the same, worst mismatch sample | 5 % (own row) | 1.98 % | 1.73 % | 2.16 % | compliance, extracted core |
| zero-amplitude current before trim | reported | 165 nA | 153 nA | 179 nA | leakage, extracted core |
| zero-amplitude current after trim | 100 nA | 44.1 nA | 40.5 nA | 50.2 nA | leakage, extracted core |
| trim step within 8 codes of zero | 80 nA (own row) | 74.3 nA | 74.7 nA | 73.5 nA | trimstep, extracted core |
| trim span, I(+31) - I(0) and I(0) - I(-31) against 2 uA, worse side | 5 % (own row) | 4.81 % | 4.42 % | 5.11 % (one sample, listed) | trimstep, extracted core |
| amplitude DNL, worst mismatch sample | 0.5 LSB | 0.207 LSB | 0.204 LSB | 0.209 LSB | linearity, extracted core |
| VDDD reported present, worst sample | 1.0 V (own row) | 0.82 V | 0.88 V | 0.74 V | detector, extracted core |
| detector margin above the shifters, worst sample | 50 mV (own row) | 113 mV | 76 mV | 153 mV | detector, extracted core |
| supply current at zero amplitude | 25 uA | 11.9 uA | | | quiescent, extracted core |
| control misuse, change of the amplifier's current | 1 uA (own row) | 0.56 uA | 0.47 uA | 0.70 uA | misuse, extracted core |
| charge after VDDD falls through 0.6 V | 3 nC (own row) | 0.013 nC | 0.008 nC | 0.022 nC | vdddloss, extracted core |
| charge at power-up without VDDD | 1 nC (own row) | 0.005 nC | 0.004 nC | 0.006 nC | vdddloss, extracted core |
| electrode short on-resistance | 200 ohm (own row) | 68 ohm | 95 ohm | 57 ohm | shortres, extracted core |
| net charge, Verilog-A model against transistors, worst mismatch sample | 0.3 points | 0.049 | 0.052 | 0.052 | model, against the extracted core |
| trim step of the model, from the transistors | 80 nA (own row) | 65.3 nA | 65.0 nA | 65.7 nA | model, against the extracted core |
| phase error and net charge, sequencer in d_cosim | 5 % and 2 % (own rows) | 0.52 % and 0.079 % | | | cosim, extracted core |
| sequencer testbench misses, reset unknowns | 0 and 0 | 0 and 0 | | | sequencer, RTL in Icarus |
| sequencer setup and hold slack, slow and fast Liberty, 5 % derate; routing violations | 0 ns, 0 ns, 0 | 77.5 ns, 0.053 ns, 0 | | | flow, routed sequencer |

Every trim code is monotonic in every sample, and S_C opens in every sample of the VDDD-sag case. The stretch rows give 0.64 % phase error at 2.7 V, at most 1.31 % net charge at codes 4 and 16 (nominal), and 50.25 nA for the trimmed zero-amplitude current against a stretch target of 50 nA (one of 240 values, fast_hot, 70 C, 3.6 V). The phase-start overshoot row is nominal; over mismatch samples it reaches 7.4 % at fast_hot, and at code 16 it is 9 to 12 % (nominal). A first fix held the polarity mirror at its level between phases and met 5 % everywhere, but was withdrawn because its idle operating points failed without the transient fallback (design notes).

Every operating point of the sign-off is reached without ngspice's transient fallback: the deck benches disarm it and the command benches refuse it, and the nodesets hold every node, the bench's own included. The DNL walk runs under looser truncation limits, which read its DNL up to 0.015 LSB high, and cost about a third of the CPU of ngspice's own limits. Open in signoff/pending with their reasons and attempts: the CPU of the whole CI run (208.8 core-minutes against 200), the phase start over mismatch and at low codes, the trim span at one sample and the stretch target for the trimmed zero-amplitude current. All four planted faults are caught: a missing polarity mirror device (full_scale), a trim bias at the full branch current (the model's trim step), missing substrate ties in the core's layout (signoff/core.toml) and AMP held through the dead time in the sequencer (its testbench). The recorded sweeps (mirror mismatch, VDDA sweep, bias margins, crossings, low codes, and the model's net charge at every code and current at every trim code) are in doc/records/.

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
