eshort block bench
.include corner.spice
.include @ROOT@/cells/eshort.sp

vdda vdda 0 'vdd'
vret retsrc 0 'vdd/2'
rret retsrc ret 10
vesn esnsrc 0 'vdd' ac 1
resn esnsrc esn 1k
vesp espsrc 0 0 ac 1
resp espsrc esp 1k
velec elec 0 'vdd/2'
x1 elec ret esn esp vdda 0 eshort

.control
let half = 0.5 * @vdda[dc]
let vhigh = @vdda[dc]
set half = "$&half"
set vhigh = "$&vhigh"

* on-resistance, electrode forced either side of RET
set ron_neg = 0
set ron_pos = 0
foreach dv -0.2 -0.1 -0.05 0.05 0.1 0.2
  alter velec dc = $half + $dv
  op
  let r = (v(elec) - v(ret)) / (-i(velec))
  if $dv < 0
    if r > $ron_neg
      set ron_neg = "$&r"
    end
  else
    if r > $ron_pos
      set ron_pos = "$&r"
    end
  end
end
set ron_ohm = $ron_neg
if $ron_pos > $ron_neg
  set ron_ohm = $ron_pos
end

* gate load with the switch on
alter velec dc = $half
ac lin 1 1meg 1meg
let c = -imag(i(vesn)) / (2 * pi * 1e6) * 1e15
set cgate_esn = "$&c"
let c = -imag(i(vesp)) / (2 * pi * 1e6) * 1e15
set cgate_esp = "$&c"

* off currents into ELEC
alter vesn dc = 0
alter vesp dc = $vhigh
op
let c = -i(velec) * 1e9
set ioff_ret = "$&c"
alter velec dc = $half - 0.9
op
let c = -i(velec) * 1e9
set ioff_neg = "$&c"
alter velec dc = $half + 0.9
op
let c = -i(velec) * 1e9
set ioff_pos = "$&c"

echo "ron_neg_ohm = $ron_neg"
echo "ron_pos_ohm = $ron_pos"
echo "ron_ohm = $ron_ohm"
echo "cgate_esn_ff = $cgate_esn"
echo "cgate_esp_ff = $cgate_esp"
echo "ioff_ret_na = $ioff_ret"
echo "ioff_neg_na = $ioff_neg"
echo "ioff_pos_na = $ioff_pos"
.endc
.end
