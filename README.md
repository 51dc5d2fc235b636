hamstim
=======

hamstim is a biphasic constant-current stimulator macro for the IHP SG13G2 process, built on 3.3 V sg13_hv MOS, for the microcontrollers of wearable neuromuscular stimulators. A 6-bit current DAC sets an input current of up to 250 uA, a polarity steering pair gives it a sign, and a complementary push-pull current amplifier with a gain of 8 sources or sinks up to 2 mA into the electrode. A 6-bit sign-and-magnitude trim current at the amplifier's input node cancels the offset between its two branches, so that zero amplitude gives almost zero electrode current. Its main figure is that current after production trim, at most 100 nA from 3.0 to 3.6 V and from 0 to 70 C.

```
 IREF ──► cdac ──D──► polarity ──► X ◄── trim (sign and magnitude)      VDDA 3.3 V
 (1 LSB)   6 bit      S_A: D─X       │                                  VDDD 1.2 V
           NMOS       S_C: D─pmirror─┘                                  VSS
                                     │
 biasgen ── VBP VCASN VCASP ITB ──► pushpull ──► ELEC ──► electrode ──► RET
                                     NMOS CG ─► PMOS 1:8 mirror (anodic)
                                     PMOS CG ─► NMOS 1:8 mirror (cathodic)
 AMP[5:0] TRIM[5:0] CATH ANOD SHORT (1.2 V) ──► lvlshift x15 ──► guard ──► switch gates (3.3 V)
 eshort: ELEC to RET while SHORT, or while VDDD is absent
```

## Results

Every circuit is transistor level and every figure below comes from the schematic: no block is drawn yet, and the model does not exist yet. All figures are from the CI sign-off run of commit 2a54d9d: `bash .ci/run` on a clean clone with an empty HOME on 2026-12-25, whose `signoff run signoff/hamstim.toml` took 2654 s (44 minutes) on 8 cores. The run of commit d958278 the same day, with the same circuits and benches, gave the same figures in 3299 s. The pulse, compliance and quiescent figures are the runs without mismatch at each corner. The DNL and the zero-amplitude currents are the worst of the mismatch samples at each corner (20 samples; for the zero-amplitude currents also 0 and 70 C and 3.0 and 3.6 V).

| figure | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| phase current error, full-scale biphasic pulse | 5 % | 0.52 % | 0.21 % | 0.87 % | pulse |
| net charge before shorting | 2 % | 0.45 % | 0.34 % | 1.10 % | pulse |
| rise time, 10 to 90 % | 2 us | 0.034 us | 0.024 us | 0.047 us | pulse |
| full-scale error at 3.0 V, ELEC at RET -0.9 and +0.9 V | 5 % | 0.42 % | 0.16 % | 1.76 % | compliance |
| quiescent current, VDDA + VDDD + IREF | 25 uA | 10.6 uA | | | quiescent |
| amplitude DNL, worst polarity, worst of 20 samples | 0.5 LSB | 0.32 LSB | 0.33 LSB | 0.31 LSB | linearity |
| zero-amplitude current before trim, worst of the measured runs | reported | 129 nA | 118 nA | 140 nA | leakage |
| zero-amplitude current after trim, worst of the measured runs | 100 nA | 67 nA | 68 nA | 69 nA | leakage |

Three sampled rows are not yet met, because some of their runs give no value: 5 of the 240 zero-amplitude runs fail to converge at their operating point, and 21 of the 60 mismatch pulses and 3 of the 60 full-scale mismatch runs stop in ngspice with 'timestep too small'. Their measured runs are within the limits (net charge at most 1.39 %, full scale at most 3.07 %). The stretch row at 2.7 V is missed at slow_cold (7.0 % phase error) and met at the other corners.

Figures still missed, and every part not built yet, are listed in signoff/pending with their reasons.

## Use

| command | what it does |
|---|---|
| `make pulse` | the main job: the whole-circuit full-scale biphasic pulse at the typical corner; prints its figures and writes doc/pulse.png |
| `make check` | the test command that CI runs: the project's own tests, `signoff run` on every configuration in signoff/, then the pending list |
| `make sim BENCH=pulse CORNER=tt` | one bench at one corner, nominal; the leakage bench has mismatch rows only, so it needs `SAMPLES=2` or more |
| `make block BLOCK=cdac CORNER=tt` | one block's own bench, in build/block/ |

## Tools

The project needs ngspice 45 with its shared library, the IHP SG13G2 kit under $PDK_ROOT (models compiled for ngspice), Python 3.11 with pytest, numpy and matplotlib, GNU make and patch, and `signoff`, the sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level cells/hamstim.sp |
| benches/ | the whole-circuit testbenches (ngspice decks, and Python command benches for the trim search and the DNL walk) |
| benches/blocks/ | each block's own testbench |
| hamstim/ | Python: trim picker, DNL measurement, ngspice session, corner headers |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the Python code, and the planted circuit faults in tests/faults/ |
| doc/ | design review table, design notes, plots |
