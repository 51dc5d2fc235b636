hamstim datasheet
=================

hamstim is a biphasic constant-current stimulator macro for IHP SG13G2, built on 3.3 V sg13_hv MOS, for the microcontrollers of wearable neuromuscular stimulators. It sources or sinks up to 2 mA into an electrode in 63 steps. Its main figure is the DC current that it leaks into the electrode at zero amplitude after production trim, at most 100 nA from 3.0 to 3.6 V and from 0 to 70 C.

A 6-bit binary-weighted NMOS current DAC scales the reference current IREF to an input current of up to 250 uA. A polarity steering pair takes that current out of the amplifier's input node X for the anodic phase, or through a PMOS 1:1 mirror into X for the cathodic phase. Between phases the current runs through the mirror's input while its output is steered into a load, so that the mirror stays at its operating level and every cathodic phase starts without slewing it. The complementary push-pull current amplifier splits the input current between an NMOS and a PMOS common-gate device, whose gate voltages come from a cascode bias generator, and cascoded mirrors with a gain of 8 source (anodic) or sink (cathodic) the electrode current. Each side carries 4 uA of quiescent current. A 6-bit sign-and-magnitude trim current at X balances the two branches, so that zero amplitude with neither phase selected gives zero electrode current. Level shifters take every control input from the 1.2 V domain to VDDA, and a guard block decodes the phase selects, holds the electrode short on and the phases off while VDDD is absent, and forces the amplitude bits off with it. A separate phase sequencer in the 1.2 V domain (rtl/sequencer.sv) produces the control sequence of one pulse.

.. code-block:: none

    IREF --> cdac --D--> polarity --> X <-- trim (sign and magnitude)       VDDA 3.3 V
    (1 LSB)   6 bit      S_A: D-X       |                                   VDDD 1.2 V
              NMOS       S_C: D-pmirror-+                                   VSS
                         S_D: D-pmirror input, output to a load (no phase)
                                        |
    biasgen -- VBP VCASN VCASP VCASM ITB --> pushpull --> ELEC --> electrode --> RET
                                        NMOS CG -> PMOS 1:8 mirror (anodic)
                                        PMOS CG -> NMOS 1:8 mirror (cathodic)
    AMP[5:0] TRIM[5:0] CATH ANOD SHORT (1.2 V) --> lvlshift x15 --> guard --> switch gates (3.3 V)
    eshort: ELEC to RET while SHORT, or while VDDD is absent

    sequencer (1.2 V logic): clk rst_n start amplitude widths --> AMP[5:0] CATH ANOD SHORT

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - control inputs and the level shifters' input stage
   * - VSS
     - supply
     - 0 V
     - common ground
   * - IREF
     - input
     - VDDA
     - reference current of 250/63 uA (3.968 uA) sunk into the macro, one DAC unit
   * - ELEC
     - output
     - VDDA
     - electrode; current out of ELEC is positive (anodic)
   * - RET
     - inout
     - VDDA
     - electrode return at mid-supply; the short ties ELEC to it
   * - AMP[5:0]
     - input
     - VDDD
     - amplitude code; code 63 is 2 mA
   * - TRIM[5:0]
     - input
     - VDDD
     - offset trim, sign (TRIM[5], set for a negative code) and magnitude; 0 adds no correction
   * - CATH, ANOD
     - input
     - VDDD
     - phase selects; both high select neither
   * - SHORT
     - input
     - VDDD
     - electrode short; overrides both phases

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Range
     - Note
   * - VDDA
     - 3.0 to 3.6 V
     - 2.7 V is a stretch target
   * - VDDD
     - 1.08 to 1.32 V
     -
   * - Junction temperature
     - 0 to 70 C
     -
   * - IREF
     - 3.968 uA
     - from a source of at least 1 Gohm
   * - Electrode load
     - 400 ohm in series with 1 uF shunted by 100 kohm, returned to RET
     - the model of every testbench
   * - RET
     - VDDA/2, at most 10 ohm
     - supplied by the system
   * - Control inputs
     - edges of 10 ns or more
     - through 1 kohm in every testbench

