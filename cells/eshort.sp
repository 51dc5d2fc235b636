.subckt eshort ELEC RET ESN ESP VDDA VSS
* drains on ELEC: fewer strips, less junction at the electrode
* with the pmos below: 110 ohm worst at slow_cold
XN ELEC ESN RET VSS sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XP ELEC ESP RET VDDA sg13_hv_pmos w=80u l=0.4u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
.ends
