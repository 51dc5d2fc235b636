operating point at the start of the DNL walk: code 0, cathodic phase, ELEC held at mid-supply
.include ../cells/hamstim.sp
.include fixture.sp

VA VDDA 0 {vdd}
VD VDDD 0 {vddd}
VE ELEC 0 {vdd/2}

VAMP5 s_amp5 0 0
VAMP4 s_amp4 0 0
VAMP3 s_amp3 0 0
VAMP2 s_amp2 0 0
VAMP1 s_amp1 0 0
VAMP0 s_amp0 0 0
VTRIM5 s_trim5 0 0
VTRIM4 s_trim4 0 0
VTRIM3 s_trim3 0 0
VTRIM2 s_trim2 0 0
VTRIM1 s_trim1 0 0
VTRIM0 s_trim0 0 0
VCATH s_cath 0 {vddd}
VANOD s_anod 0 0
VSHORT s_short 0 0

.op
.end
