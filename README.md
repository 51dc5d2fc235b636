hamstim
=======

hamstim is a biphasic constant-current stimulator macro for the IHP SG13G2 process, built on 3.3 V sg13_hv MOS, for the microcontrollers of wearable neuromuscular stimulators. A 6-bit current DAC sets an input current of up to 250 uA, a polarity steering pair gives it a sign, and a complementary push-pull current amplifier with a gain of 8 sources or sinks up to 2 mA into the electrode. A 6-bit sign-and-magnitude trim current at the amplifier's input node cancels the offset between its two branches, so that zero amplitude gives almost zero electrode current. Its main figure is that current after production trim, at most 100 nA from 3.0 to 3.6 V and from 0 to 70 C.

```
 IREF ──► cdac ──D──► polarity ──► X ◄── trim (sign and magnitude)      VDDA 3.3 V
 (1 LSB)   6 bit      S_A: D─X       │                                  VDDD 1.2 V
           NMOS       S_C: D─pmirror─┘                                  VSS
                      S_D: D─dump load (no phase)
                                     │
 biasgen ── VBP VCASN VCASP VCASM ITB ──► pushpull ──► ELEC ──► electrode ──► RET
                                     NMOS CG ─► PMOS 1:8 mirror (anodic)
                                     PMOS CG ─► NMOS 1:8 mirror (cathodic)
 AMP[5:0] TRIM[5:0] CATH ANOD SHORT (1.2 V) ──► lvlshift x15 ──► guard ──► switch gates (3.3 V)
 eshort: ELEC to RET while SHORT, or while VDDD is absent
```

## Results

The core (push-pull amplifier, trim array and output mirrors) is drawn by layout/core.py: 272 x 324 um, zero errors in the kit's KLayout DRC deck, LVS matched, and the project's own rule script gives 13.5 um at most from N+ to a substrate tie (LU.b, 20 um) and 0.16 um to spare beside wide metal (signoff/core.toml, SIGNOFF PASS). Every whole-circuit figure below simulates the core from its extraction (capacitance, fingers merged back into the schematic's devices) and every other block as schematic. The figures are from the CI sign-off run of commit c57e8d5: `bash .ci/run` on a clean clone with an empty HOME on 2026-12-25. Later commits change the documents, the pending list, the planted circuit fault, the DNL walk's limit on restarts and the misuse bench's start, none of which moves these figures. Nominal figures are the runs without mismatch; sampled figures are the worst of 20 mismatch samples at each corner, and for the zero-amplitude currents also of 0 and 70 C and 3.0 and 3.6 V.

![core layout](doc/core_layout.png)

| figure | limit | tt | slow_cold | fast_hot | bench, view |
|---|---|---|---|---|---|
| phase current error, full-scale biphasic pulse, nominal | 5 % | 0.51 % | 0.21 % | 0.90 % | pulse, extracted core |
| net charge before shorting, nominal | 2 % | 0.075 % | 0.12 % | 0.071 % | pulse, extracted core |
| net charge, worst measured mismatch sample | 2 % | 1.10 % (15 of 20 measured) | 1.03 % (20 of 20) | 1.08 % (14 of 20) | pulse, extracted core |
| rise time, 10 to 90 % | 2 us | 0.080 us | 0.063 us | 0.100 us | pulse, extracted core |
| phase-start overshoot | 5 % (own row) | 0.47 % | 0.25 % | 1.10 % | pulse, extracted core |
| full-scale error at 3.0 V, ELEC at RET -0.9 and +0.9 V | 5 % | 0.42 % | 0.16 % | 0.71 % | compliance, extracted core |
| zero-amplitude current before trim | reported | 197 nA | 183 nA | 213 nA | leakage, extracted core |
| zero-amplitude current after trim | 100 nA | 49.3 nA | 45.7 nA | 45.4 nA | leakage, extracted core |
| amplitude DNL, worst measured mismatch sample | 0.5 LSB | 0.35 LSB (9 of 20) | | | linearity, extracted core |

The CI run's remaining rows (the DNL at slow_cold and fast_hot, full scale with mismatch, quiescent current, trim step, control misuse, VDDD loss, short resistance and the VDDD detector) had not finished when this table was written. Work-area runs of the same benches, named in doc/design_notes.rst and doc/design_review.rst, give a trim step of 69 to 71 nA a code at the three corners (2 to 4 samples each, monotonic) and the VDDD detector reporting VDDD present at 0.80 V at tt with its falling trip 121 mV above the shifters (2 samples); the nominal full-scale rows above are from the CI run.

The sampled rows charge_balance, full_scale_mismatch and dnl are not met, because some of their runs give no value: ngspice stops some pulses a few nanoseconds into a control edge, and some operating points are found only through its transient fallback, which the benches refuse. Their measured runs are within the limits. They, every part not built yet and the sign-off's CPU time are listed in signoff/pending with their reasons. The recorded sweeps (mirror mismatch, VDDA sweep, bias margins, crossings, low codes) are in doc/records/.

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
| `make bench-cpu` | the runs of a whole sign-off, bench by bench; `python3 tools/benchcpu.py build/signoff/hamstim` gives the CPU a run of a sign-off's folders |

## Tools

The project needs ngspice 45 with its shared library, the IHP SG13G2 kit under $PDK_ROOT (models compiled for ngspice, KLayout PCells and DRC deck), KLayout's Python module (for the layout script, from $PYTHON_EXE or the klayout package), Magic and Netgen (which `signoff extract` runs), Python 3.11 with pytest, numpy and matplotlib, GNU make and patch, and `signoff`, the sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level cells/hamstim.sp |
| benches/ | the whole-circuit testbenches (ngspice decks, and Python command benches for the trim search and the DNL walk) |
| benches/blocks/ | each block's own testbench |
| hamstim/ | Python: trim picker and trim-step transfer, DNL measurement, ngspice session, nodesets, corner and crossing headers |
| layout/ | the core's layout script, the project's own rule script and the finger merge of the extraction |
| tools/ | block bench runner, recorded sweeps, nodeset and typical-point generators, CPU table |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the Python code, and the planted circuit faults in tests/faults/ |
| doc/ | design review table, design notes, plots, recorded sweeps (doc/records/) |
