full-scale current at the edges of the output range
.include ../cells/hamstim.sp
.include fixture.sp
.include compliance.nodeset

VA VDDA 0 {vdd}
VD VDDD 0 {vddd}

* elec held at ret -0.9 v in the cathodic phase, +0.9 v in the anodic, then -0.95 v
VE ELEC 0 pwl(0 {vdd/2} 2u {vdd/2} 2.5u {vdd/2-0.9} 9.5u {vdd/2-0.9} 10u {vdd/2+0.9} 17.5u {vdd/2+0.9} 18u {vdd/2-0.95})

* full scale loaded 2 us before the first phase, so the run starts from the idle operating point
VAMP5 s_amp5 0 pwl(0 0 1u 0 1.01u {vddd})
VAMP4 s_amp4 0 pwl(0 0 1u 0 1.01u {vddd})
VAMP3 s_amp3 0 pwl(0 0 1u 0 1.01u {vddd})
VAMP2 s_amp2 0 pwl(0 0 1u 0 1.01u {vddd})
VAMP1 s_amp1 0 pwl(0 0 1u 0 1.01u {vddd})
VAMP0 s_amp0 0 pwl(0 0 1u 0 1.01u {vddd})
VTRIM5 s_trim5 0 0
VTRIM4 s_trim4 0 0
VTRIM3 s_trim3 0 0
VTRIM2 s_trim2 0 0
VTRIM1 s_trim1 0 0
VTRIM0 s_trim0 0 0
VCATH s_cath 0 pwl(0 0 3u 0 3.01u {vddd} 9u {vddd} 9.01u 0 19u 0 19.01u {vddd})
VANOD s_anod 0 pwl(0 0 11u 0 11.01u {vddd} 17u {vddd} 17.01u 0)
VSHORT s_short 0 0

* step pacing at every control edge
XPACE1 pace t0=1u
XPACE2 pace t0=3u
XPACE3 pace t0=9u
XPACE4 pace t0=11u
XPACE5 pace t0=17u
XPACE6 pace t0=19u

.tran 50n 25u 0 200n

* current out of elec flows into ve
.meas tran i_cath_signed avg i(ve) from=6u to=9u
.meas tran i_anod avg i(ve) from=14u to=17u
.meas tran i_cath param='-i_cath_signed'
.meas tran fs_error_pct param='max(abs(i_cath-2m), abs(i_anod-2m))/2m*100'
.meas tran i_cath_095_signed avg i(ve) from=22u to=25u
.meas tran loss_095_pct param='(1+i_cath_095_signed/i_cath)*100'
.meas tran iref_pin_ua avg par('(250u/63 + (v(vdda)-v(iref))/1g)*1e6') from=6u to=9u
.end
