lvlshift block bench
.include corner.spice
.include @ROOT@/cells/lvlshift.sp

* input pulse, then VDDD and IN fall together with IN high
vdda vdda 0 'vdd'
vddd vddd 0 pwl(0 'vddd' 12u 'vddd' 12.01u 'vddd' 22u 0)
vin insrc 0 pwl(0 0 1u 0 1.01u 'vddd' 5u 'vddd' 5.01u 0 9u 0 9.01u 'vddd' 12u 'vddd' 12.01u 'vddd' 22u 0)
rin insrc in 1k
x1 in out outb vddd vdda 0 lvlshift
cout out 0 0.5p
coutb outb 0 0.5p

.option method=gear reltol=1e-4
.tran 2n 26u

.control
run
let q = 0.5 * @vdda[dc]
set half = "$&q"
let q = 0.5 * vddd[0]
set halfd = "$&q"

* delays from IN at half VDDD to the outputs at half VDDA
meas tran q_in_rise when v(in)=$halfd rise=1
meas tran q_in_fall when v(in)=$halfd fall=1
meas tran q_out_rise when v(out)=$half rise=1
meas tran q_out_fall when v(out)=$half fall=1
meas tran q_outb_fall when v(outb)=$half fall=1
meas tran q_outb_rise when v(outb)=$half rise=1
let tpd_out_rise_ns = (q_out_rise - q_in_rise) * 1e9
let tpd_out_fall_ns = (q_out_fall - q_in_fall) * 1e9
let tpd_outb_fall_ns = (q_outb_fall - q_in_rise) * 1e9
let tpd_outb_rise_ns = (q_outb_rise - q_in_fall) * 1e9

* quiet windows: IN high, IN low, VDDD gone
meas tran q_ia_high avg i(vdda) from=4u to=4.9u
meas tran q_ia_low avg i(vdda) from=8u to=8.9u
meas tran q_id_high avg i(vddd) from=4u to=4.9u
meas tran q_id_low avg i(vddd) from=8u to=8.9u
meas tran q_ia_off avg i(vdda) from=25u to=26u
let idda_in_high_na = -q_ia_high * 1e9
let idda_in_low_na = -q_ia_low * 1e9
let iddd_in_high_na = -q_id_high * 1e9
let iddd_in_low_na = -q_id_low * 1e9
let idda_vddd_off_na = -q_ia_off * 1e9

* levels
meas tran q_out_high find v(out) at=4.9u
meas tran q_outb_low find v(outb) at=4.9u
meas tran q_out_low find v(out) at=8.9u
meas tran q_outb_high find v(outb) at=8.9u
meas tran q_out_off find v(out) at=26u
meas tran q_outb_off find v(outb) at=26u

echo "tpd_out_rise_ns = $&tpd_out_rise_ns"
echo "tpd_out_fall_ns = $&tpd_out_fall_ns"
echo "tpd_outb_rise_ns = $&tpd_outb_rise_ns"
echo "tpd_outb_fall_ns = $&tpd_outb_fall_ns"
echo "idda_in_high_na = $&idda_in_high_na"
echo "idda_in_low_na = $&idda_in_low_na"
echo "iddd_in_high_na = $&iddd_in_high_na"
echo "iddd_in_low_na = $&iddd_in_low_na"
echo "idda_vddd_off_na = $&idda_vddd_off_na"
echo "out_high_v = $&q_out_high"
echo "outb_low_v = $&q_outb_low"
echo "out_low_v = $&q_out_low"
echo "outb_high_v = $&q_outb_high"
echo "out_vddd_off_v = $&q_out_off"
echo "outb_vddd_off_v = $&q_outb_off"
.endc
.end
