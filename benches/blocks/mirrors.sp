mirror bench: anodic and cathodic current gain at 250 uA input, and their imbalance
.include corner.spice
.include @ROOT@/cells/pushpull.sp
.include @ROOT@/cells/polarity.sp
.include @ROOT@/cells/biasgen.sp

VA VDDA 0 {vdd}
IREF VDDA IREF {250u/63}
RREF VDDA IREF 1g
CREF VDDA IREF 1p
* dac reference, here a unit diode with its cascode
XNR IREF VCASN nr 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNU nr IREF 0 0 sg13_hv_nmos w=4u l=4.11u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* trim bias taken by a diode load here
XNT ITB ITB 0 0 sg13_hv_nmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u

XB IREF VBP VCASN VCASP VCASM ITB VDDA 0 biasgen
XP X ELEC VBP VCASN VCASP VDDA 0 pushpull
XPOL D X SA SCB SDB VCASM VCASP VDDA 0 polarity

* dac stand-in, 250 uA with its output impedance
ID D 0 250u
RD D 0 1g

* phase controls, 3.3 V logic through their source resistance
VSA sasrc 0 {vdd}
VSCB scbsrc 0 {vdd}
VSDB sdbsrc 0 {vdd}
RSA sasrc SA 1k
RSCB scbsrc SCB 1k
RSDB sdbsrc SDB 1k

* output held at mid-supply
VE ELEC 0 {vdd/2}

.control
set noaskquit
* made before the first analysis, so they land in the const plot and survive the second one
let i_anodic = 0
let i_cathodic = 0

* anodic: the nmos common-gate device and the pmos output mirror
op
let i_anodic[0] = i(ve)

* cathodic: the polarity mirror, the pmos common-gate device and the nmos output mirror
alter VSA dc=0
alter VSCB dc=0
op
let i_cathodic[0] = -i(ve)
setplot const

let gain_anodic_error_pct = (i_anodic/250u/8 - 1)*100
let gain_cathodic_error_pct = (i_cathodic/250u/8 - 1)*100
let imbalance_pct = (i_cathodic/i_anodic - 1)*100
echo gain_anodic_error_pct = $&gain_anodic_error_pct
echo gain_cathodic_error_pct = $&gain_cathodic_error_pct
echo imbalance_pct = $&imbalance_pct
.endc
.end
