push-pull amplifier with its bias generator
.include corner.spice
.include @ROOT@/cells/pushpull.sp
.include @ROOT@/cells/biasgen.sp

VA VDDA 0 {vdd}
* reference: ideal ua source is the bench's, with its parallel impedance
IREF VDDA IREF 3.968u
RREF VDDA IREF 1g
CREF VDDA IREF 1p
* trim bias taken by a diode load here
XNT ITB ITB 0 0 sg13_hv_nmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* unit lv-cascoded reference of the dac, here a plain unit diode with the cascode
XNR IREF VCASN nr 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNU nr IREF 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

XB IREF VBP VCASN VCASP VCASM ITB VDDA 0 biasgen
XP X ELEC VBP VCASN VCASP VDDA 0 pushpull

* input current into x, output held at mid-supply
IIN X 0 dc 0
VE ELEC 0 {vdd/2}

.control
op
print v(vbp) v(vcasn) v(vcasp) v(x) v(xp.np) v(xp.nn) v(xp.npo) v(xp.nno) v(iref) v(itb)
let idle_ua = -i(va)*1e6
let offset_na = i(ve)*1e9
print idle_ua offset_na
let ehi = v(vdda)/2+0.9
let emid = v(vdda)/2
let elo = v(vdda)/2-0.9
set ehi = $&ehi
set emid = $&emid
set elo = $&elo
* anodic full scale at the top of compliance
alter IIN dc=250u
alter VE dc=$ehi
op
let anodic_ma = i(ve)*1e3
print anodic_ma v(x) v(xp.np) v(xp.npo)
alter VE dc=$emid
op
let anodic_mid_ma = i(ve)*1e3
print anodic_mid_ma v(xp.nnc) v(xp.nno) v(xp.nn) v(xp.np) v(xp.npc) v(xp.npo)
alter IIN dc=-250u
alter VE dc=$elo
op
let cathodic_ma = -i(ve)*1e3
print cathodic_ma v(x) v(xp.nn) v(xp.nno)
alter VE dc=$emid
op
let cathodic_mid_ma = -i(ve)*1e3
print cathodic_mid_ma v(xp.nnc) v(xp.nno) v(xp.nn) v(xp.np) v(xp.npc) v(xp.npo)
.endc
.end
