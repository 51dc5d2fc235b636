.subckt pushpull X ELEC VBP VCASN VCASP VDDA VSS

* common-gate pair on X
* nmos gate at vdda: 0.45 v overdrive at 250 ua keeps np above its drain saturation
XNCG np VDDA X VSS sg13_hv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* pmos in its own well on x, so it matches the replica without body effect
* wide, so that x rises only 0.1 v from idle to cathodic full scale: leaves the polarity
* mirror 0.47 v at ff, 3.0 v, 70 c
XPCG nn VBP X X sg13_hv_pmos w=224u l=0.5u ng=32 as=44.66p ad=42.56p ps=250.8u pd=236.2u

* pmos source mirror 1:8, input side
* 4 x 72 um2, l 1.5 um: 0.1 % sigma at 250 ua, 0.3 v overdrive
XPMI VDDA np npc sourcequad
XPCI np VCASP npc VDDA sg13_hv_pmos w=108u l=0.5u ng=12 as=23.22p ad=20.52p ps=131.2u pd=112.6u

* pmos source mirror, output side: 32 of the input's devices
XPMO1 VDDA np npo sourceoctet
XPMO2 VDDA np npo sourceoctet
XPMO3 VDDA np npo sourceoctet
XPMO4 VDDA np npo sourceoctet
* cascode: 0.25 v overdrive at 2 ma
XPCO ELEC VCASP npo VDDA sg13_hv_pmos w=864u l=0.5u ng=96 as=166.9p ad=164.2p ps=919.1u pd=900.5u

* nmos sink mirror 1:8, input side
* 4 x 72 um2, l 2 um: 0.15 % sigma at 250 ua, 0.26 v overdrive
XNMI VSS nn nnc sinkquad
XNCI nn VCASN nnc VSS sg13_hv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* nmos sink mirror, output side
XNMO1 VSS nn nno sinkoctet
XNMO2 VSS nn nno sinkoctet
XNMO3 VSS nn nno sinkoctet
XNMO4 VSS nn nno sinkoctet
* cascode: 0.2 v overdrive at 2 ma
XNCO ELEC VCASN nno VSS sg13_hv_nmos w=480u l=0.5u ng=48 as=94.2p ad=91.2p ps=518.8u pd=498.2u
.ends pushpull

* four pmos mirror devices
.subckt sourcequad VDDA G D
XP1 D G VDDA VDDA sg13_hv_pmos w=48u l=1.5u ng=6 as=12.72p ad=9.12p ps=76.4u pd=50.28u
XP2 D G VDDA VDDA sg13_hv_pmos w=48u l=1.5u ng=6 as=12.72p ad=9.12p ps=76.4u pd=50.28u
XP3 D G VDDA VDDA sg13_hv_pmos w=48u l=1.5u ng=6 as=12.72p ad=9.12p ps=76.4u pd=50.28u
XP4 D G VDDA VDDA sg13_hv_pmos w=48u l=1.5u ng=6 as=12.72p ad=9.12p ps=76.4u pd=50.28u
.ends sourcequad

.subckt sourceoctet VDDA G D
XA VDDA G D sourcequad
XB VDDA G D sourcequad
.ends sourceoctet

* four nmos mirror devices
.subckt sinkquad VSS G D
XN1 D G VSS VSS sg13_hv_nmos w=36u l=2u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XN2 D G VSS VSS sg13_hv_nmos w=36u l=2u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XN3 D G VSS VSS sg13_hv_nmos w=36u l=2u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XN4 D G VSS VSS sg13_hv_nmos w=36u l=2u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
.ends sinkquad

.subckt sinkoctet VSS G D
XA VSS G D sinkquad
XB VSS G D sinkquad
.ends sinkoctet
