.subckt biasgen IREF VBP VCASN VCASP ITB VDDA VSS

* translinear replicas of the common-gate pair
* nmos replica gate and drain at vdda, so vbn is vdda itself
XNR VDDA VDDA src VSS sg13_hv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* pmos replica in its own well on its source, like the common-gate pmos on x
XPR VBP VBP src src sg13_hv_pmos w=112u l=0.5u ng=16 as=23.38p ad=21.28p ps=132.7u pd=118.1u

* replica branch sink, 0.5 ua
XNC1 VBP VCASN s1 VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS1 s1 IREF VSS VSS stack8

* vcasp diode: 1.3 v below vdda at 0.5 ua
XPD VCASP VCASP VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* level shift, not a cascode: gated by VCASN it closed a loop through XPS with a zero-current state
XNC2 VCASP VCASP s2 VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS2 s2 IREF VSS VSS stack8

* vcasn diode fed by a copy of the vcasp diode
XPS VCASN VCASP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XND VCASN VCASN VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trim bias, half the vcasp branch: two long devices in series
XPT1 pt VCASP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT2 ITB VCASP pt VDDA sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends biasgen

* eight dac unit devices in series: about an eighth of the unit current (a little more, as a stack conducts more than its length ratio)
.subckt stack8 D G S B
XU1 D G n1 B sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU2 n1 G n2 B sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU3 n2 G n3 B sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU4 n3 G n4 B sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5 n4 G n5 B sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU6 n5 G n6 B sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU7 n6 G n7 B sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU8 n7 G S B sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends stack8
