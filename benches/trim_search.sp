* framebias trim search at 27 C: both codes, residuals, trimmed ratio and steps, outputs held at 0.45 V
.include ../spice/fb_core.spice
.include ../spice/framebias.spice
.include fixture.spice
.include trim.spice

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 2k
vpd pd_in 0 dc 0
xpd pd_in pd vdrv fb_drive
vrange range_in 0 {vdd}
xrange range_in range vdrv fb_drive
xdut vdd 0 vref pd range out1 out2 out3 out4 th0 th1 th2 th3 th4 th5 tl0 tl1 tl2 tl3 tl4 tl5 framebias
vm1 out1 hold 0
vm2 out2 hold 0
vm3 out3 hold 0
vm4 out4 hold 0
vhold hold 0 0.45

* KLU solves these operating points several times faster than Sparse on the extracted blocks
.option klu

.control
* Switch share: the drop across the switches in the set current's path at code -32, where every
* segment is shorted, over the whole set-resistor voltage. h6 is the top of the 5 uA trim, which
* the 0.5 uA range bypasses, and that range's own trim runs from tap1 up to l6.
foreach share_temp 27 -20 85
  option temp=$share_temp
  alter vrange dc = $&range_level
  dc vcode_high -32 -32 1
  let share = v(xdut.xtop.xcore.xrset_h6)/v(xdut.vsense)*100
  set share_high_{$share_temp} = "$&share"
  alter vrange dc = 0
  dc vcode_low -32 -32 1
  let share = (v(xdut.xtop.xcore.xrset_l6) - v(xdut.xtop.xcore.xrset_tap1) + v(xdut.xtop.xcore.xrset_h6))/v(xdut.vsense)*100
  set share_low_{$share_temp} = "$&share"
end
let at_room = $share_high_27
let largest = max(at_room, max($share_high_-20, $share_high_85))
let drift = max(abs($share_high_-20 - at_room), abs($share_high_85 - at_room))
echo "switch_share_high_pct = $&largest"
echo "switch_drift_high_pct = $&drift"
let at_room = $share_low_27
let largest = max(at_room, max($share_low_-20, $share_low_85))
let drift = max(abs($share_low_-20 - at_room), abs($share_low_85 - at_room))
echo "switch_share_low_pct = $&largest"
echo "switch_drift_low_pct = $&drift"

* the trimmed current at the temperature ends, for the datasheet
foreach end_temp -20 85
  option temp=$end_temp
  if $end_temp < 0
    set name = cold
  else
    set name = hot
  end
  alter vrange dc = $&range_level
  dc vcode_high $&trim_code_high $&trim_code_high 1
  let high_ua = (i(vm1) + i(vm2) + i(vm3) + i(vm4))/4*1e6
  echo "trimmed_{$name}_high_ua = $&high_ua"
  alter vrange dc = 0
  dc vcode_low $&trim_code_low $&trim_code_low 1
  let low_ua = (i(vm1) + i(vm2) + i(vm3) + i(vm4))/4*1e6
  echo "trimmed_{$name}_low_ua = $&low_ua"
end
.endc
.end
