.subckt hamstim VDDA VDDD VSS IREF ELEC RET AMP5 AMP4 AMP3 AMP2 AMP1 AMP0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CATH ANOD SHORT

* control inputs to the vdda domain
XLA0 AMP0 A0 A0B VDDD VDDA VSS lvlshift
XLA1 AMP1 A1 A1B VDDD VDDA VSS lvlshift
XLA2 AMP2 A2 A2B VDDD VDDA VSS lvlshift
XLA3 AMP3 A3 A3B VDDD VDDA VSS lvlshift
XLA4 AMP4 A4 A4B VDDD VDDA VSS lvlshift
XLA5 AMP5 A5 A5B VDDD VDDA VSS lvlshift
XLT0 TRIM0 T0 T0B VDDD VDDA VSS lvlshift
XLT1 TRIM1 T1 T1B VDDD VDDA VSS lvlshift
XLT2 TRIM2 T2 T2B VDDD VDDA VSS lvlshift
XLT3 TRIM3 T3 T3B VDDD VDDA VSS lvlshift
XLT4 TRIM4 T4 T4B VDDD VDDA VSS lvlshift
XLT5 TRIM5 T5 T5B VDDD VDDA VSS lvlshift
XLC CATH CH CHB VDDD VDDA VSS lvlshift
XLN ANOD AH AHB VDDD VDDA VSS lvlshift
XLS SHORT SH SHB VDDD VDDA VSS lvlshift
XGUARD AH AHB CH CHB SH SHB A0 A1 A2 A3 A4 A5 VDDD SA SCB SDB ESN ESP G0 G1 G2 G3 G4 G5 VDDA VSS guard

* current path
XBIAS IREF VBP VCASN VCASP VCASM ITB VDDA VSS biasgen
XDAC IREF D G0 G1 G2 G3 G4 G5 VCASN VSS cdac
XPOL D X SA SCB SDB VCASM VCASP VDDA VSS polarity
XCORE X ELEC VBP VCASN VCASP ITB T0 T1 T2 T3 T4 T5 T5B VDDA VSS core
XSHORT ELEC RET ESN ESP VDDA VSS eshort

* estimated wire loads between blocks
* x and d: 150 um each between dac, polarity and core
XWX X VSS cparasitic c=30f
XWD D VSS cparasitic c=30f
* elec and ret: 300 um to the pads, wide metal
XWE ELEC VSS cparasitic c=120f
XWR RET VSS cparasitic c=120f
* bias nets across the macro
XWBP VBP VSS cparasitic c=40f
XWCN VCASN VSS cparasitic c=80f
XWCP VCASP VDDA cparasitic c=80f
XWIT ITB VSS cparasitic c=20f
XWIR IREF VSS cparasitic c=60f
* switch gates
XWSA SA VSS cparasitic c=20f
XWSC SCB VSS cparasitic c=20f
XWSD SDB VSS cparasitic c=20f
XWCM VCASM VDDA cparasitic c=40f
XWEN ESN VSS cparasitic c=20f
XWEP ESP VSS cparasitic c=20f
XWA0 A0 VSS cparasitic c=5f
XWG0 G0 VSS cparasitic c=15f
XWA1 A1 VSS cparasitic c=5f
XWG1 G1 VSS cparasitic c=15f
XWA2 A2 VSS cparasitic c=5f
XWG2 G2 VSS cparasitic c=15f
XWA3 A3 VSS cparasitic c=5f
XWG3 G3 VSS cparasitic c=15f
XWA4 A4 VSS cparasitic c=5f
XWG4 G4 VSS cparasitic c=15f
XWA5 A5 VSS cparasitic c=5f
XWG5 G5 VSS cparasitic c=15f
XWT0 T0 VSS cparasitic c=15f
XWT1 T1 VSS cparasitic c=15f
XWT2 T2 VSS cparasitic c=15f
XWT3 T3 VSS cparasitic c=15f
XWT4 T4 VSS cparasitic c=15f
XWT5 T5 VSS cparasitic c=15f
XWT5B T5B VSS cparasitic c=15f
.ends hamstim
