.subckt polarity D X SA SCB SDB VCASM VBP VDDA VSS

* anodic switch, 65 mV at 250 uA
XSA D SA X VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* cathodic switch, 0.17 V at 250 uA and 3.0 V
XSC MIN SCB D VDDA sg13_hv_pmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u

* dump while no phase is selected
* The DAC current runs through the mirror input, so MIN (about 10 pF) stays at its cathodic level between phases
* and a cathodic phase starts without slewing it. D sits where it sits in the cathodic phase, and every DAC unit
* stays in saturation.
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

* output steering
* 320 um: about 10 mV at 250 uA, which comes out of the output cascode's margin
XSCO X SCB STEER VDDA sg13_hv_pmos w=320u l=0.5u ng=32 as=63.8p ad=60.8p ps=352.76u pd=332.16u
XSDO OL SOB STEER VDDA sg13_hv_pmos w=320u l=0.5u ng=32 as=63.8p ad=60.8p ps=352.76u pd=332.16u
* output load outside the cathodic phase: a copy of the core's common-gate pmos at the same current, so OL and
* STEER sit at the level that X takes in the cathodic phase and the overlap of both switches moves neither
XOL VSS VBP OL OL sg13_hv_pmos w=224u l=0.5u ng=32 as=44.66p ad=42.56p ps=250.8u pd=236.2u

* load select, the inverse of SCB
* SOB follows SCB, so the load opens only after the output switch has closed and closes before it opens.
XSON SOB SCB VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSOP SOB SCB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends polarity
