polarity block bench: anodic and cathodic X current, mirror gain, off-state leakage
.include corner.spice
.include @ROOT@/cells/polarity.sp

.option reltol=1e-5 abstol=1e-14

VDDA vdda 0 {vdd}

* cascode bias from the bias generator
VCASP vcaspsrc 0 {vdd-1.3}
RCASP vcaspsrc vcasp 10k

* X held by a source
VX xsrc 0 {vdd-1.6}
RX xsrc x 10

* DAC stand-in: 250 uA sink, and a hold source that is open unless altered
ID d 0 250u
VHOLD holdsrc 0 0
RHOLD holdsrc d 1e15

* phase controls, 3.3 V logic
VSA sasrc 0 0
VSCB scbsrc 0 {vdd}
RSA sasrc sa 1k
RSCB scbsrc scb 1k

XPOL d x sa scb vcasp vdda 0 polarity

.control
setplot const
let supply = @vdda[dc]
let result = vector(8)
let dvolt = vector(8)
let mvolt = vector(8)

* anodic
let level = supply - 1.6
alter vx dc = $&level
alter vsa dc = $&supply
alter vscb dc = $&supply
op
let result[0] = -i(vx)
let dvolt[0] = v(d)

* cathodic, X at the top of its range and at its quiescent level
alter vsa dc = 0
alter vscb dc = 0
let level = supply - 0.85
alter vx dc = $&level
op
let result[1] = i(vx)
let dvolt[1] = v(d)
let mvolt[1] = v(xpol.min)
let level = supply - 1.2
alter vx dc = $&level
op
let result[2] = i(vx)

* both switches open, X at its quiescent level, D held from 0 V to VDDA
* The sweep bounds the floating case, which settles anywhere in this range
* with only femtoamperes to define it.
alter vscb dc = $&supply
alter id dc = 0
alter rhold = 10
dc vhold 0 $&supply 0.05
let leak = abs(i(vx))
let result[3] = vecmax(leak)
let result[4] = i(vx)[0]
let result[5] = i(vx)[28]
let x_anodic_ua = result[0] * 1e6
let d_anodic_v = dvolt[0]
let sa_drop_mv = (supply - 1.6 - dvolt[0]) * 1e3
let x_cathodic_ua = result[1] * 1e6
let mirror_gain_error_pct = (result[1] / 250u - 1) * 100
let mirror_gain_error_quiescent_pct = (result[2] / 250u - 1) * 100
let d_cathodic_v = dvolt[1]
let mirror_input_v = mvolt[1]
let x_leak_max_na = result[3] * 1e9
let x_leak_d_at_0v_na = result[4] * 1e9
let x_leak_d_at_1v4_na = result[5] * 1e9
echo x_anodic_ua = $&x_anodic_ua
echo d_anodic_v = $&d_anodic_v
echo sa_drop_mv = $&sa_drop_mv
echo x_cathodic_ua = $&x_cathodic_ua
echo mirror_gain_error_pct = $&mirror_gain_error_pct
echo mirror_gain_error_quiescent_pct = $&mirror_gain_error_quiescent_pct
echo d_cathodic_v = $&d_cathodic_v
echo mirror_input_v = $&mirror_input_v
echo x_leak_max_na = $&x_leak_max_na
echo x_leak_d_at_0v_na = $&x_leak_d_at_0v_na
echo x_leak_d_at_1v4_na = $&x_leak_d_at_1v4_na
.endc
.end
