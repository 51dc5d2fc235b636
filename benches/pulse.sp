full-scale biphasic pulse into the electrode model
.include ../cells/hamstim.sp
.include fixture.sp
.include pulse.nodeset

VA VDDA 0 {vdd}
VD VDDD 0 {vddd}

* randles electrode, current sensed on the elec side
VIE ELEC el 0
RS el ecap 400
CDL ecap RET 1u
RCT ecap RET 100k

* amplitude code, full scale unless a row sets it, loaded 2 us before the cathodic phase as the sequencer
* does, so the run starts from the idle operating point; no trim
.param code=63
.param full='2m*code/63'
VAMP5 s_amp5 0 pwl(0 0 3u 0 3.01u {vddd*floor(code/32)})
VAMP4 s_amp4 0 pwl(0 0 3u 0 3.01u {vddd*(floor(code/16)-2*floor(code/32))})
VAMP3 s_amp3 0 pwl(0 0 3u 0 3.01u {vddd*(floor(code/8)-2*floor(code/16))})
VAMP2 s_amp2 0 pwl(0 0 3u 0 3.01u {vddd*(floor(code/4)-2*floor(code/8))})
VAMP1 s_amp1 0 pwl(0 0 3u 0 3.01u {vddd*(floor(code/2)-2*floor(code/4))})
VAMP0 s_amp0 0 pwl(0 0 3u 0 3.01u {vddd*(code-2*floor(code/2))})
VTRIM5 s_trim5 0 0
VTRIM4 s_trim4 0 0
VTRIM3 s_trim3 0 0
VTRIM2 s_trim2 0 0
VTRIM1 s_trim1 0 0
VTRIM0 s_trim0 0 0

* 5 us idle, 50 us cathodic, 10 us interphase, 50 us anodic, 5 us dead time, 20 us short
VCATH s_cath 0 pwl(0 0 5u 0 5.01u {vddd} 55u {vddd} 55.01u 0)
VANOD s_anod 0 pwl(0 0 65u 0 65.01u {vddd} 115u {vddd} 115.01u 0)
VSHORT s_short 0 pwl(0 0 120u 0 120.01u {vddd} 140u {vddd})

* step pacing at every control edge
XPACE1 pace t0=3u
XPACE2 pace t0=5u
XPACE3 pace t0=55u
XPACE4 pace t0=65u
XPACE5 pace t0=115u
XPACE6 pace t0=120u

* the paces keep the steps short at the edges; the settled phases take up to 1 us a step
.tran 20n 140u 0 1u

* phase currents, settled part of each phase
.meas tran i_cath_signed avg i(vie) from=15u to=55u
.meas tran i_cath param='-i_cath_signed'
.meas tran i_anod avg i(vie) from=75u to=115u
.meas tran phase_error_pct param='max(abs(i_cath-full), abs(i_anod-full))/full*100'

* charge up to the short edge
.meas tran q_cath integ i(vie) from=0 to=60u
.meas tran q_anod integ i(vie) from=60u to=120u
.meas tran q_net integ i(vie) from=0 to=120u
.meas tran net_charge_pct param='abs(q_net)/(full*50u)*100'
.meas tran width_cath_us param='-q_cath/i_cath*1e6'
.meas tran width_anod_us param='q_anod/i_anod*1e6'

* 10 to 90 % rise of each phase
.meas tran t10_cath when i(vie)={-0.1*full} fall=1
.meas tran t90_cath when i(vie)={-0.9*full} fall=1
.meas tran t10_anod when i(vie)={0.1*full} rise=1 td=60u
.meas tran t90_anod when i(vie)={0.9*full} rise=1 td=60u
.meas tran rise_us param='max(t90_cath-t10_cath, t90_anod-t10_anod)*1e6'

* phase-start overshoot, peak over settled current
.meas tran peak_cath_signed min i(vie) from=5u to=15u
.meas tran peak_anod max i(vie) from=65u to=75u
.meas tran overshoot_cath_pct param='(-peak_cath_signed/i_cath-1)*100'
.meas tran overshoot_anod_pct param='(peak_anod/i_anod-1)*100'
.meas tran overshoot_pct param='max(max(overshoot_cath_pct, overshoot_anod_pct), 0)'

* settling: error against the settled current 0.5 and 1 us after each phase edge
.meas tran i_cath_05 find i(vie) at=5.5u
.meas tran i_cath_10 find i(vie) at=6u
.meas tran i_anod_05 find i(vie) at=65.5u
.meas tran i_anod_10 find i(vie) at=66u
.meas tran settle_cath_05_pct param='abs(-i_cath_05/i_cath-1)*100'
.meas tran settle_cath_10_pct param='abs(-i_cath_10/i_cath-1)*100'
.meas tran settle_anod_05_pct param='abs(i_anod_05/i_anod-1)*100'
.meas tran settle_anod_10_pct param='abs(i_anod_10/i_anod-1)*100'

* switch gates in each phase
.meas tran sa_cath find v(xdut.sa) at=30u
.meas tran scb_cath find v(xdut.scb) at=30u
.meas tran sa_anod find v(xdut.sa) at=90u
.meas tran scb_anod find v(xdut.scb) at=90u
.meas tran esn_short find v(xdut.esn) at=130u
.meas tran esp_short find v(xdut.esp) at=130u
.meas tran ecap_end find v(ecap) at=140u
.meas tran ret_end find v(RET) at=140u
.meas tran elec_end_mv param='(ecap_end-ret_end)*1e3'
.end
