* reference, return and control inputs shared by the benches; a bench adds supplies, electrode and drives

* reference current source with its own impedance
IREF VDDA IREF {250u/63}
RREF VDDA IREF 1g
CREF VDDA IREF 1p

* electrode return at mid-supply
VRET retsrc 0 {vdd/2}
RRET retsrc RET 10

* control inputs through their source resistance
RAMP5 s_amp5 AMP5 1k
RAMP4 s_amp4 AMP4 1k
RAMP3 s_amp3 AMP3 1k
RAMP2 s_amp2 AMP2 1k
RAMP1 s_amp1 AMP1 1k
RAMP0 s_amp0 AMP0 1k
RTRIM5 s_trim5 TRIM5 1k
RTRIM4 s_trim4 TRIM4 1k
RTRIM3 s_trim3 TRIM3 1k
RTRIM2 s_trim2 TRIM2 1k
RTRIM1 s_trim1 TRIM1 1k
RTRIM0 s_trim0 TRIM0 1k
RCATH s_cath CATH 1k
RANOD s_anod ANOD 1k
RSHORT s_short SHORT 1k

* ret pin current sensed, so that a bench can tell the amplifier's current from the short's
VIR RETPIN RET 0

XDUT VDDA VDDD 0 IREF ELEC RETPIN AMP5 AMP4 AMP3 AMP2 AMP1 AMP0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CATH ANOD SHORT hamstim

* time-step pacing after a control edge: a corner every 2 ns for 32 ns from t0
* The kit's MOS models have no voltage limiting, and ngspice restarts a rejected step from the diverged
* Newton iterate, so one failed step across a gate that switches stops the run. Corners keep the step short
* while the shifters and gates switch.
.subckt pace t0=0
V1 p 0 pwl(0 0 {t0} 0 {t0+2n} 1m {t0+4n} 0 {t0+6n} 1m {t0+8n} 0 {t0+10n} 1m {t0+12n} 0 {t0+14n} 1m
+ {t0+16n} 0 {t0+18n} 1m {t0+20n} 0 {t0+22n} 1m {t0+24n} 0 {t0+26n} 1m {t0+28n} 0 {t0+30n} 1m {t0+32n} 0)
R1 p 0 1g
.ends pace