The corners are typical (tt, 3.3 V, 27 C, VDDD 1.2 V), slow and cold (ss, 3.0 V, 0 C, VDDD 1.08 V, resistors and capacitors at their worst case) and fast and hot (ff, 3.6 V, 70 C, VDDD 1.32 V, best case). The zero-amplitude rows cover 3.0 and 3.6 V and 0 and 70 C at every corner.

Electrical characteristics
--------------------------

The table holds the worst value of every row of the sign-off at each corner, over its mismatch samples (fixed seeds) and its supply and temperature points. Whole-circuit figures simulate the push-pull core (amplifier, trim array and output mirrors) from its extracted layout and every other block from its schematic. The model rows compare the Verilog-A model, on parameters from block runs of the same netlist, corner and sample, with the transistors. The logic rows come from Icarus and from the stock OpenROAD flow, which times its own slow and fast corners. The table and the parameters below it are generated from the sign-off run that their first line names.

.. include:: characteristics.rst

Curves
------

The curves are drawn by tools/datasheet_plots.py from the run folders of the same sign-off run.

.. figure:: biphasic.png

   Full-scale biphasic pulse into the electrode model at tt: 50 us cathodic, 10 us interphase, 50 us anodic, 5 us dead time, then the short. Transistors with the extracted core, and the Verilog-A model on parameters from the same run.

.. figure:: dnl.png

   Amplitude DNL against code at tt, mismatch sample 1, ELEC held at RET.

.. figure:: trim.png

   Zero-amplitude electrode current against trim code at tt, 3.3 V, 27 C, every mismatch sample of the trim-step bench. The shaded band is the 100 nA limit.

.. figure:: compliance.png

   Full-scale current against output voltage, cathodic (circles) and anodic (squares), nominal sample at each corner, from the model bench's held-output run.

.. figure:: core_layout.png

   Layout of the push-pull core, 272 x 324 um, drawn by layout/core.py.

Production trim
---------------

The trim is set once for every part at 3.3 V and 27 C, with the amplitude code at zero and neither phase selected. The electrode current is measured at code 0 and at a probe code 16 steps against its sign (code -16 for a positive current). The nulling code is interpolated from these two currents and measured. Where its current is within half the interpolated step of zero, it is programmed, so most parts take three measurements. Otherwise the neighbouring code towards the null is measured, and the search moves on in that direction while the new code is better and still more than half a step off, for at most six more codes. The code with the smallest current magnitude is programmed, the code nearer zero winning a tie. A positive code raises the electrode current. TRIM[5] holds the sign, set for a negative code, and TRIM[4:0] the magnitude.

The search keeps no state, so the tester calls it with every current measured so far and is told the next step:

.. code-block:: none

   python3 -m hamstim.trim 0=100e-9 -16=-900e-9 -2=-10e-9

Each argument is a code from -31 to 31 and the current at it in amperes. The first call holds code 0 alone.

.. list-table::
   :header-rows: 1

   * - Standard output
     - Meaning
   * - ``measure CODE``
     - measure the current at CODE, then call again with it added
   * - ``trim CODE CURRENT``
     - program CODE, whose measured current in amperes is CURRENT

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - the next step is printed
   * - 1
     - the current does not rise with the code, so the part cannot be trimmed
   * - 2
     - an argument is missing or malformed, a current is not finite, a code is given twice or lies outside -31 to 31, or a code was measured that the search did not ask for

Every refusal prints one line on standard error. In Python the same search is ``hamstim.trim.next_step``, which returns the code to measure or the chosen code, and ``hamstim.trim.pick``, which runs it with a measuring callable. The leakage testbench of the sign-off runs exactly this search on every mismatch sample, then measures the trimmed current over the supply and temperature range.

Phase sequencer
---------------

