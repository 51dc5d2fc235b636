current gain of the drawn push-pull core
* the core alone: bias voltages from bench sources through resistors, trim switched off

VA VDDA 0 {vdd}

* bias levels of the bias generator at the typical corner, held at the same distance from VDDA
VBPS VBPS 0 {vdd-1.43}
RBP VBPS VBP 10k
VCASPS VCASPS 0 {vdd-1.48}
RCASP VCASPS VCASP 10k
VCASNS VCASNS 0 1.42
RCASN VCASNS VCASN 10k
VITBS VITBS 0 0.70
RITB VITBS ITB 100k

* trim code zero, positive sign
VTOFF TOFF 0 0
VTON TON 0 {vdd}
RT0 TOFF T0 10k
RT1 TOFF T1 10k
RT2 TOFF T2 10k
RT3 TOFF T3 10k
RT4 TOFF T4 10k
RT5 TOFF T5 10k
RT5B TON T5B 10k

XDUT X ELEC VBP VCASN VCASP ITB T0 T1 T2 T3 T4 T5 T5B VDDA 0 core

* input current source with its own impedance
IIN X 0 dc 0
RIN X 0 1g
CIN X 0 1p

* electrode held at mid-supply through the wiring's resistance
VE EL 0 {vdd/2}
RE EL ELEC 10

.control
op
let ehi = v(vdda)/2+0.9
let emid = v(vdda)/2
let elo = v(vdda)/2-0.9
set ehi = $&ehi
set emid = $&emid
set elo = $&elo

* input current drawn from X: output pushed into the electrode
alter IIN dc=250u
alter VE dc=$ehi
op
let gain = abs(i(ve))/250u
set gain1 = $&gain
alter VE dc=$emid
op
let gain = abs(i(ve))/250u
set gain2 = $&gain

* input current pushed into X: output drawn from the electrode
alter IIN dc=-250u
alter VE dc=$elo
op
let gain = abs(i(ve))/250u
set gain3 = $&gain
alter VE dc=$emid
op
let gain = abs(i(ve))/250u
set gain4 = $&gain

echo gains $gain1 $gain2 $gain3 $gain4
let worst = abs($gain1/8-1)
if abs($gain2/8-1) > worst
  let worst = abs($gain2/8-1)
end
if abs($gain3/8-1) > worst
  let worst = abs($gain3/8-1)
end
if abs($gain4/8-1) > worst
  let worst = abs($gain4/8-1)
end
let gain_error_pct = 100*worst
print gain_error_pct
.endc
.end
