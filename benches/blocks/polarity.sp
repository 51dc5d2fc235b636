polarity block bench: output stack margins at cathodic full scale, D in every state, off-state current into X
.include corner.spice
.include @ROOT@/cells/pushpull.sp
.include @ROOT@/cells/trim.sp
.include @ROOT@/cells/core.sp
.include @ROOT@/cells/cdac.sp
.include @ROOT@/cells/polarity.sp
.include @ROOT@/cells/biasgen.sp
.include @ROOT@/cells/lvlshift.sp
.include @ROOT@/cells/guard.sp
.include @ROOT@/cells/eshort.sp
.include @ROOT@/cells/hamstim.sp
.include @ROOT@/benches/fixture.sp


* the polarity pair sees its real X, D and VCASM in the whole circuit
* one transient from the idle point, because an operating point at full scale is not found at every crossing:
* amplitude at 1 us, cathodic 3 to 9 us, dump 9 to 12 us, anodic 13 to 18 us, idle from 19 us
VA VDDA 0 {vdd}
VD VDDD 0 {vddd}
VE ELEC 0 pwl(0 {vdd/2-0.9} 12u {vdd/2-0.9} 12.5u {vdd/2+0.9})
VAMP5 s_amp5 0 pwl(0 0 1u 0 1.01u {vddd} 19u {vddd} 19.01u 0)
VAMP4 s_amp4 0 pwl(0 0 1u 0 1.01u {vddd} 19u {vddd} 19.01u 0)
VAMP3 s_amp3 0 pwl(0 0 1u 0 1.01u {vddd} 19u {vddd} 19.01u 0)
VAMP2 s_amp2 0 pwl(0 0 1u 0 1.01u {vddd} 19u {vddd} 19.01u 0)
VAMP1 s_amp1 0 pwl(0 0 1u 0 1.01u {vddd} 19u {vddd} 19.01u 0)
VAMP0 s_amp0 0 pwl(0 0 1u 0 1.01u {vddd} 19u {vddd} 19.01u 0)
VTRIM5 s_trim5 0 0
VTRIM4 s_trim4 0 0
VTRIM3 s_trim3 0 0
VTRIM2 s_trim2 0 0
VTRIM1 s_trim1 0 0
VTRIM0 s_trim0 0 0
VCATH s_cath 0 pwl(0 0 3u 0 3.01u {vddd} 9u {vddd} 9.01u 0)
VANOD s_anod 0 pwl(0 0 13u 0 13.01u {vddd} 18u {vddd} 18.01u 0)
VSHORT s_short 0 0

XPACE1 pace t0=1u
XPACE2 pace t0=3u
XPACE3 pace t0=9u
XPACE4 pace t0=13u
XPACE5 pace t0=18u
XPACE6 pace t0=19u

.control
set noaskquit
save v(vdda) v(xdut.x) v(xdut.vcasm) v(xdut.d) v(xdut.xpol.nout) i(ve)
+ @n.xdut.xpol.xmout.nsg13_hv_pmos[vdss] @n.xdut.xpol.xcout.nsg13_hv_pmos[vdss]
+ @n.xdut.xpol.xcout.nsg13_hv_pmos[ids] @n.xdut.xpol.xcin.nsg13_hv_pmos[ids]
+ @n.xdut.xpol.xdl.nsg13_hv_pmos[ids] @n.xdut.xpol.xsa.nsg13_hv_nmos[ids]
tran 20n 30u 0 200n

* cathodic full scale
let cath = 8.5u
let mirror_margin_mv_t = (v(vdda) - v(xdut.xpol.nout) - abs(@n.xdut.xpol.xmout.nsg13_hv_pmos[vdss]))*1e3
meas tran mirror_margin_mv find mirror_margin_mv_t at=$&cath
let cascode_margin_mv_t = (v(xdut.xpol.nout) - v(xdut.x) - abs(@n.xdut.xpol.xcout.nsg13_hv_pmos[vdss]))*1e3
meas tran cascode_margin_mv find cascode_margin_mv_t at=$&cath
let x_below_vdda_v_t = v(vdda) - v(xdut.x)
meas tran x_below_vdda_v find x_below_vdda_v_t at=$&cath
let vcasm_below_x_v_t = v(xdut.x) - v(xdut.vcasm)
meas tran vcasm_below_x_v find vcasm_below_x_v_t at=$&cath
meas tran d_cathodic_v find v(xdut.d) at=$&cath
let mirror_gain_error_pct_t = (@n.xdut.xpol.xcout.nsg13_hv_pmos[ids]/@n.xdut.xpol.xcin.nsg13_hv_pmos[ids] - 1)*100
meas tran mirror_gain_error_pct find mirror_gain_error_pct_t at=$&cath
let i_cathodic_ma_t = -i(ve)*1e3
meas tran i_cathodic_ma find i_cathodic_ma_t at=$&cath

* full scale loaded, no phase: the dump holds D
meas tran d_dump_v find v(xdut.d) at=11.5u
let dump_ua_t = abs(@n.xdut.xpol.xdl.nsg13_hv_pmos[ids])*1e6
meas tran dump_ua find dump_ua_t at=11.5u

* anodic full scale
meas tran d_anodic_v find v(xdut.d) at=17.5u

* zero amplitude, no phase, 10 us after the anodic phase: what the mirror output still leaves in X
let x_leak_na_t = abs(@n.xdut.xpol.xcout.nsg13_hv_pmos[ids])*1e9
meas tran x_leak_na find x_leak_na_t at=29.5u
let sa_leak_na_t = abs(@n.xdut.xpol.xsa.nsg13_hv_nmos[ids])*1e9
meas tran sa_leak_na find sa_leak_na_t at=29.5u
meas tran d_idle_v find v(xdut.d) at=29.5u
.endc
.end