The sequencer is synthesisable SystemVerilog in the 1.2 V domain. It counts in cycles of its clock, 10 MHz nominal, and its width inputs are static configuration written by the microcontroller while it is idle. They are captured when a pulse starts.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 68

   * - Port
     - Dir
     - Width
     - Function
   * - clk
     - in
     - 1
     - sequencer clock, 10 MHz nominal
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low; every output is low during reset and until a pulse starts
   * - start
     - in
     - 1
     - high at a rising clock edge in idle starts one pulse; held high, it starts the next pulse one idle cycle after the last
   * - amplitude
     - in
     - 6
     - amplitude code loaded onto AMP for the pulse
   * - lead
     - in
     - 8
     - cycles from AMP loaded to CATH; raised to 20 (2 us) when lower
   * - cath_width
     - in
     - 10
     - cathodic phase in cycles; 0 counts as 1
   * - gap_width
     - in
     - 8
     - interphase in cycles; 0 skips it
   * - anod_width
     - in
     - 10
     - anodic phase in cycles; 0 counts as 1
   * - dead_width
     - in
     - 8
     - dead time after the anodic phase, AMP cleared, in cycles; 0 skips it
   * - short_width
     - in
     - 10
     - electrode short in cycles; 0 gives no short
   * - busy
     - out
     - 1
     - high from start to the end of the short
   * - amp
     - out
     - 6
     - AMP[5:0]: the captured code from the load state to the end of the anodic phase, 0 otherwise
   * - cath, anod, short_out
     - out
     - 1 each
     - CATH, ANOD and SHORT

A pulse runs through load (AMP driven for ``lead`` cycles), cathodic (CATH), interphase, anodic (ANOD), dead time and short, then returns to idle. Every output comes from a register, CATH and ANOD are never high in the same cycle, and AMP is loaded at least 2 us ahead of the cathodic phase and cleared when the anodic phase ends. The DAC current flows into the dump load while AMP is held without a phase, 263 uA at full scale (quiescent testbench at tt, CI sign-off run of commit 36de788), so the amplitude is loaded only around a pulse.

The sequencer is checked by a self-checking testbench around a behavioural model of the macro (benches/sequencer/), which runs 63 pulses, among them the minimum lead, zero widths, a start held high, a start during a pulse and a reset in every state, and counts every miss. A reset test in Icarus fails on any output bit that is unknown during or after reset with every input unknown. The stock OpenROAD flow for ihp-sg13g2 places and routes it (flow/run.sh) with the slow and fast Liberty corners and a 5 % derate. Its rows are in the table above.

Verilog-A model
---------------

model/hamstim.va models the electrode current of the macro in continuous time, with the same pins as the macro but the supplies and IREF. Each control input is decoded by a smooth threshold at half of VDDD. With the amplitude code c, the trim code t and the output voltage v = V(ELEC) - V(RET), the electrode current is

.. code-block:: none

   I = p_a * g_a * LSB * c * (1 + d_a * (63 - c)/63) * (1 - s_a * v) * (1 - exp(-(e_a - v)/k_a))
     - p_c * g_c * LSB * c * (1 + d_c * (63 - c)/63) * (1 + s_c * v) * (1 - exp(-(v - e_c)/k_c))
     + I_0 + t_step * t + t_bow * t^2

where LSB is 2 mA/63, g the phase gain at full scale, d its change towards code 0, s the output conductance about RET, e the compliance edge and k its knee, each for the anodic (a) and the cathodic (c) side. The phase enables p follow the phase selects through a first-order lag whose time constant is the measured start lag while a phase turns on and the end lag while it turns off, so a phase delivers its current for its width less the start lag plus the end lag. The short is a resistance between ELEC and RET while SHORT is high, 95 ohm by default, the worst on-resistance of the short's testbench in the same run. The model uses no event functions, because OpenVAF compiles them wrongly, and ``make model`` compiles it with OpenVAF.

