polarity block bench: output stack margins at cathodic full scale, the mirror and its output held in the dump, the idle path's levels at zero amplitude, off-state current into X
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
* starting points: the pulse bench's nodesets at this corner (tools/runblock.sh writes them); from nothing every
* homotopy and the transient fallback failed at tt, fast_hot and fast_hot_3v0 in one run or another
.include nodeset.spice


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
save v(vdda) v(xdut.x) v(xdut.vcasm) v(xdut.vbp) v(xdut.d) v(xdut.xpol.nout) v(xdut.xpol.min) v(xdut.xpol.nin)
+ v(xdut.xpol.steer) v(xdut.xpol.ol) v(xdut.xpol.vbl) i(ve)
+ @n.xdut.xpol.xmout.nsg13_hv_pmos[vdss] @n.xdut.xpol.xcout.nsg13_hv_pmos[vdss]
+ @n.xdut.xpol.xcout.nsg13_hv_pmos[ids] @n.xdut.xpol.xcin.nsg13_hv_pmos[ids]
+ @n.xdut.xpol.xsd.nsg13_hv_pmos[ids] @n.xdut.xpol.xol.nsg13_hv_pmos[ids]
+ @n.xdut.xpol.xsco.nsg13_hv_pmos[ids] @n.xdut.xpol.xsa.nsg13_hv_nmos[ids]
+ @n.xdut.xpol.xnk1.nsg13_hv_nmos[ids] @n.xdut.xpol.xnk2.nsg13_hv_nmos[ids]
tran 20n 30u 0 200n

* zero amplitude, no phase: the operating point the run starts from
* every node of the idle path carries the keep-alive (MIN, NIN, D, NOUT, STEER, OL), and VBL sits at VBP
let idle = 0.5u
meas tran min_zero_v find v(xdut.xpol.min) at=$&idle
meas tran nin_zero_v find v(xdut.xpol.nin) at=$&idle
meas tran d_zero_v find v(xdut.d) at=$&idle
meas tran nout_zero_v find v(xdut.xpol.nout) at=$&idle
meas tran steer_zero_v find v(xdut.xpol.steer) at=$&idle
meas tran ol_zero_v find v(xdut.xpol.ol) at=$&idle
meas tran x_zero_v find v(xdut.x) at=$&idle
let vbl_vbp_mv_t = (v(xdut.xpol.vbl) - v(xdut.vbp))*1e3
meas tran vbl_vbp_zero_mv find vbl_vbp_mv_t at=$&idle
let keepalive_na_t = abs(@n.xdut.xpol.xnk1.nsg13_hv_nmos[ids])*1e9
meas tran keepalive_na find keepalive_na_t at=$&idle
let load_zero_na_t = abs(@n.xdut.xpol.xol.nsg13_hv_pmos[ids])*1e9
meas tran load_zero_na find load_zero_na_t at=$&idle
let x_zero_leak_na_t = abs(@n.xdut.xpol.xsco.nsg13_hv_pmos[ids])*1e9
meas tran x_zero_leak_na find x_zero_leak_na_t at=$&idle

* cathodic full scale
let cath = 8.5u
let mirror_margin_mv_t = (v(vdda) - v(xdut.xpol.nout) - abs(@n.xdut.xpol.xmout.nsg13_hv_pmos[vdss]))*1e3
meas tran mirror_margin_mv find mirror_margin_mv_t at=$&cath
let cascode_margin_mv_t = (v(xdut.xpol.nout) - v(xdut.xpol.steer) - abs(@n.xdut.xpol.xcout.nsg13_hv_pmos[vdss]))*1e3
meas tran cascode_margin_mv find cascode_margin_mv_t at=$&cath
let steer_drop_mv_t = (v(xdut.xpol.steer) - v(xdut.x))*1e3
meas tran steer_drop_mv find steer_drop_mv_t at=$&cath
let x_below_vdda_v_t = v(vdda) - v(xdut.x)
meas tran x_below_vdda_v find x_below_vdda_v_t at=$&cath
let vcasm_below_x_v_t = v(xdut.x) - v(xdut.vcasm)
meas tran vcasm_below_x_v find vcasm_below_x_v_t at=$&cath
meas tran d_cathodic_v find v(xdut.d) at=$&cath
meas tran min_cathodic_v find v(xdut.xpol.min) at=$&cath
meas tran steer_cathodic_v find v(xdut.xpol.steer) at=$&cath
meas tran ol_cathodic_v find v(xdut.xpol.ol) at=$&cath
let mirror_gain_error_pct_t = (@n.xdut.xpol.xcout.nsg13_hv_pmos[ids]/@n.xdut.xpol.xcin.nsg13_hv_pmos[ids] - 1)*100
meas tran mirror_gain_error_pct find mirror_gain_error_pct_t at=$&cath
let i_cathodic_ma_t = -i(ve)*1e3
meas tran i_cathodic_ma find i_cathodic_ma_t at=$&cath

