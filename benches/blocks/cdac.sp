cdac block bench: full scale, 31 to 32 step, compliance, code 0 leakage
.include corner.spice
.include @ROOT@/cells/cdac.sp

.option reltol=1e-5 abstol=1e-14

* supply and reference, 250/63 uA with 1 Gohm and 1 pF
VDDA vdda 0 {vdd}
IREF vdda irefsrc {250u/63}
RREF vdda irefsrc 1G
CREF vdda irefsrc 1p
VIREF irefsrc iref 0

* cascode bias from the bias generator
VCASN vcasnsrc 0 1.2
RCASN vcasnsrc vcasn 10k

* D held by a source
VD dsrc 0 1.4
RD dsrc d 10

* amplitude bits, 3.3 V logic
VA0 a0src 0 0
VA1 a1src 0 0
VA2 a2src 0 0
VA3 a3src 0 0
VA4 a4src 0 0
VA5 a5src 0 0
RA0 a0src a0 1k
RA1 a1src a1 1k
RA2 a2src a2 1k
RA3 a3src a3 1k
RA4 a4src a4 1k
RA5 a5src a5 1k

XDAC iref d a0 a1 a2 a3 a4 a5 vcasn 0 cdac

.control
setplot const
let vsupply = @vdda[dc]
let dlist = vector(4)
let dlist[0] = 1.4
let dlist[1] = vsupply - 1.3
let dlist[2] = 1.0
let dlist[3] = vsupply - 0.8
let codes = vector(9)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = 16
let codes[6] = 31
let codes[7] = 32
let codes[8] = 63
let idac = vector(36)
let ipin = 0
let vpin = 0

* one operating point a code and a D voltage
let n = 0
while n < 4
  let dv = dlist[n]
  alter vd dc = $&dv
  let m = 0
  while m < 9
    let code = codes[m]
    let bit = 0
    while bit < 6
      let level = vsupply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
      alter va$&bit dc = $&level
      let bit = bit + 1
    end
    op
    let idac[n * 9 + m] = -i(vd)
    if n = 0 & code = 63
      let ipin = i(viref)
      let vpin = v(iref)
    end
    let m = m + 1
  end
  let n = n + 1
end

* figures at D = 1.4 V unless named
let full = idac[8]
let lsb = full / 63
let d_fs_ua = full * 1e6
let d_fs_cath_ua = idac[17] * 1e6
let fs_error_pct = (full / (63 * ipin) - 1) * 100
let fs_error_nominal_pct = (full / 250u - 1) * 100
let step_31_32_lsb = (idac[7] - idac[6]) / lsb
let d_code1_ua = idac[1] * 1e6
let d_code31_ua = idac[6] * 1e6
let d_code32_ua = idac[7] * 1e6
let iref_pin_ua = ipin * 1e6
let iref_pin_v = vpin
let d_code0_na = idac[0] * 1e9
let d_code0_cath_na = idac[9] * 1e9
let d_fs_low_pct = (idac[26] / full - 1) * 100
let d_fs_high_pct = (idac[35] / full - 1) * 100
let d_fs_cath_pct = (idac[17] / full - 1) * 100
let group0_err_lsb = idac[1] / lsb - 1
let group1_err_lsb = idac[2] / lsb - 2
let group2_err_lsb = idac[3] / lsb - 4
let group3_err_lsb = idac[4] / lsb - 8
let group4_err_lsb = idac[5] / lsb - 16
let group5_err_lsb = idac[7] / lsb - 32
echo d_fs_ua = $&d_fs_ua
echo d_fs_cath_ua = $&d_fs_cath_ua
echo fs_error_pct = $&fs_error_pct
echo fs_error_nominal_pct = $&fs_error_nominal_pct
echo step_31_32_lsb = $&step_31_32_lsb
echo d_code1_ua = $&d_code1_ua
echo d_code31_ua = $&d_code31_ua
echo d_code32_ua = $&d_code32_ua
echo iref_pin_ua = $&iref_pin_ua
echo iref_pin_v = $&iref_pin_v
echo d_code0_na = $&d_code0_na
echo d_code0_cath_na = $&d_code0_cath_na
echo d_fs_low_pct = $&d_fs_low_pct
echo d_fs_high_pct = $&d_fs_high_pct
echo d_fs_cath_pct = $&d_fs_cath_pct
echo group0_err_lsb = $&group0_err_lsb
echo group1_err_lsb = $&group1_err_lsb
echo group2_err_lsb = $&group2_err_lsb
echo group3_err_lsb = $&group3_err_lsb
echo group4_err_lsb = $&group4_err_lsb
echo group5_err_lsb = $&group5_err_lsb
.endc
.end
