supply current at zero amplitude
.include ../cells/hamstim.sp
.include fixture.sp
* the pulse bench's starting points: its first state is this bench's, zero amplitude and no phase with the same
* electrode; from nothing the operating point failed every homotopy at tt with the steered polarity mirror
.include pulse.nodeset

VA VDDA 0 {vdd}
VD VDDD 0 {vddd}

VIE ELEC el 0
RS el ecap 400
CDL ecap RET 1u
RCT ecap RET 100k

* zero amplitude, no phase, no trim; then full scale loaded with no phase from 40 us
VAMP5 s_amp5 0 pwl(0 0 40u 0 40.01u {vddd})
VAMP4 s_amp4 0 pwl(0 0 40u 0 40.01u {vddd})
VAMP3 s_amp3 0 pwl(0 0 40u 0 40.01u {vddd})
VAMP2 s_amp2 0 pwl(0 0 40u 0 40.01u {vddd})
VAMP1 s_amp1 0 pwl(0 0 40u 0 40.01u {vddd})
VAMP0 s_amp0 0 pwl(0 0 40u 0 40.01u {vddd})
VTRIM5 s_trim5 0 0
VTRIM4 s_trim4 0 0
VTRIM3 s_trim3 0 0
VTRIM2 s_trim2 0 0
VTRIM1 s_trim1 0 0
VTRIM0 s_trim0 0 0
VCATH s_cath 0 0
VANOD s_anod 0 0
VSHORT s_short 0 0

* step pacing at every control edge
XPACE1 pace t0=40u

.tran 100n 60u 0 200n

* vdda carries the iref source too
.meas tran ivdda avg i(va) from=20u to=40u
.meas tran ivddd avg i(vd) from=20u to=40u
.meas tran idle_ua param='-(ivdda+ivddd)*1e6'
.meas tran iref_pin_ua avg par('(250u/63 + (v(vdda)-v(iref))/1g)*1e6') from=20u to=40u
.meas tran vref_pin find v(iref) at=40u

* full scale held ahead of a pulse: the dac current runs through the dump load
.meas tran ivdda_loaded avg i(va) from=50u to=60u
.meas tran ivddd_loaded avg i(vd) from=50u to=60u
.meas tran loaded_ua param='-(ivdda_loaded+ivddd_loaded)*1e6'
.end
