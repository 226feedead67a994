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

* The trim MIMs' off bottom plates float in DC, and without a path there KLU's gmin stepping fails
* and its transient fallback can hang. 1 TOhm to ground at every node gives them one at 1 pA a
* volt, and the nodeset gives the loop its awake state for each sweep's first point.
.option klu rshunt=1e12
.nodeset v(xdut.xtop.gp)={vdd-0.58} v(xdut.xtop.nd)={vdd-0.58} v(xdut.xtop.nb)=0.345
.nodeset v(xdut.xtop.pc)=0.31 v(xdut.xtop.nsu)=0.33 v(xdut.xtop.y)={vdd}

.control
* Switch share: the drop across the switches in the set current's path at code -32, where every
* segment is shorted, over the whole set-resistor voltage. h6 is the top of the 5 uA trim, which
* the 0.5 uA range bypasses, and that range's own trim runs from tap1 up to l6. The 5 uA code
* stays at its searched value while the 0.5 uA share is read.
* Each temperature end is reached by a temperature sweep from 27 C, because an operating point
* solved from scratch at -20 C or 85 C can hang in ngspice's transient fallback under KLU.
alter vcode_high dc = -32
alter vcode_low dc = -32
alter vrange dc = $&range_level
dc temp 27 -20 -11.75
let share = v(xdut.xtop.xcore.xrset_h6)/v(xdut.vsense)*100
let element = share[0]
set share_high_room = "$&element"
let element = share[4]
set share_high_cold = "$&element"
dc temp 27 85 14.5
let share = v(xdut.xtop.xcore.xrset_h6)/v(xdut.vsense)*100
let element = share[4]
set share_high_hot = "$&element"
alter vcode_high dc = $&trim_code_high
alter vrange dc = 0
dc temp 27 -20 -11.75
let share = (v(xdut.xtop.xcore.xrset_l6) - v(xdut.xtop.xcore.xrset_tap1) + v(xdut.xtop.xcore.xrset_h6))/v(xdut.vsense)*100
let element = share[0]
set share_low_room = "$&element"
let element = share[4]
set share_low_cold = "$&element"
dc temp 27 85 14.5
let share = (v(xdut.xtop.xcore.xrset_l6) - v(xdut.xtop.xcore.xrset_tap1) + v(xdut.xtop.xcore.xrset_h6))/v(xdut.vsense)*100
let element = share[4]
set share_low_hot = "$&element"

let at_room = $share_high_room
let largest = max(at_room, max($share_high_cold, $share_high_hot))
let drift = max(abs($share_high_cold - at_room), abs($share_high_hot - at_room))
echo "switch_share_high_pct = $&largest"
echo "switch_drift_high_pct = $&drift"
let at_room = $share_low_room
let largest = max(at_room, max($share_low_cold, $share_low_hot))
let drift = max(abs($share_low_cold - at_room), abs($share_low_hot - at_room))
echo "switch_share_low_pct = $&largest"
echo "switch_drift_low_pct = $&drift"

* trimmed current at the temperature ends, for the datasheet
alter vcode_high dc = $&trim_code_high
alter vcode_low dc = $&trim_code_low
alter vrange dc = $&range_level
dc temp 27 -20 -11.75
let high_ua = (i(vm1) + i(vm2) + i(vm3) + i(vm4))/4*1e6
let element = high_ua[4]
echo "trimmed_cold_high_ua = $&element"
dc temp 27 85 14.5
let high_ua = (i(vm1) + i(vm2) + i(vm3) + i(vm4))/4*1e6
let element = high_ua[4]
echo "trimmed_hot_high_ua = $&element"
alter vrange dc = 0
dc temp 27 -20 -11.75
let low_ua = (i(vm1) + i(vm2) + i(vm3) + i(vm4))/4*1e6
let element = low_ua[4]
echo "trimmed_cold_low_ua = $&element"
dc temp 27 85 14.5
let low_ua = (i(vm1) + i(vm2) + i(vm3) + i(vm4))/4*1e6
let element = low_ua[4]
echo "trimmed_hot_low_ua = $&element"
.endc
.end
