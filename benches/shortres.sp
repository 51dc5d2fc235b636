on-resistance of the electrode short with the control supply present
.include ../cells/hamstim.sp
.include fixture.sp

VA VDDA 0 {vdd}
VD VDDD 0 {vddd}

* elec forced 50 mV above, then below, the return
VE ELEC 0 pwl(0 {vdd/2} 5u {vdd/2} 5.1u {vdd/2+0.05} 10u {vdd/2+0.05} 10.1u {vdd/2-0.05} 15u {vdd/2-0.05})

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
VCATH s_cath 0 0
VANOD s_anod 0 0
VSHORT s_short 0 pwl(0 0 2u 0 2.01u {vddd})

* step pacing at every control edge
XPACE1 pace t0=2u

.tran 20n 15u

.meas tran i_above avg i(vir) from=8u to=10u
.meas tran e_above avg v(ELEC) from=8u to=10u
.meas tran r_above avg v(RETPIN) from=8u to=10u
.meas tran v_above param='e_above-r_above'
.meas tran i_below avg i(vir) from=13u to=15u
.meas tran e_below avg v(ELEC) from=13u to=15u
.meas tran r_below avg v(RETPIN) from=13u to=15u
.meas tran v_below param='e_below-r_below'
.meas tran ron_above param='v_above/i_above'
.meas tran ron_below param='v_below/i_below'
.meas tran ron_ohm param='max(ron_above, ron_below)'
.end
