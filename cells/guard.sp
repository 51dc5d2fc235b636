.subckt guard AH AHB CH CHB SH SHB AM0 AM1 AM2 AM3 AM4 AM5 VDDD SA SCB SDB ESN ESP G0 G1 G2 G3 G4 G5 VDDA VSS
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
* weak pull-down: S_A opens a few ns after the dump switch has closed
XADN SA NSA VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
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
* weak pull-up: S_C opens after the dump switch has closed
XCDP SCB SC VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* dump select, active low: SDB = NSA nand NSC
* strong pull-downs close the dump at once when a phase ends; the weak pull-up opens it
* only about 10 ns after a phase switch has closed, so D is never left open
XDN1 SDB NSA DM VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDN2 DM NSC VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDP1 SDB NSA VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDP2 SDB NSC VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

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

* amplitude bits pass only while VDDD is present: G = AM and PRESENT
XG0N1 NG0 AM0 GM0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG0N2 GM0 PRESENT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG0P1 NG0 AM0 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG0P2 NG0 PRESENT VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG0IN G0 NG0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG0IP G0 NG0 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG1N1 NG1 AM1 GM1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG1N2 GM1 PRESENT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG1P1 NG1 AM1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG1P2 NG1 PRESENT VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG1IN G1 NG1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG1IP G1 NG1 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG2N1 NG2 AM2 GM2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG2N2 GM2 PRESENT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG2P1 NG2 AM2 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG2P2 NG2 PRESENT VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG2IN G2 NG2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG2IP G2 NG2 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG3N1 NG3 AM3 GM3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG3N2 GM3 PRESENT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG3P1 NG3 AM3 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG3P2 NG3 PRESENT VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG3IN G3 NG3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG3IP G3 NG3 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG4N1 NG4 AM4 GM4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG4N2 GM4 PRESENT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG4P1 NG4 AM4 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG4P2 NG4 PRESENT VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG4IN G4 NG4 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG4IP G4 NG4 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG5N1 NG5 AM5 GM5 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG5N2 GM5 PRESENT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG5P1 NG5 AM5 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG5P2 NG5 PRESENT VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG5IN G5 NG5 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG5IP G5 NG5 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
