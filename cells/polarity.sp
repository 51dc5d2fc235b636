.subckt polarity D X SA SCB SDB VCASM VDDA VSS

* anodic switch, 65 mV at 250 uA
XSA D SA X VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* cathodic switch, 0.17 V at 250 uA and 3.0 V
XSC MIN SCB D VDDA sg13_hv_pmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u

* dump switch and load while no phase is selected
* D stays near its cathodic level, so the dac units never leave saturation between phases
XSD DL SDB D VDDA sg13_hv_pmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
* half the mirror input's w/l: D close to its cathodic level at every code
XDL DL DL VDDA VDDA sg13_hv_pmos w=480u l=1u ng=48 as=94.2p ad=91.2p ps=518.8u pd=498.2u

* 1:1 mirror, input side
* 12 x 80 um2 a side: 0.12 % sigma at 250 uA, length draw included; m=12 on the kit device draws the
* mismatch of twelve devices in parallel
* short and wide (80/1 um), near weak inversion, for a low saturation voltage in the cathodic phase
* With S_C open the mirror gate floats up to VDDA, so the output carries only its
* off current (at most 0.17 nA into X at fast_hot in its block bench) and needs no pull-up.
XMIN NIN MIN VDDA VDDA sg13_hv_pmos w=80u l=1u ng=8 m=12 as=18.2p ad=15.2p ps=103.6u pd=83.04u
* cascodes in their own wells, no body effect; wide for a low saturation voltage
* VCASM tracks x at full scale, so the output cascode keeps its margin as x rises
XCIN MIN VCASM NIN NIN sg13_hv_pmos w=480u l=0.5u ng=48 as=94.2p ad=91.2p ps=518.8u pd=498.2u

* 1:1 mirror, output side
XMOUT NOUT MIN VDDA VDDA sg13_hv_pmos w=80u l=1u ng=8 m=12 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XCOUT X VCASM NOUT NOUT sg13_hv_pmos w=480u l=0.5u ng=48 as=94.2p ad=91.2p ps=518.8u pd=498.2u
.ends polarity
