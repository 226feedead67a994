* framebias bias start-up: PD release in each range, and a 10 us supply ramp with PD low
.include ../spice/fb_core.spice
.include ../spice/framebias.spice
.include fixture.spice

.param supply={vdd}
.param ramp=0
.param high_range=1
vdd vdd 0 pwl(0 {supply*(1-ramp)} 1u {supply*(1-ramp)} 11u {supply})
vref vref_src 0 0.6
rref vref_src vref 2k

* PD falls at 0.5 us unless the supply ramps, when it stays low
vpd pd_in 0 pwl(0 {supply*(1-ramp)} 0.5u {supply*(1-ramp)} 0.501u 0)
xpd pd_in pd vdd fb_drive
brange range_in 0 v = {high_range}*v(vdd)
xrange range_in range vdd fb_drive
xdut vdd 0 vref pd range out1 out2 out3 out4 framebias
vm1 out1 load1 0
vm2 out2 load2 0
vm3 out3 load3 0
vm4 out4 load4 0
xload1 load1 fb_load
xload2 load2 fb_load
xload3 load3 fb_load
xload4 load4 fb_load

.control
set num_threads=1

* The boost lifts the tail at once, so the tail alone does not show that the loop took over.
* A run that ends off regulation (vsense more than 2% from VREF) or with the boost still on is
* given its whole length as its figure.
save @n.xdut.xtop.xcore.xota.xmt1.nsg13_lv_nmos[ids] vdd xdut.vsense xdut.xtop.y

* run 0: PD release, high range
tran 2n 10u
let tail = @n.xdut.xtop.xcore.xota.xmt1.nsg13_lv_nmos[ids]
let target = 0.9*tail[length(tail)-1]
meas tran reach_high when tail=$&target rise=1
let start_high = (reach_high - 0.5005u)*1e6
let last = length(tail)-1
let vsense_end = v(xdut.vsense)[last]
let y_end = v(xdut.xtop.y)[last]
let supply_end = v(vdd)[last]
if (abs(vsense_end/0.6 - 1) > 0.02) + (y_end < 0.9*supply_end) > 0
  echo "loop not in regulation at the end of the run: vsense $&vsense_end V, y $&y_end V"
  let start_high = 10
end
echo "start_us = $&start_high"
echo "start_high_us = $&start_high"

* run 1: PD release, low range
alterparam high_range=0
reset
save @n.xdut.xtop.xcore.xota.xmt1.nsg13_lv_nmos[ids] vdd xdut.vsense xdut.xtop.y
tran 5n 20u
let tail = @n.xdut.xtop.xcore.xota.xmt1.nsg13_lv_nmos[ids]
let target = 0.9*tail[length(tail)-1]
meas tran reach_low when tail=$&target rise=1
let start_low = (reach_low - 0.5005u)*1e6
let last = length(tail)-1
let vsense_end = v(xdut.vsense)[last]
let y_end = v(xdut.xtop.y)[last]
let supply_end = v(vdd)[last]
if (abs(vsense_end/0.6 - 1) > 0.02) + (y_end < 0.9*supply_end) > 0
  echo "loop not in regulation at the end of the run: vsense $&vsense_end V, y $&y_end V"
  let start_low = 20
end
echo "start_us = $&start_low"
echo "start_low_us = $&start_low"

* run 2: supply ramp from 0 over 10 us with PD low, low range; counted from the end of the ramp
alterparam ramp=1
reset
save @n.xdut.xtop.xcore.xota.xmt1.nsg13_lv_nmos[ids] vdd xdut.vsense xdut.xtop.y
tran 5n 30u
let tail = @n.xdut.xtop.xcore.xota.xmt1.nsg13_lv_nmos[ids]
let target = 0.9*tail[length(tail)-1]
meas tran tail_ramp_end find tail at=11u
if tail_ramp_end >= target
  let start_ramp = 0
else
  meas tran reach_ramp when tail=$&target rise=1 from=11u
  let start_ramp = (reach_ramp - 11u)*1e6
end
let last = length(tail)-1
let vsense_end = v(xdut.vsense)[last]
let y_end = v(xdut.xtop.y)[last]
let supply_end = v(vdd)[last]
if (abs(vsense_end/0.6 - 1) > 0.02) + (y_end < 0.9*supply_end) > 0
  echo "loop not in regulation at the end of the run: vsense $&vsense_end V, y $&y_end V"
  let start_ramp = 30
end
echo "start_us = $&start_ramp"
echo "start_ramp_us = $&start_ramp"

.endc
.end
