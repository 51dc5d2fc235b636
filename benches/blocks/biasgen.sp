biasgen block bench: saturation margin of every branch device in the whole circuit at zero amplitude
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

VA VDDA 0 {vdd}
VD VDDD 0 {vddd}
VE ELEC 0 {vdd/2}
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
VSHORT s_short 0 0

.control
set noaskquit
* made before the analysis, so they land in the const plot
let margins = vector(18)
let k = 0
op
* a stack of eight acts as one long device: its top device carries the margin
foreach dev xnr xnc1 xs1.xu1 xnc2 xs2.xu1 xnd xnc4 xs4.xu1 xnc5 xs5.xu1
  let m = (abs(@n.xdut.xbias.{$dev}.nsg13_hv_nmos[vds]) - abs(@n.xdut.xbias.{$dev}.nsg13_hv_nmos[vdss]))*1e3
  echo margin_{$dev}_mv = $&m
  let margins[k] = m
  let k = k + 1
end
foreach dev xpr xpd4 xps xpt10 xpf xpm xprm xpdm
  let m = (abs(@n.xdut.xbias.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbias.{$dev}.nsg13_hv_pmos[vdss]))*1e3
  echo margin_{$dev}_mv = $&m
  let margins[k] = m
  let k = k + 1
end
let vbp = v(xdut.vbp)
let vcasn = v(xdut.vcasn)
let vcasp = v(xdut.vcasp)
let vcasm = v(xdut.vcasm)
let itb_na = abs(@n.xdut.xbias.xpt10.nsg13_hv_pmos[ids])*1e9
let bias_ua = (abs(@n.xdut.xbias.xnr.nsg13_hv_nmos[ids]) + abs(@n.xdut.xbias.xpd4.nsg13_hv_pmos[ids]) + abs(@n.xdut.xbias.xps.nsg13_hv_pmos[ids]) + abs(@n.xdut.xbias.xpt10.nsg13_hv_pmos[ids]) + abs(@n.xdut.xbias.xpm.nsg13_hv_pmos[ids]) + abs(@n.xdut.xbias.xpf.nsg13_hv_pmos[ids]))*1e6
echo vbp = $&vbp
echo vcasn = $&vcasn
echo vcasp = $&vcasp
echo vcasm = $&vcasm
echo itb_na = $&itb_na
echo bias_ua = $&bias_ua
let worst = vecmin(margins)
echo devices_checked = $&k
echo margin_worst_mv = $&worst
.endc
.end