The model bench (benches/model.py) takes every parameter from block runs of the same hamstim netlist, corner and mismatch sample in one ngspice session: the zero-amplitude current at trim codes -16, 0 and +16, a transient with ELEC held by a source that steps each phase through six output voltages and three codes, and the phase edges of that transient. It then runs the transistors' full-scale pulse and the model's pulse into the electrode model, and prints the difference of their net charges. Its nominal parameters are listed above. ``make model-records`` runs the model over every amplitude code (net charge) and every trim code (zero-amplitude current) at each corner and writes doc/records/model-codes.txt and doc/records/model-trim.txt.

The same bench forces a current into X with ELEC held at RET, sweeps it from -260 to +260 uA and reduces the transfer, driven by a cosine of amplitude x, to its DC shift and second harmonic. For the push-pull transfer out = beta*in + dbeta*sqrt(in^2/4 + I^2) both equal dbeta*x^2/(16*I) at small x, and they tend to dbeta*x/pi and 2*dbeta*x/(3*pi) at large x, so the figures at 1, 16 and 250 uA show the amplifier's crossover and its gain asymmetry between the phases.

Harmonic measurement
^^^^^^^^^^^^^^^^^^^^

``hamstim.harmonics`` reduces one or more periods of a sampled waveform to its mean and the signed coefficient c of c*cos(2*w*t). ``measure`` takes samples spaced uniformly over whole periods, end point excluded, with t = 0 at the first sample. ``measure_timed`` takes the phase from the time axis and drops a last sample that repeats the phase of the first. A cosine drive into a transfer that curves upwards gives a positive c, and a sine drive gives -c. ``drive`` applies x*cos(w*t) to a transfer over 16384 points and returns the DC shift, the mean output less the output at zero input, with c. A tabulated transfer is interpolated linearly. A waveform that is missing, empty, not numeric, not finite, not uniformly sampled, shorter than 8 samples a period or not a whole number of periods is refused.

For the push-pull transfer, with S = x^2 + 4*I^2 and the parameter m = x^2/S, ``closed_form`` gives:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Closed form
     - Small x
     - Large x
   * - DC shift
     - dbeta*(sqrt(S)*E(m)/pi - I)
     - dbeta*x^2/(16*I)
     - dbeta*x/pi
   * - Second harmonic
     - 2*dbeta*sqrt(S)*((2 - m)*E(m) - 2*(1 - m)*K(m))/(3*pi*m)
     - dbeta*x^2/(16*I)
     - 2*dbeta*x/(3*pi)

Below m = 1e-3 the second harmonic is evaluated as dbeta*x^2/(8*sqrt(S))*2F1(1/2, 3/2; 3; m), because the elliptic form cancels there. The measurement agrees with these forms within 1e-8 relative from x/I = 0.01 to 1e4 (tests/test_harmonics.py, run by `make test` in every CI run).

Integration notes
-----------------

IREF must come from a high-impedance source, because every output current scales with it. RET must be held at mid-supply by the system, within 10 ohm, because the electrode current returns through it. A phase may start only after AMP has been loaded for 2 us, so that the DAC and the polarity mirror settle, and AMP must be cleared after the anodic phase to return to the quiescent current. With AMP loaded and no phase selected the supply carries about twice the DAC current (516 uA at full scale, tt), because the DAC current runs through the polarity mirror's input and its copy through the mirror's load. A cathodic phase that follows an anodic one needs about 1 us of interphase, with neither phase selected, for the mirror's input to settle back to its cathodic level (polarity block bench). The trim code is programmed once per part and held on TRIM for as long as VDDA is present. With a phase selected at amplitude code 0 the keep-alive reaches the electrode (about 0.25 uA), so CATH and ANOD must be held low between pulses. The zero-amplitude figures hold with neither phase selected.

When VDDD falls below the detector's falling trip, the guard's detector forces both phases off, the DAC off and the short on, and at power-up with VDDD absent the short is on and no phase can start. VDDD is reported present at 1.0 V at most and absent at least 50 mV above the level at which any phase or short shifter could fail to change state.

Control inputs must have edges of 10 ns or more. CATH and ANOD high together select neither phase, and SHORT overrides both.
