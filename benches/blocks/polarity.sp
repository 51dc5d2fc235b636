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
VA VDDA 0 {vdd}
VD VDDD 0 {vddd}
VE ELEC 0 {vdd/2-0.9}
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
VCATH s_cath 0 {vddd}
VANOD s_anod 0 0
VSHORT s_short 0 0

.control
set noaskquit
let vd = @vd[dc]

* cathodic full scale
op
let mirror_margin_mv = (v(vdda) - v(xdut.xpol.nout) - abs(@n.xdut.xpol.xmout.nsg13_hv_pmos[vdss]))*1e3
let cascode_margin_mv = (v(xdut.xpol.nout) - v(xdut.x) - abs(@n.xdut.xpol.xcout.nsg13_hv_pmos[vdss]))*1e3
let x_below_vdda_v = v(vdda) - v(xdut.x)
let vcasm_below_x_v = v(xdut.x) - v(xdut.vcasm)
let d_cathodic_v = v(xdut.d)
let mirror_gain_error_pct = (@n.xdut.xpol.xcout.nsg13_hv_pmos[ids]/@n.xdut.xpol.xcin.nsg13_hv_pmos[ids] - 1)*100
let i_cathodic_ma = -i(ve)*1e3
echo mirror_margin_mv = $&mirror_margin_mv
echo cascode_margin_mv = $&cascode_margin_mv
echo x_below_vdda_v = $&x_below_vdda_v
echo vcasm_below_x_v = $&vcasm_below_x_v
echo d_cathodic_v = $&d_cathodic_v
echo mirror_gain_error_pct = $&mirror_gain_error_pct
echo i_cathodic_ma = $&i_cathodic_ma

* full scale loaded, no phase: the dump holds D
alter VCATH dc=0
op
let d_dump_v = v(xdut.d)
let dump_ua = abs(@n.xdut.xpol.xdl.nsg13_hv_pmos[ids])*1e6
echo d_dump_v = $&d_dump_v
echo dump_ua = $&dump_ua

* anodic full scale
let ehi = v(vdda)/2 + 0.9
alter VANOD dc=$&vd
alter VE dc=$&ehi
op
let d_anodic_v = v(xdut.d)
echo d_anodic_v = $&d_anodic_v

* zero amplitude, no phase: what the mirror output leaves in X
alter VANOD dc=0
alter VAMP5 dc=0
alter VAMP4 dc=0
alter VAMP3 dc=0
alter VAMP2 dc=0
alter VAMP1 dc=0
alter VAMP0 dc=0
op
let x_leak_na = abs(@n.xdut.xpol.xcout.nsg13_hv_pmos[ids])*1e9
let sa_leak_na = abs(@n.xdut.xpol.xsa.nsg13_hv_nmos[ids])*1e9
let d_idle_v = v(xdut.d)
echo x_leak_na = $&x_leak_na
echo sa_leak_na = $&sa_leak_na
echo d_idle_v = $&d_idle_v
.endc
.end
