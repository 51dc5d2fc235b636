control misuse: both phases, or a phase with short, at full scale and at zero
.include ../cells/hamstim.sp
.include fixture.sp
.include misuse.nodeset

VA VDDA 0 {vdd}
VD VDDD 0 {vddd}

VIE ELEC el 0
RS el ecap 400
CDL ecap RET 1u
RCT ecap RET 100k

* amplifier current: what leaves elec plus what the short returns through ret
BAMP iamp 0 v='i(vie)+i(vir)'
RAMPSENSE iamp 0 1g

* full scale from 1 us, so the run starts from the idle operating point, until 60 us, then zero
VAMP5 s_amp5 0 pwl(0 0 1u 0 1.01u {vddd} 60u {vddd} 60.01u 0)
VAMP4 s_amp4 0 pwl(0 0 1u 0 1.01u {vddd} 60u {vddd} 60.01u 0)
VAMP3 s_amp3 0 pwl(0 0 1u 0 1.01u {vddd} 60u {vddd} 60.01u 0)
VAMP2 s_amp2 0 pwl(0 0 1u 0 1.01u {vddd} 60u {vddd} 60.01u 0)
VAMP1 s_amp1 0 pwl(0 0 1u 0 1.01u {vddd} 60u {vddd} 60.01u 0)
VAMP0 s_amp0 0 pwl(0 0 1u 0 1.01u {vddd} 60u {vddd} 60.01u 0)
VTRIM5 s_trim5 0 0
VTRIM4 s_trim4 0 0
VTRIM3 s_trim3 0 0
VTRIM2 s_trim2 0 0
VTRIM1 s_trim1 0 0
VTRIM0 s_trim0 0 0

* 5-20 us cathodic and anodic, 25-40 us short and anodic, 45-60 us short and cathodic, 65-80 us both phases at zero
VCATH s_cath 0 pwl(0 0 5u 0 5.01u {vddd} 20u {vddd} 20.01u 0 45u 0 45.01u {vddd} 60u {vddd} 60.01u 0 65u 0 65.01u {vddd} 80u {vddd} 80.01u 0)
VANOD s_anod 0 pwl(0 0 5u 0 5.01u {vddd} 20u {vddd} 20.01u 0 25u 0 25.01u {vddd} 40u {vddd} 40.01u 0 65u 0 65.01u {vddd} 80u {vddd} 80.01u 0)
VSHORT s_short 0 pwl(0 0 25u 0 25.01u {vddd} 40u {vddd} 40.01u 0 45u 0 45.01u {vddd} 60u {vddd} 60.01u 0)

* step pacing at every control edge
XPACE1 pace t0=1u
XPACE2 pace t0=5u
XPACE3 pace t0=20u
XPACE4 pace t0=25u
XPACE5 pace t0=40u
XPACE6 pace t0=45u
XPACE7 pace t0=60u
XPACE8 pace t0=65u
XPACE9 pace t0=80u

* a looser truncation test, since every figure is a settled average: 0.0015 uA of misuse_ua at tt
.option trtol=40
.tran 20n 85u

.meas tran idle_full avg v(iamp) from=3u to=5u
.meas tran idle_zero avg v(iamp) from=62u to=65u
.meas tran both_full avg v(iamp) from=10u to=20u
.meas tran short_anod avg v(iamp) from=30u to=40u
.meas tran short_cath avg v(iamp) from=50u to=60u
.meas tran both_zero avg v(iamp) from=70u to=80u
.meas tran misuse_ua param='max(max(abs(both_full-idle_full), abs(short_anod-idle_full)), max(abs(short_cath-idle_full), abs(both_zero-idle_zero)))*1e6'
.end
