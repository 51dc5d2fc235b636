.subckt lvlshift IN OUT OUTB VDDD VDDA VSS
* input inverter on VDDD
XLN INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLP INB IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pull-downs: 10 squares against the 0.05-square latch pmos
XN1 SETB IN VSS VSS sg13_hv_nmos w=4.5u l=0.45u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XN2 SET INB VSS VSS sg13_hv_nmos w=4.5u l=0.45u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u

* latch: long and narrow so the pull-downs win down to 0.70 V of VDDD at ss, 0 C
* the guard copies this device and the pull-down in its VDDD detector: resize them together
XP1 SETB SET VDDA VDDA sg13_hv_pmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2 SET SETB VDDA VDDA sg13_hv_pmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output inverters for 0.5 pF
XON OUT SETB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOP OUT SETB VDDA VDDA sg13_hv_pmos w=5u l=0.4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XBN OUTB SET VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBP OUTB SET VDDA VDDA sg13_hv_pmos w=5u l=0.4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends
