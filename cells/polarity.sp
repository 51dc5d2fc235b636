.subckt polarity D X SA SCB SDB VCASM VCASP VDDA VSS

* anodic switch, 65 mV at 250 uA
XSA D SA X VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* cathodic switch, 0.17 V at 250 uA and 3.0 V
XSC MIN SCB D VDDA sg13_hv_pmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u

* dump while no phase is selected, into the mirror input
* The DAC current runs through the mirror input between phases, so MIN (about 10 pF) stays at its cathodic level,
* and D stays where it sits in the cathodic phase, tied to MIN through S_D or S_C at every change.
XSD MIN SDB D VDDA sg13_hv_pmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u

* 1:1 mirror, input side
* 12 x 80 um2 a side: 0.12 % sigma at 250 uA, length draw included; m=12 on the kit device draws the
* mismatch of twelve devices in parallel
* short and wide (80/1 um), near weak inversion, for a low saturation voltage in the cathodic phase
XMIN NIN MIN VDDA VDDA sg13_hv_pmos w=80u l=1u ng=8 m=12 as=18.2p ad=15.2p ps=103.6u pd=83.04u
* cascodes in their own wells, no body effect; wide for a low saturation voltage
* VCASM tracks x at full scale, so the output cascode keeps its margin as x rises
XCIN MIN VCASM NIN NIN sg13_hv_pmos w=480u l=0.5u ng=48 as=94.2p ad=91.2p ps=518.8u pd=498.2u

* 1:1 mirror, output side
XMOUT NOUT MIN VDDA VDDA sg13_hv_pmos w=80u l=1u ng=8 m=12 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XCOUT STEER VCASM NOUT NOUT sg13_hv_pmos w=480u l=0.5u ng=48 as=94.2p ad=91.2p ps=518.8u pd=498.2u

* output steering, make-before-break: STEER to X in the cathodic phase, to the load OL at every other time
* 320 um each: 5 to 8 mV at 250 uA, which comes out of the output cascode's margin
XSCO X SCX STEER VDDA sg13_hv_pmos w=320u l=0.5u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u
XSDO OL SOB STEER VDDA sg13_hv_pmos w=320u l=0.5u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u

* selects: SCX, SCB buffered for the output switch's 0.8 pF of gate, and SOB, SCB inverted for the load switch
* At a phase end SCB rises through the guard's weak pull-up (about 7 ns at tt). SOB's inverter switches early in
* that rise (strong pull-down) and SB's late (weak pull-down), so the load closes about 3 ns before the output
* switch opens; with SOB driven from SCX instead, the output switch opened first and the full-scale current
* jumped 60 % at the phase end (fast_hot). At a cathodic start SCB falls within 1 ns: SB, and so SCX, switch
* first, and SOB rises through a weak pull-up over about 8 ns, so the load opens about 7 ns after the output
* switch has closed. SOB stays low in the anodic phase, so STEER never floats.
XSBN SB SCB VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSBP SB SCB VDDA VDDA sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSXN SCX SB VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSXP SCX SB VDDA VDDA sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSON SOB SCB VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSOP SOB SCB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output load outside the cathodic phase: a copy of the core's common-gate pmos (224/0.5 um, own well), so at the
* same current OL and STEER sit where X sits in the cathodic phase and the overlap of both switches moves neither
* Its gate has its own replica (VBL, below), not VBP: on VBP its coupling moved X at every cathodic start.
XOL VSS VBL OL OL sg13_hv_pmos w=224u l=0.5u ng=32 as=44.66p ad=42.56p ps=250.8u pd=236.2u
* bleed into the load, a copy of the VCASP diode (about 0.5 uA, the quiescent current of the common-gate pair):
* OL keeps a DC current in the cathodic phase, when its switch is open, and sits near the idle level of X
XPOB OL VCASP VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* load bias: a copy of the bias generator's translinear replica branch (XNR, XPR) at its 0.5 uA, so VBL follows
* VBP at every corner without loading it
XNRL VDDA VDDA SRCL VSS sg13_hv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPRL VBL VBL SRCL SRCL sg13_hv_pmos w=224u l=0.5u ng=32 as=44.66p ad=42.56p ps=250.8u pd=236.2u
XNKR VBL KA VSS VSS sg13_hv_nmos w=1u l=10u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* VBL held to VDDA, 1.3 pF (300 um2): OL steps by up to 0.35 V when the load switch joins it to STEER at a phase
* end. Without this the load's gate followed through its own gate-source capacitance (VBL up 1.1 V at full scale,
* fast_hot), so the load let STEER rise to VDDA; with it VBL moves 0.1 V and STEER rises at most 0.13 V above its
* cathodic level. VBL carries no part of the electrode current: its settling after power-up (about 7 us at
* 0.5 uA) delays no phase.
XCBL VDDA VBL VDDA VDDA sg13_hv_pmos w=30u l=10u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u

* keep-alive reference: a copy of the VCASP diode (0.5 uA, an eighth of a DAC unit from IREF in the bias
* generator) into sixteen unit devices; the replica sink above takes sixteen units, each keep-alive sink one
* In power-down, with VCASP parked at VDDA, the keep-alive and the load bias are off.
XPKA KA VCASP VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNKA KA KA VSS VSS sg13_hv_nmos w=1u l=10u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* keep-alive, about 31 nA, through the mirror input whenever the DAC current is not there, so that MIN, NIN, D,
* NOUT, STEER and OL have a DC current at zero amplitude and in either phase
* from D, always: between phases through the mirror input and its copy into the load; in the cathodic phase
* through the mirror into X, and in the anodic phase straight from X through S_A. Both phases carry the same
* 31 nA (0.25 uA at the electrode, under 1 % of an LSB), so it cancels in a balanced pulse's net charge, and
* outside the phases nothing of it reaches X. Gated off in the cathodic phase instead, it would leave MIN
* without a DC path at code 0 there.
XNK1 D KA VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* from MIN, in the anodic phase only, when D and its current have gone to X; its copy ends in the load
XSK MIN SA SK VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNK2 SK KA VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends polarity
