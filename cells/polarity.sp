.subckt polarity D X SA SCB VCASP VDDA VSS

* anodic switch, 65 mV at 250 uA
XSA D SA X VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* cathodic switch, 0.17 V at 250 uA and 3.0 V
XSC MIN SCB D VDDA sg13_hv_pmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u

* 1:1 mirror, input side
* 12 x 40 um2 a side: 0.17 % sigma at 250 uA, length draw included
* With S_C open the mirror gate floats up to VDDA, so the output carries only its
* off current (at most 0.17 nA into X at fast_hot in its block bench) and needs no pull-up.
XMIN0 NIN MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMIN1 NIN MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMIN2 NIN MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMIN3 NIN MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMIN4 NIN MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMIN5 NIN MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMIN6 NIN MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMIN7 NIN MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMIN8 NIN MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMIN9 NIN MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMIN10 NIN MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMIN11 NIN MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* cascodes in their own wells: no body effect, so the mirror keeps 0.39 V or more
XCIN MIN VCASP NIN NIN sg13_hv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* 1:1 mirror, output side
XMOUT0 NOUT MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMOUT1 NOUT MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMOUT2 NOUT MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMOUT3 NOUT MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMOUT4 NOUT MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMOUT5 NOUT MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMOUT6 NOUT MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMOUT7 NOUT MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMOUT8 NOUT MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMOUT9 NOUT MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMOUT10 NOUT MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMOUT11 NOUT MIN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XCOUT X VCASP NOUT NOUT sg13_hv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
.ends polarity
