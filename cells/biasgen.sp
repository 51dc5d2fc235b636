.subckt biasgen IREF VBP VCASN VCASP VCASM ITB VDDA VSS

* translinear replicas of the common-gate pair
* nmos replica gate and drain at vdda, so vbn is vdda itself
XNR VDDA VDDA src VSS sg13_hv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* pmos replica in its own well on its source, like the common-gate pmos on x
XPR VBP VBP src src sg13_hv_pmos w=224u l=0.5u ng=32 as=44.66p ad=42.56p ps=250.8u pd=236.2u
* vbp held to vdda, 0.9 pF (200 um2)
* At a cathodic start X rises 0.1 to 0.35 V within tens of ns, and the common-gate pmos couples VBP, which the
* 0.5 uA replica branch alone could not hold: VBP rose 0.4 V with X and the current overshot 16 % at code 16
* (tt). With this capacitor VBP moves about 0.1 V at a full-scale start. Its 0.2 pF of gates and 0.9 pF fall
* the 2.05 V from VDDA in 4.5 us at 0.5 uA (wake-up).
XCBP VDDA VBP VDDA VDDA sg13_hv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* replica branch sink, 0.5 ua
XNC1 VBP VCASN s1 VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS1 s1 IREF VSS VSS stack8

* vcasp diode: 1.3 v below vdda at 0.5 ua
* four 2/10 um units in series, w/l 0.05 and 80 um2: the trim span follows its match to the trim bias
* fingers of 0.5 um, because 2 um fingers lose the narrow-width threshold shift and put VCASP 43 mv lower
XPD1 pd1 VCASP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XPD2 pd2 VCASP pd1 VDDA sg13_hv_pmos w=2u l=10u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XPD3 pd3 VCASP pd2 VDDA sg13_hv_pmos w=2u l=10u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XPD4 VCASP VCASP pd3 VDDA sg13_hv_pmos w=2u l=10u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
* level shift, not a cascode: gated by VCASN it closed a loop through XPS with a zero-current state
XNC2 VCASP VCASP s2 VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS2 s2 IREF VSS VSS stack8

* vcasn diode fed by a copy of the vcasp diode
XPS VCASN VCASP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XND VCASN VCASN VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trim bias, a stack of the diode's units: two positions of seven in parallel, then eight single units,
* 0.483 of the diode's w/l; ITB is 0.484 of the branch at every corner (248 na at tt), which centres
* the trim span at 1.99 to 2.02 ua a side over the corners
XPT1 pt1 VCASP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=4 m=7 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XPT2 pt2 VCASP pt1 VDDA sg13_hv_pmos w=2u l=10u ng=4 m=7 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XPT3 pt3 VCASP pt2 VDDA sg13_hv_pmos w=2u l=10u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XPT4 pt4 VCASP pt3 VDDA sg13_hv_pmos w=2u l=10u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XPT5 pt5 VCASP pt4 VDDA sg13_hv_pmos w=2u l=10u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XPT6 pt6 VCASP pt5 VDDA sg13_hv_pmos w=2u l=10u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XPT7 pt7 VCASP pt6 VDDA sg13_hv_pmos w=2u l=10u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XPT8 pt8 VCASP pt7 VDDA sg13_hv_pmos w=2u l=10u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XPT9 pt9 VCASP pt8 VDDA sg13_hv_pmos w=2u l=10u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XPT10 ITB VCASP pt9 VDDA sg13_hv_pmos w=2u l=10u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u

* polarity mirror cascode bias: xr copies x at full scale, VCASM sits a weak-inversion
* pmos gate-source voltage below it
* feed of about 1 ua into xr; the VCASM sink takes 0.5 ua, the replica the rest
* a weak-inversion mirror, because xr leaves it only 0.37 v at ff, 3.0 v, where a copy of the
* VCASP diode falls into triode
XPF pf pf VDDA VDDA sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNC5 pf VCASN s5 VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS5 s5 IREF VSS VSS stack8
XPM xr pf VDDA VDDA sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* replica of the common-gate pmos at about three times its full-scale density, own well on xr:
* xr sits 0.1 v above x at full scale
* drains to ground: it takes whatever the VCASM sink leaves, so no two sources fight over xr
XPRM VSS VBP xr xr sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* wide diode in weak inversion, own well on xr: tracks the cascode's threshold, so both devices
* of the polarity output stack keep about 70 mv or more above saturation at every corner
XPDM VCASM VCASM xr xr sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XNC4 VCASM VCASN s4 VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS4 s4 IREF VSS VSS stack8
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
