.subckt core X ELEC VBP VCASN VCASP ITB T0 T1 T2 T3 T4 T5 T5B VDDA VSS
XAMP X ELEC VBP VCASN VCASP VDDA VSS pushpull
XTRIM X ITB T0 T1 T2 T3 T4 T5 T5B VCASN VCASP VDDA VSS trim
.ends core
