loss of the control supply during a cathodic phase, then power-up without it
.include ../cells/hamstim.sp
.include fixture.sp
.include vdddloss.nodeset

* vddd falls from 20 to 30 us; vdda falls at 60 us and comes back from 80 to 90 us with vddd still at 0
.param vdddoff=30u
.param tcross={20u + 10u*(vddd-0.6)/vddd}
VA VDDA 0 pwl(0 {vdd} 60u {vdd} 62u 0 80u 0 90u {vdd})
VD VDDD 0 pwl(0 {vddd} 20u {vddd} {vdddoff} 0)

VIE ELEC el 0
RS el ecap 400
CDL ecap RET 1u
RCT ecap RET 100k

BAMP iamp 0 v='i(vie)+i(vir)'
RAMPSENSE iamp 0 1g

* full scale loaded 2 us before the phase; the controller's outputs then fall with its supply
VAMP5 s_amp5 0 pwl(0 0 3u 0 3.01u {vddd} 20u {vddd} {vdddoff} 0)
VAMP4 s_amp4 0 pwl(0 0 3u 0 3.01u {vddd} 20u {vddd} {vdddoff} 0)
VAMP3 s_amp3 0 pwl(0 0 3u 0 3.01u {vddd} 20u {vddd} {vdddoff} 0)
VAMP2 s_amp2 0 pwl(0 0 3u 0 3.01u {vddd} 20u {vddd} {vdddoff} 0)
VAMP1 s_amp1 0 pwl(0 0 3u 0 3.01u {vddd} 20u {vddd} {vdddoff} 0)
VAMP0 s_amp0 0 pwl(0 0 3u 0 3.01u {vddd} 20u {vddd} {vdddoff} 0)
VTRIM5 s_trim5 0 0
VTRIM4 s_trim4 0 0
VTRIM3 s_trim3 0 0
VTRIM2 s_trim2 0 0
VTRIM1 s_trim1 0 0
VTRIM0 s_trim0 0 0
VCATH s_cath 0 pwl(0 0 5u 0 5.01u {vddd} 20u {vddd} {vdddoff} 0)
VANOD s_anod 0 0
VSHORT s_short 0 0

* step pacing at the amplitude load and the phase start
XPACE1 pace t0=3u
XPACE2 pace t0=5u

* backward euler: the trip and the short switch together in nanoseconds, and gear2 stops there
.option maxord=1
.tran 20n 140u

.meas tran i_before avg v(iamp) from=10u to=20u
.meas tran q_trip integ v(iamp) from={tcross} to=60u
.meas tran trip_charge_nc param='abs(q_trip)*1e9'
.meas tran q_powerup integ v(iamp) from=90u to=140u
.meas tran powerup_charge_nc param='abs(q_powerup)*1e9'
.meas tran esn_end find v(xdut.esn) at=140u
.meas tran sa_end find v(xdut.sa) at=140u
.meas tran scb_end find v(xdut.scb) at=140u
.end
