guard block bench
.include corner.spice
.include @ROOT@/cells/guard.sp
.include @ROOT@/cells/eshort.sp

* supplies: VDDD falls at 40 us, VDDA cycles at 60 us, VDDD returns at 90 us
vdda vdda 0 pwl(0 'vdd' 60u 'vdd' 70u 0 75u 0 85u 'vdd')
vddd vddd 0 pwl(0 'vddd' 40u 'vddd' 50u 0 90u 0 100u 'vddd')

* phase inputs as logic levels: all eight codes of ANOD, CATH, SHORT at 4 us each, then ANOD alone
va alog 0 pwl(0 0 4u 0 4.01u 1 8u 1 8.01u 0 12u 0 12.01u 1 16u 1 16.01u 0 20u 0 20.01u 1 24u 1 24.01u 0 28u 0 28.01u 1)
vc clog 0 pwl(0 0 8u 0 8.01u 1 16u 1 16.01u 0 24u 0 24.01u 1 32u 1 32.01u 0)
vs slog 0 pwl(0 0 16u 0 16.01u 1 32u 1 32.01u 0)

* shifted true and complement levels follow VDDA
bah ahsrc 0 v = 'v(vdda) * v(alog)'
bahb ahbsrc 0 v = 'v(vdda) * (1 - v(alog))'
bch chsrc 0 v = 'v(vdda) * v(clog)'
bchb chbsrc 0 v = 'v(vdda) * (1 - v(clog))'
bsh shsrc 0 v = 'v(vdda) * v(slog)'
bshb shbsrc 0 v = 'v(vdda) * (1 - v(slog))'
rah ahsrc ah 1k
rahb ahbsrc ahb 1k
rch chsrc ch 1k
rchb chbsrc chb 1k
rsh shsrc sh 1k
rshb shbsrc shb 1k

* amplitude bits held high: the guard must pass them only while VDDD is present
bam amsrc 0 v = 'v(vdda)'
ram amsrc am 1k

x1 ah ahb ch chb sh shb am am am am am am vddd sa scb sdb esn esp g0 g1 g2 g3 g4 g5 vdda 0 guard

* loads: switch gates and the real electrode short
csa sa 0 0.3p
cscb scb 0 0.3p
csdb sdb 0 0.3p
cg5 g5 0 0.1p
bret retsrc 0 v = 'v(vdda) / 2'
rret retsrc ret 10
relec elec ret 10k
x2 elec ret esn esp vdda 0 eshort

.option method=gear reltol=1e-4
.tran 10n 105u 0 20n

.control
run
let vh = @vdda[dc]
set vh = "$&vh"
let half = vh / 2
set half = "$&half"

* levels of each code at the end of its 4 us step, code = 4 SHORT + 2 CATH + ANOD
set names = ( a0c0s0 a1c0s0 a0c1s0 a1c1s0 a0c0s1 a1c0s1 a0c1s1 a1c1s1 )
set static = 0
let k = 0
foreach name $names
  let t1 = k * 4u + 3u
  let t2 = k * 4u + 3.95u
  meas tran q_sa find v(sa) at=t2
  meas tran q_scb find v(scb) at=t2
  meas tran q_esn find v(esn) at=t2
  meas tran q_esp find v(esp) at=t2
  meas tran q_idd avg i(vdda) from=t1 to=t2
  let q_idd = -q_idd * 1e9
  echo "sa_{$name}_v = $&q_sa"
  echo "scb_{$name}_v = $&q_scb"
  echo "esn_{$name}_v = $&q_esn"
  echo "esp_{$name}_v = $&q_esp"
  meas tran q_sdb find v(sdb) at=t2
  echo "sdb_{$name}_v = $&q_sdb"
  if q_idd > $static
    set static = "$&q_idd"
  end
  let k = k + 1
end

* VDDD falling with ANOD high
meas tran q_t06 when v(vddd)=0.6 fall=1
meas tran q_tsa when v(sa)=$half fall=1 from=40u
meas tran q_tesn when v(esn)=$half rise=1 from=40u
meas tran q_vtrip find v(vddd) when v(sa)=$half fall=1 from=40u
let q_sa_us = (q_tsa - q_t06) * 1e6
let q_esn_us = (q_tesn - q_t06) * 1e6

* VDDA ramp with VDDD at 0, and VDDD returning
meas tran q_sa_up find v(sa) at=89.9u
meas tran q_scb_up find v(scb) at=89.9u
meas tran q_esn_up find v(esn) at=89.9u
meas tran q_esp_up find v(esp) at=89.9u
meas tran q_sa_peak max v(sa) from=75u to=89.9u
meas tran q_vrise find v(vddd) when v(sa)=$half rise=1 from=90u

* amplitude gating: a bit passes with VDDD present and is forced off without it
meas tran q_g5_present find v(g5) at=30u
meas tran q_g5_absent find v(g5) at=58u
echo "g5_present_v = $&q_g5_present"
echo "g5_absent_v = $&q_g5_absent"

echo "idda_static_na = $static"
echo "sa_off_after_0v6_us = $&q_sa_us"
echo "esn_on_after_0v6_us = $&q_esn_us"
echo "vddd_trip_falling_v = $&q_vtrip"
echo "vddd_trip_rising_v = $&q_vrise"
echo "sa_vdda_ramp_v = $&q_sa_up"
echo "scb_vdda_ramp_v = $&q_scb_up"
echo "esn_vdda_ramp_v = $&q_esn_up"
echo "esp_vdda_ramp_v = $&q_esp_up"
echo "sa_vdda_ramp_peak_v = $&q_sa_peak"
.endc
.end
