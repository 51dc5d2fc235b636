full-scale current at the edges of the output range
.include ../cells/hamstim.sp
.include fixture.sp
.include compliance.nodeset

VA VDDA 0 {vdd}
VD VDDD 0 {vddd}

* elec held at ret -0.9 v in the cathodic phase, +0.9 v in the anodic, then -0.95 v
VE ELEC 0 pwl(0 {vdd/2} 4u {vdd/2} 5u {vdd/2-0.9} 27u {vdd/2-0.9} 28u {vdd/2+0.9} 52u {vdd/2+0.9} 53u {vdd/2-0.95})

* full scale loaded 2 us before the first phase, so the run starts from the idle operating point
VAMP5 s_amp5 0 pwl(0 0 3u 0 3.01u {vddd})
VAMP4 s_amp4 0 pwl(0 0 3u 0 3.01u {vddd})
VAMP3 s_amp3 0 pwl(0 0 3u 0 3.01u {vddd})
VAMP2 s_amp2 0 pwl(0 0 3u 0 3.01u {vddd})
VAMP1 s_amp1 0 pwl(0 0 3u 0 3.01u {vddd})
VAMP0 s_amp0 0 pwl(0 0 3u 0 3.01u {vddd})
VTRIM5 s_trim5 0 0
VTRIM4 s_trim4 0 0
VTRIM3 s_trim3 0 0
VTRIM2 s_trim2 0 0
VTRIM1 s_trim1 0 0
VTRIM0 s_trim0 0 0
VCATH s_cath 0 pwl(0 0 5u 0 5.01u {vddd} 25u {vddd} 25.01u 0 55u 0 55.01u {vddd})
VANOD s_anod 0 pwl(0 0 30u 0 30.01u {vddd} 50u {vddd} 50.01u 0)
VSHORT s_short 0 0

.tran 50n 75u 0 200n

* current out of elec flows into ve
.meas tran i_cath_signed avg i(ve) from=15u to=25u
.meas tran i_anod avg i(ve) from=40u to=50u
.meas tran i_cath param='-i_cath_signed'
.meas tran fs_error_pct param='max(abs(i_cath-2m), abs(i_anod-2m))/2m*100'
.meas tran i_cath_095_signed avg i(ve) from=65u to=75u
.meas tran loss_095_pct param='(1+i_cath_095_signed/i_cath)*100'
.meas tran iref_pin_ua avg par('(250u/63 + (v(vdda)-v(iref))/1g)*1e6') from=15u to=25u
.end
