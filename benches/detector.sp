vddd detector trip points against the lowest vddd at which the level shifters change state
.include ../cells/hamstim.sp
.include fixture.sp

* starting values of the operating point: without them 5 of 20 slow_cold samples reach it only through the transient fallback
.include detector.nodeset

.param half={vdd/2}
.param vlow=0.4
.param hold=0.025

VA VDDA 0 {vdd}
RL ELEC RET 10k

* vddd: slow fall through the trip, low level, slow rise through the shifters and the trip, then a sag held above the trip
VPROG vprog 0 pwl(0 {vddd} 1u {vddd} 4u 1.0 19u 0.55 20u {vlow} 21u {vlow} 41u 1.0 43u {vddd})
BVD VDDD 0 V = 'time < 45u ? v(vprog) : vddd - (vddd - v(vtrip) - hold) * min(1, (time - 45u) / 5u)'

* vddd at the falling trip, sampled while PRESENT is high in the first ramp
BHOLD 0 vtrip I = '(time < 19u) * (v(xdut.xguard.present) > half) * 1m * (v(VDDD) - v(vtrip))'
CHOLD vtrip 0 1p

* inputs follow vddd: at the low level CATH rises and SHORT falls, so the cathodic phase starts when VDDD returns
* SHORT starts high so that the guard's outputs keep still at the falling trip, which saves simulation time
VCL clog 0 pwl(0 0 20.5u 0 20.51u 1 52u 1 52.01u 0)
VSL slog 0 pwl(0 1 20.5u 1 20.51u 0)
BCATH s_cath 0 V = 'v(VDDD) * v(clog)'
BSHORT s_short 0 V = 'v(VDDD) * v(slog)'
VANOD s_anod 0 0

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

* step limits where the run switches at times of its own
* The kit's MOS models have no voltage limiting, and ngspice restarts a rejected step from the diverged Newton
* iterate, so gear2 stops where one step crosses a shifter latch flip or the detector's inverters. These switch
* at times set by the sample in the slow ramps, out of reach of pacing by time. Each source holds a capacitor at
* the exponential of one watched node, so the truncation test on its charge bounds how far that node moves in a
* step to a fraction of swing, and costs nothing while the node keeps still. A swing of 0.35 V still stopped.
* The sources start from zero over the first 100 ns, so they take no part in the operating point.
.param swing=0.15
BLIMIT1 0 limit1 I = '1k * (exp(max(-12, min(12, (v(xdut.xlc.set) - half) / swing))) * min(1, time / 100n) - v(limit1))'
CLIMIT1 limit1 0 1n
BLIMIT2 0 limit2 I = '1k * (exp(max(-12, min(12, (v(xdut.xlc.setb) - half) / swing))) * min(1, time / 100n) - v(limit2))'
CLIMIT2 limit2 0 1n
BLIMIT3 0 limit3 I = '1k * (exp(max(-12, min(12, (v(xdut.xls.set) - half) / swing))) * min(1, time / 100n) - v(limit3))'
CLIMIT3 limit3 0 1n
BLIMIT4 0 limit4 I = '1k * (exp(max(-12, min(12, (v(xdut.xls.setb) - half) / swing))) * min(1, time / 100n) - v(limit4))'
CLIMIT4 limit4 0 1n
BLIMIT5 0 limit5 I = '1k * (exp(max(-12, min(12, (v(xdut.xguard.det) - half) / swing))) * min(1, time / 100n) - v(limit5))'
CLIMIT5 limit5 0 1n
BLIMIT6 0 limit6 I = '1k * (exp(max(-12, min(12, (v(xdut.xguard.praw) - half) / swing))) * min(1, time / 100n) - v(limit6))'
CLIMIT6 limit6 0 1n
BLIMIT7 0 limit7 I = '1k * (exp(max(-12, min(12, (v(xdut.xguard.absent) - half) / swing))) * min(1, time / 100n) - v(limit7))'
CLIMIT7 limit7 0 1n

* cathodic release
XPACE pace t0=52u

.save v(VDDD) v(VDDA) v(vtrip) v(xdut.xguard.present) v(xdut.xlc.set) v(xdut.xls.set) v(xdut.scb)
.tran 20n 52.5u 0 500n

* detector trips
.meas tran fall_v find v(VDDD) when v(xdut.xguard.present)=half fall=1
.meas tran present_v find v(VDDD) when v(xdut.xguard.present)=half rise=1 from=21u

* each latch flips to its new input once its pull-down wins in the rising ramp
.meas tran shift_cath_v find v(VDDD) when v(xdut.xlc.set)=half rise=1 from=20.4u
.meas tran shift_short_v find v(VDDD) when v(xdut.xls.set)=half fall=1 from=20.4u
.meas tran shifter_v param='max(shift_cath_v, shift_short_v)'
.meas tran margin_mv param='(fall_v - shifter_v) * 1000'

* cathodic phase ending with vddd held just above the falling trip
.meas tran held_v find v(VDDD) at=51.9u
.meas tran held_above_mv param='(held_v - fall_v) * 1000'
.meas tran held_present find v(xdut.xguard.present) at=51.9u
.meas tran held_present_pct param='held_present / vdd * 100'
.meas tran scb_closed find v(xdut.scb) at=51.9u
.meas tran scb_closed_pct param='scb_closed / vdd * 100'
.meas tran scb_open find v(xdut.scb) at=52.5u
.meas tran cath_open_pct param='scb_open / vdd * 100'
.end
