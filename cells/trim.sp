.subckt trim X ITB T0 T1 T2 T3 T4 T5 T5B VCASN VCASP VDDA VSS

* reference of 31 units, one draw that only scales the range
XMREFC ITB VCASN refs VSS sg13_hv_nmos w=1u l=2u ng=1 m=31 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMREF refs ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 m=31 as=5.1p ad=2.85p ps=31.36u pd=15.76u

* bit 0, 1 unit
* 150 um2 a unit: 1.7 % sigma in weak inversion, 3.7 sigma on the 7 to 8 step
XMU0_0 unit0 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
* switch under the cascode, so that off it sees only a few hundred mV; 0.5/1 um: at 8 nA a unit it only
* needs to pass the current, and a small drain keeps its 70 C off-state leakage far below a unit
XMSW0 casc0 T0 unit0 VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* cascode, 1/2 um a unit (m= scales it with the bit): holds the unit's drain near VCASN - Vgs, so the
* binary weights do not depend on the voltage at X and the switch sees no more than a few hundred mV
XMC0 mag VCASN casc0 VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 1, 2 units
XMU1_0 unit1 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU1_1 unit1 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMSW1 casc1 T1 unit1 VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC1 mag VCASN casc1 VSS sg13_hv_nmos w=1u l=2u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 2, 4 units
XMU2_0 unit2 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU2_1 unit2 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU2_2 unit2 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU2_3 unit2 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMSW2 casc2 T2 unit2 VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC2 mag VCASN casc2 VSS sg13_hv_nmos w=1u l=2u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 3, 8 units
XMU3_0 unit3 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU3_1 unit3 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU3_2 unit3 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU3_3 unit3 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU3_4 unit3 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU3_5 unit3 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU3_6 unit3 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU3_7 unit3 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMSW3 casc3 T3 unit3 VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC3 mag VCASN casc3 VSS sg13_hv_nmos w=1u l=2u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 4, 16 units
XMU4_0 unit4 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU4_1 unit4 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU4_2 unit4 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU4_3 unit4 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU4_4 unit4 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU4_5 unit4 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU4_6 unit4 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU4_7 unit4 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU4_8 unit4 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU4_9 unit4 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU4_10 unit4 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU4_11 unit4 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU4_12 unit4 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU4_13 unit4 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU4_14 unit4 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMU4_15 unit4 ITB VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMSW4 casc4 T4 unit4 VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC4 mag VCASN casc4 VSS sg13_hv_nmos w=1u l=2u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sign steering, 1/1 um: at most 250 nA, so only their leakage at 70 C (pA) matters; T5B sends the
* magnitude straight from X (positive correction), T5 through the PMOS mirror into X (negative)
XMSP X T5B mag VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN diode T5 mag VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* source mirror for the negative sign, 200 um2 a side (two 10/10 um devices): 1:1 within about 0.5 % sigma,
* well below the quantisation; long L keeps it in saturation at 250 nA with little headroom
XMPD1 pin diode VDDA VDDA sg13_hv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPO1 pout diode VDDA VDDA sg13_hv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPO2 pout diode VDDA VDDA sg13_hv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPD2 pin diode VDDA VDDA sg13_hv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* PMOS cascodes, 5/2 um, gated by VCASP like the push-pull's: the output copy does not follow X
XMPDC diode VCASP pin VDDA sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPOC X VCASP pout VDDA sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

.ends trim