* full scale loaded, no phase: the mirror input takes the dac current and its output runs into the load
meas tran d_dump_v find v(xdut.d) at=11.5u
let dump_ua_t = abs(@n.xdut.xpol.xsd.nsg13_hv_pmos[ids])*1e6
meas tran dump_ua find dump_ua_t at=11.5u
let load_ua_t = abs(@n.xdut.xpol.xol.nsg13_hv_pmos[ids])*1e6
meas tran load_ua find load_ua_t at=11.5u
meas tran min_dump_v find v(xdut.xpol.min) at=11.5u
meas tran steer_dump_v find v(xdut.xpol.steer) at=11.5u
let min_offset_mv = (min_dump_v - min_cathodic_v)*1e3
let steer_offset_mv = (steer_dump_v - steer_cathodic_v)*1e3
echo min_offset_mv = $&min_offset_mv
echo steer_offset_mv = $&steer_offset_mv

* make-before-break at both ends of the cathodic phase: steer is never left floating up towards nout
meas tran steer_before_v find v(xdut.xpol.steer) at=2.9u
meas tran steer_start_max_v max v(xdut.xpol.steer) from=2.9u to=3.5u
meas tran steer_end_max_v max v(xdut.xpol.steer) from=8.9u to=9.5u
let steer_start_rise_mv = (steer_start_max_v - steer_before_v)*1e3
let steer_end_rise_mv = (steer_end_max_v - steer_cathodic_v)*1e3
echo steer_start_rise_mv = $&steer_start_rise_mv
echo steer_end_rise_mv = $&steer_end_rise_mv
* VBP must not follow the cathodic start; VBL, the load's own bias, may
meas tran vbp_before_v find v(xdut.vbp) at=2.9u
meas tran vbp_start_max_v max v(xdut.vbp) from=2.9u to=4u
meas tran vbp_start_min_v min v(xdut.vbp) from=2.9u to=4u
let vbp_start_move_mv = max(vbp_start_max_v - vbp_before_v, vbp_before_v - vbp_start_min_v)*1e3
echo vbp_start_move_mv = $&vbp_start_move_mv
meas tran vbl_before_v find v(xdut.xpol.vbl) at=2.9u
meas tran vbl_start_max_v max v(xdut.xpol.vbl) from=2.9u to=4u
meas tran vbl_start_min_v min v(xdut.xpol.vbl) from=2.9u to=4u
let vbl_start_move_mv = max(vbl_start_max_v - vbl_before_v, vbl_before_v - vbl_start_min_v)*1e3
echo vbl_start_move_mv = $&vbl_start_move_mv

* anodic full scale; MIN holds on the keep-alive alone
meas tran d_anodic_v find v(xdut.d) at=17.5u
meas tran min_anodic_v find v(xdut.xpol.min) at=17.5u
let min_anodic_offset_mv = (min_anodic_v - min_cathodic_v)*1e3
echo min_anodic_offset_mv = $&min_anodic_offset_mv
* and back in the dump after the anodic phase (18 us), where MIN must re-settle before a cathodic phase
meas tran min_after_anodic_01_v find v(xdut.xpol.min) at=18.1u
meas tran min_after_anodic_09_v find v(xdut.xpol.min) at=18.9u
let min_after_anodic_01_mv = (min_after_anodic_01_v - min_dump_v)*1e3
let min_after_anodic_09_mv = (min_after_anodic_09_v - min_dump_v)*1e3
echo min_after_anodic_01_mv = $&min_after_anodic_01_mv
echo min_after_anodic_09_mv = $&min_after_anodic_09_mv

* zero amplitude, no phase, 10 us after the anodic phase: what the steering switch and S_A still leave in X
let x_leak_na_t = abs(@n.xdut.xpol.xsco.nsg13_hv_pmos[ids])*1e9
meas tran x_leak_na find x_leak_na_t at=29.5u
let sa_leak_na_t = abs(@n.xdut.xpol.xsa.nsg13_hv_nmos[ids])*1e9
meas tran sa_leak_na find sa_leak_na_t at=29.5u
meas tran d_idle_v find v(xdut.d) at=29.5u
meas tran steer_idle_v find v(xdut.xpol.steer) at=29.5u
.endc
.end
