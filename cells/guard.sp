.subckt guard AH AHB CH CHB SH SHB AM0 AM1 AM2 AM3 AM4 AM5 VDDD SA SCB SDB ESN ESP G0 G1 G2 G3 G4 G5 VDDA VSS
* vddd detector: copies of the shifter pull-down against copies of its latch pmos, so the trip follows the shifters
* reference: 60 x 0.3/10 um at full gate drive under a diode, 12 nA at slow_cold, 28 nA at fast_hot
XDR DB DB VDDA VDDA sg13_hv_pmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC1 DC1 VSS DB VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC2 DC2 VSS DC1 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC3 DC3 VSS DC2 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC4 DC4 VSS DC3 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC5 DC5 VSS DC4 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC6 DC6 VSS DC5 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC7 DC7 VSS DC6 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC8 DC8 VSS DC7 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC9 DC9 VSS DC8 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC10 DC10 VSS DC9 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC11 DC11 VSS DC10 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC12 DC12 VSS DC11 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC13 DC13 VSS DC12 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC14 DC14 VSS DC13 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC15 DC15 VSS DC14 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC16 DC16 VSS DC15 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC17 DC17 VSS DC16 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC18 DC18 VSS DC17 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC19 DC19 VSS DC18 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC20 DC20 VSS DC19 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC21 DC21 VSS DC20 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC22 DC22 VSS DC21 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC23 DC23 VSS DC22 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC24 DC24 VSS DC23 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC25 DC25 VSS DC24 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC26 DC26 VSS DC25 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC27 DC27 VSS DC26 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC28 DC28 VSS DC27 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC29 DC29 VSS DC28 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC30 DC30 VSS DC29 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC31 DC31 VSS DC30 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC32 DC32 VSS DC31 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC33 DC33 VSS DC32 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC34 DC34 VSS DC33 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC35 DC35 VSS DC34 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC36 DC36 VSS DC35 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC37 DC37 VSS DC36 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC38 DC38 VSS DC37 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC39 DC39 VSS DC38 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC40 DC40 VSS DC39 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC41 DC41 VSS DC40 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC42 DC42 VSS DC41 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC43 DC43 VSS DC42 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC44 DC44 VSS DC43 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC45 DC45 VSS DC44 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC46 DC46 VSS DC45 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC47 DC47 VSS DC46 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC48 DC48 VSS DC47 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC49 DC49 VSS DC48 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC50 DC50 VSS DC49 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC51 DC51 VSS DC50 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC52 DC52 VSS DC51 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC53 DC53 VSS DC52 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC54 DC54 VSS DC53 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC55 DC55 VSS DC54 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC56 DC56 VSS DC55 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC57 DC57 VSS DC56 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC58 DC58 VSS DC57 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC59 DC59 VSS DC58 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDC60 VSS VSS DC59 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* two copies of the shifter latch pmos, so DET charges at twice the reference current
XDM1 DET DB VDDA VDDA sg13_hv_pmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDM2 DET DB VDDA VDDA sg13_hv_pmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* 26 units of the shifter pull-down length in series, 1/390 of a pull-down
XDN1 DET VDDD DN1 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN2 DN1 VDDD DN2 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN3 DN2 VDDD DN3 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN4 DN3 VDDD DN4 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN5 DN4 VDDD DN5 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN6 DN5 VDDD DN6 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN7 DN6 VDDD DN7 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN8 DN7 VDDD DN8 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN9 DN8 VDDD DN9 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN10 DN9 VDDD DN10 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN11 DN10 VDDD DN11 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN12 DN11 VDDD DN12 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN13 DN12 VDDD DN13 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN14 DN13 VDDD DN14 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN15 DN14 VDDD DN15 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN16 DN15 VDDD DN16 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN17 DN16 VDDD DN17 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN18 DN17 VDDD DN18 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN19 DN18 VDDD DN19 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN20 DN19 VDDD DN20 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN21 DN20 VDDD DN21 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN22 DN21 VDDD DN22 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN23 DN22 VDDD DN23 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN24 DN23 VDDD DN24 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN25 DN24 VDDD DN25 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN26 DN25 VDDD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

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
XDS1N SDB NSA DM VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDS2N DM NSC VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDS1P SDB NSA VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDS2P SDB NSC VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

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
