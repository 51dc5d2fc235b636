zero-amplitude electrode current against VDDA, trim code 0, electrode held at RET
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
VE ELEC RET 0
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
let supplies = vector(7)
let currents = vector(7)
let k = 0
foreach supply 3.0 3.1 3.2 3.3 3.4 3.5 3.6
  alter VA dc=$supply
  let half = $supply/2
  alter VRET dc=$&half
  op
  let supplies[k] = $supply
  let now = i(ve)*1e9
  let currents[k] = now
  echo elec_na_at_{$supply} = $&now
  let k = k + 1
end
let spread_na = vecmax(currents) - vecmin(currents)
let change_na = currents[6] - currents[0]
echo spread_na = $&spread_na
echo change_na = $&change_na
.endc
.end
