.subckt guard AH AHB CH CHB SH SHB VDDD SA SCB ESN ESP VDDA VSS
* vddd detector: a weak pmos chain gated by VDDD against a long nmos
* 24 x 0.3/10 um in series: 31 nA at slow_cold, 51 nA at fast_hot, twice that with VDDD at 0.6 V
XD1 D1 VDDD VDDA VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD2 D2 VDDD D1 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD3 D3 VDDD D2 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD4 D4 VDDD D3 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD5 D5 VDDD D4 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD6 D6 VDDD D5 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD7 D7 VDDD D6 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD8 D8 VDDD D7 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD9 D9 VDDD D8 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD10 D10 VDDD D9 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD11 D11 VDDD D10 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD12 D12 VDDD D11 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD13 D13 VDDD D12 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD14 D14 VDDD D13 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD15 D15 VDDD D14 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD16 D16 VDDD D15 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD17 D17 VDDD D16 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD18 D18 VDDD D17 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD19 D19 VDDD D18 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD20 D20 VDDD D19 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD21 D21 VDDD D20 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD22 D22 VDDD D21 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD23 D23 VDDD D22 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD24 DET VDDD D23 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3/14 um in two parts: static trip 0.80 to 0.86 V at the corners, 0.73 to 0.93 V at the supply crossings
XND1 DET VDDD DN VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND2 DN VDDD VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* long first inverter limits crowbar current while DET moves slowly
XI1N PRAW DET VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI1P PRAW DET VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2N ABSENT PRAW VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2P ABSENT PRAW VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3N PRESENT ABSENT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3P PRESENT ABSENT VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* anodic select: SA = AH and CHB and SHB and PRESENT
XA1N NSA AH A1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA2N A1 CHB A2 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA3N A2 SHB A3 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA4N A3 PRESENT VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA1P NSA AH VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA2P NSA CHB VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA3P NSA SHB VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA4P NSA PRESENT VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* driver for 0.3 pF
XADN SA NSA VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XADP SA NSA VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cathodic select, active low: SCB = not (CH and AHB and SHB and PRESENT)
XC1N NSC CH C1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC2N C1 AHB C2 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC3N C2 SHB C3 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC4N C3 PRESENT VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1P NSC CH VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2P NSC AHB VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3P NSC SHB VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4P NSC PRESENT VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCIN SC NSC VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCIP SC NSC VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCDN SCB SC VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCDP SCB SC VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* electrode short: ESN = not (SHB and PRESENT), ESP its complement
XS1N NES SHB S1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2N S1 PRESENT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1P NES SHB VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2P NES PRESENT VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSIN ES NES VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSIP ES NES VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* drivers for the eshort gates, 0.1 to 0.2 pF
XENN ESN ES VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XENP ESN ES VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XEPN ESP NES VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XEPP ESP NES VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends
