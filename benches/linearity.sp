amplitude transfer over all codes in both polarities
.include ../cells/hamstim.sp
.include fixture.sp

VA VDDA 0 {vdd}
VD VDDD 0 {vddd}

VE ELEC 0 {vdd/2}

* binary count, one code every 2 us from 2 us; cathodic for 64 codes, then anodic for 64
VAMP0 s_amp0 0 pulse(0 {vddd} 4u 10n 10n {2u-10n} 4u)
VAMP1 s_amp1 0 pulse(0 {vddd} 6u 10n 10n {4u-10n} 8u)
VAMP2 s_amp2 0 pulse(0 {vddd} 10u 10n 10n {8u-10n} 16u)
VAMP3 s_amp3 0 pulse(0 {vddd} 18u 10n 10n {16u-10n} 32u)
VAMP4 s_amp4 0 pulse(0 {vddd} 34u 10n 10n {32u-10n} 64u)
VAMP5 s_amp5 0 pulse(0 {vddd} 66u 10n 10n {64u-10n} 128u)
VTRIM5 s_trim5 0 0
VTRIM4 s_trim4 0 0
VTRIM3 s_trim3 0 0
VTRIM2 s_trim2 0 0
VTRIM1 s_trim1 0 0
VTRIM0 s_trim0 0 0
VCATH s_cath 0 pwl(0 0 1u 0 1.01u {vddd} 130u {vddd} 130.01u 0)
VANOD s_anod 0 pwl(0 0 130.05u 0 130.06u {vddd} 258u {vddd})
VSHORT s_short 0 0

.option method=gear reltol=1e-4

.control
tran 20n 258u
let cathodic = vector(64)
let anodic = vector(64)
let code = 0
while code < 64
  let start = 2u + code*2u + 1.5u
  let stop = start + 0.45u
  meas tran sample avg i(ve) from=$&start to=$&stop
  let cathodic[code] = -sample
  let start = start + 128u
  let stop = stop + 128u
  meas tran sample avg i(ve) from=$&start to=$&stop
  let anodic[code] = sample
  let code = code + 1
end
let lsb_cath = (cathodic[63] - cathodic[0])/63
let lsb_anod = (anodic[63] - anodic[0])/63
let dnl_cath = (cathodic[1,63] - cathodic[0,62])/lsb_cath - 1
let dnl_anod = (anodic[1,63] - anodic[0,62])/lsb_anod - 1
let dnl_cath_lsb = vecmax(abs(dnl_cath))
let dnl_anod_lsb = vecmax(abs(dnl_anod))
let dnl_lsb = dnl_cath_lsb*(dnl_cath_lsb >= dnl_anod_lsb) + dnl_anod_lsb*(dnl_cath_lsb < dnl_anod_lsb)
let lsb_cath_ua = lsb_cath*1e6
let lsb_anod_ua = lsb_anod*1e6
print dnl_cath_lsb dnl_anod_lsb lsb_cath_ua lsb_anod_ua
print dnl_lsb
.endc
.end
