trim block: every code, supply and X range, zero-code leakage
.include corner.spice
.include @ROOT@/cells/trim.sp

.param code=0 xdrop=1.2 vcasn=1.2 vcaspdrop=1.3
.param mag='abs(code)'
.param b0='mag-2*floor(mag/2)'
.param b1='floor(mag/2)-2*floor(mag/4)'
.param b2='floor(mag/4)-2*floor(mag/8)'
.param b3='floor(mag/8)-2*floor(mag/16)'
.param b4='floor(mag/16)'
.param neg='code < 0 ? 1 : 0'

* supplies
VDDA vdda_s 0 {vdd}
RDDA vdda_s vdda 1
VSS vss 0 0

* bias feed, a pmos source from the bias generator
IITB vdda itb 250n
RITB vdda itb 1g
VCN vcasn_s 0 {vcasn}
RCN vcasn_s vcasn 10k
VCP vcasp_s 0 {vdd-vcaspdrop}
RCP vcasp_s vcasp 10k

* code inputs, 3.3 v logic
VT0 t0_s 0 {vdd*b0}
VT1 t1_s 0 {vdd*b1}
VT2 t2_s 0 {vdd*b2}
VT3 t3_s 0 {vdd*b3}
VT4 t4_s 0 {vdd*b4}
VT5 t5_s 0 {vdd*neg}
VT5B t5b_s 0 {vdd*(1-neg)}
RT0 t0_s t0 1k
RT1 t1_s t1 1k
RT2 t2_s t2 1k
RT3 t3_s t3 1k
RT4 t4_s t4 1k
RT5 t5_s t5 1k
RT5B t5b_s t5b 1k

* input node of the push-pull amplifier
VX x 0 {vdd-xdrop}

XTRIM x itb t0 t1 t2 t3 t4 t5 t5b vcasn vcasp vdda vss trim

.option gmin=1e-15
.control
set noaskquit

* every vector is made before the first analysis, so that it lands in the
* const plot and survives the resets below
let ix = vector(63)
let k = 0
let itb_headroom_v = 0
let vdd_corner = 0
let leak_code0_na = 0
let spread = vector(2)
let step = vector(62)
let near_out = vector(16)
let monotonic = 0
let j = 0
let imax = 0
let imin = 0
let inow = 0
let inom = 0
let worst = 0
let dev = 0
let vnow = 0
let vcasn_min = 9
let vcasn_max = -9
let vcasp_drop_min = 9
let vcasp_drop_max = -9

* every code at the nominal point, current drawn out of x
foreach c -31 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  reset
  op
  let ix[k] = -i(VX)*1e9
  let k = k + 1
end
let step = ix[1,62] - ix[0,61]
let near_out = step[23,38]*8
if vecmin(step) > 0
  let monotonic = 1
end
let itb_headroom_v = v(vdda) - v(itb)
let vdd_corner = v(vdda_s)

* zero code held in a transient
alterparam code = 0
reset
tran 1u 200u
let leak_code0_na = -mean(i(VX))*1e9

* full scale over supply and x range
foreach code -31 31
  alterparam code = $code
  let imax = -1
  let imin = 1
  foreach vd 3.0 3.3 3.6
    alterparam vdd = $vd
    foreach xd 1.6 1.2 0.85
      alterparam xdrop = $xd
      reset
      op
      let inow = -i(VX)
      if inow > imax
        let imax = inow
      end
      if inow < imin
        let imin = inow
      end
    end
  end
  let spread[j] = 100*(imax - imin)/abs(imax + imin)*2
  let j = j + 1
end
alterparam vdd = $&vdd_corner
alterparam xdrop = 1.2

* cascode bias windows, full scale within 0.5 % over the x range
foreach code -31 31
  alterparam code = $code
  reset
  op
  let inom = -i(VX)
  echo window code $code nominal_na $&inom
  foreach vc 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5 2.6
    let worst = 0
    foreach xd 1.6 0.85
      alterparam xdrop = $xd
      if $code < 0
        alterparam vcaspdrop = $vc
      else
        alterparam vcasn = $vc
      end
      reset
      op
      let dev = abs(-i(VX)/inom - 1)*100
      if dev > worst
        let worst = dev
      end
    end
    let vnow = $vc
    if worst <= 0.5
      if $code < 0
        if vnow < vcasp_drop_min
          let vcasp_drop_min = vnow
        end
        if vnow > vcasp_drop_max
          let vcasp_drop_max = vnow
        end
      else
        if vnow < vcasn_min
          let vcasn_min = vnow
        end
        if vnow > vcasn_max
          let vcasn_max = vnow
        end
      end
    end
    echo window code $code bias $vc worst_pct $&worst
  end
  alterparam vcasn = 1.2
  alterparam vcaspdrop = 1.3
  alterparam xdrop = 1.2
end

echo codes_run = $&k
let ix0_na = ix[31]
let ixp1_na = ix[32]
let ixm1_na = ix[30]
let ixp7_na = ix[38]
let ixm7_na = ix[24]
let ixp8_na = ix[39]
let ixm8_na = ix[23]
let ixp31_na = ix[62]
let ixm31_na = ix[0]
let step_max_near_out_na = vecmax(near_out)
let step_min_near_out_na = vecmin(near_out)
let step_min_all_na = vecmin(step)
let step_max_all_na = vecmax(step)
let full_scale_na = (ix[62]-ix[0])/2
let spread_neg_pct = spread[0]
let spread_pos_pct = spread[1]
echo ix0_na = $&ix0_na
echo ixp1_na = $&ixp1_na
echo ixm1_na = $&ixm1_na
echo ixp7_na = $&ixp7_na
echo ixm7_na = $&ixm7_na
echo ixp8_na = $&ixp8_na
echo ixm8_na = $&ixm8_na
echo ixp31_na = $&ixp31_na
echo ixm31_na = $&ixm31_na
echo step_max_near_out_na = $&step_max_near_out_na
echo step_min_near_out_na = $&step_min_near_out_na
echo step_min_all_na = $&step_min_all_na
echo step_max_all_na = $&step_max_all_na
echo monotonic = $&monotonic
echo full_scale_na = $&full_scale_na
echo leak_code0_na = $&leak_code0_na
echo spread_neg_pct = $&spread_neg_pct
echo spread_pos_pct = $&spread_pos_pct
echo itb_headroom_v = $&itb_headroom_v
echo vcasn_min = $&vcasn_min
echo vcasn_max = $&vcasn_max
echo vcasp_drop_min = $&vcasp_drop_min
echo vcasp_drop_max = $&vcasp_drop_max
.endc
.end
