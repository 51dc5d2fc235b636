.subckt cdac IREF D A0 A1 A2 A3 A4 A5 VCASN VSS

* reference diode, three strings of three: a third of the unit sigma
* A stack of 4u devices conducts 2.3 % more than one 4u device at the same gate, so the
* reference devices are drawn at l=4.11u to bring the units back to IREF.
XREFCAS IREF VCASN REFTOP VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the three strings drawn in parallel: m=3 on each kit device draws their combined mismatch (a third of the sigma
* of one string, the sigma that the kit scales by 1/sqrt(m))
XREFA REFTOP IREF REFA VSS sg13_hv_nmos w=4u l=4.11u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XREFB REFA IREF REFB VSS sg13_hv_nmos w=4u l=4.11u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XREFC REFB IREF VSS VSS sg13_hv_nmos w=4u l=4.11u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* binary groups
* each bit's units are one kit device with m units in parallel: the kit scales its mismatch by 1/sqrt(m), the
* spread of m independent units
* units 4u/4u: 1.2 % sigma at 3.97 uA
* cascode 4u/0.5u a unit: units at vds 0.36 to 0.49 V with VCASN at 1.2 V
* switches w/l 1 a unit (at least 1u): under 0.1 V at 127 uA, 17 pA off at fast_hot

XSW0 D A0 TOP0 VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCAS0 TOP0 VCASN MID0 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU0 MID0 IREF VSS VSS sg13_hv_nmos w=4u l=4u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

XSW1 D A1 TOP1 VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCAS1 TOP1 VCASN MID1 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
XU1 MID1 IREF VSS VSS sg13_hv_nmos w=4u l=4u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

XSW2 D A2 TOP2 VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCAS2 TOP2 VCASN MID2 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4
XU2 MID2 IREF VSS VSS sg13_hv_nmos w=4u l=4u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u

XSW3 D A3 TOP3 VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCAS3 TOP3 VCASN MID3 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
XU3 MID3 IREF VSS VSS sg13_hv_nmos w=4u l=4u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u

XSW4 D A4 TOP4 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCAS4 TOP4 VCASN MID4 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=16
XU4 MID4 IREF VSS VSS sg13_hv_nmos w=4u l=4u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u

XSW5 D A5 TOP5 VSS sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XCAS5 TOP5 VCASN MID5 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=32
XU5 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u m=32 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends cdac
