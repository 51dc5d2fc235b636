full-scale biphasic pulse into the electrode model
.include ../cells/hamstim.sp
.include fixture.sp

VA VDDA 0 {vdd}
VD VDDD 0 {vddd}

* randles electrode, current sensed on the elec side
VIE ELEC el 0
RS el ecap 400
CDL ecap RET 1u
RCT ecap RET 100k

* full scale, no trim
VAMP5 s_amp5 0 {vddd}
VAMP4 s_amp4 0 {vddd}
VAMP3 s_amp3 0 {vddd}
VAMP2 s_amp2 0 {vddd}
VAMP1 s_amp1 0 {vddd}
VAMP0 s_amp0 0 {vddd}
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

.tran 20n 140u 0 50n

* phase currents, settled part of each phase
.meas tran i_cath_signed avg i(vie) from=15u to=55u
.meas tran i_cath param='-i_cath_signed'
.meas tran i_anod avg i(vie) from=75u to=115u
.meas tran phase_error_pct param='max(abs(i_cath-2m), abs(i_anod-2m))/2m*100'

* charge up to the short edge
.meas tran q_cath integ i(vie) from=0 to=60u
.meas tran q_anod integ i(vie) from=60u to=120u
.meas tran q_net integ i(vie) from=0 to=120u
.meas tran net_charge_pct param='abs(q_net)/100n*100'
.meas tran width_cath_us param='-q_cath/i_cath*1e6'
.meas tran width_anod_us param='q_anod/i_anod*1e6'

* 10 to 90 % rise of each phase
.meas tran t10_cath when i(vie)=-0.2m fall=1
.meas tran t90_cath when i(vie)=-1.8m fall=1
.meas tran t10_anod when i(vie)=0.2m rise=1 td=60u
.meas tran t90_anod when i(vie)=1.8m rise=1 td=60u
.meas tran rise_us param='max(t90_cath-t10_cath, t90_anod-t10_anod)*1e6'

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
