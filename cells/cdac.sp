.subckt cdac IREF D A0 A1 A2 A3 A4 A5 VCASN VSS

* reference diode, three strings of three: a third of the unit sigma
* A stack of 4u devices conducts 2.3 % more than one 4u device at the same gate, so the
* reference devices are drawn at l=4.11u to bring the units back to IREF.
XREFCAS IREF VCASN REFTOP VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XREF0A REFTOP IREF REF0A VSS sg13_hv_nmos w=4u l=4.11u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XREF0B REF0A IREF REF0B VSS sg13_hv_nmos w=4u l=4.11u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XREF0C REF0B IREF VSS VSS sg13_hv_nmos w=4u l=4.11u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XREF1A REFTOP IREF REF1A VSS sg13_hv_nmos w=4u l=4.11u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XREF1B REF1A IREF REF1B VSS sg13_hv_nmos w=4u l=4.11u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XREF1C REF1B IREF VSS VSS sg13_hv_nmos w=4u l=4.11u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XREF2A REFTOP IREF REF2A VSS sg13_hv_nmos w=4u l=4.11u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XREF2B REF2A IREF REF2B VSS sg13_hv_nmos w=4u l=4.11u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XREF2C REF2B IREF VSS VSS sg13_hv_nmos w=4u l=4.11u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* binary groups
* units 4u/4u: 1.2 % sigma at 3.97 uA
* cascode 4u/0.5u a unit: units at vds 0.36 to 0.49 V with VCASN at 1.2 V
* switches w/l 1 a unit (at least 1u): under 0.1 V at 127 uA, 17 pA off at fast_hot

XSW0 D A0 TOP0 VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCAS0 TOP0 VCASN MID0 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU0_0 MID0 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

XSW1 D A1 TOP1 VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCAS1 TOP1 VCASN MID1 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
XU1_0 MID1 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU1_1 MID1 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

XSW2 D A2 TOP2 VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCAS2 TOP2 VCASN MID2 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4
XU2_0 MID2 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU2_1 MID2 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU2_2 MID2 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU2_3 MID2 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

XSW3 D A3 TOP3 VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCAS3 TOP3 VCASN MID3 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
XU3_0 MID3 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU3_1 MID3 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU3_2 MID3 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU3_3 MID3 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU3_4 MID3 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU3_5 MID3 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU3_6 MID3 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU3_7 MID3 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

XSW4 D A4 TOP4 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCAS4 TOP4 VCASN MID4 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=16
XU4_0 MID4 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU4_1 MID4 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU4_2 MID4 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU4_3 MID4 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU4_4 MID4 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU4_5 MID4 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU4_6 MID4 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU4_7 MID4 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU4_8 MID4 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU4_9 MID4 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU4_10 MID4 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU4_11 MID4 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU4_12 MID4 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU4_13 MID4 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU4_14 MID4 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU4_15 MID4 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

XSW5 D A5 TOP5 VSS sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XCAS5 TOP5 VCASN MID5 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=32
XU5_0 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_1 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_2 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_3 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_4 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_5 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_6 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_7 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_8 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_9 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_10 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_11 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_12 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_13 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_14 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_15 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_16 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_17 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_18 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_19 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_20 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_21 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_22 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_23 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_24 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_25 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_26 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_27 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_28 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_29 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_30 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5_31 MID5 IREF VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends cdac
