* framebias bias start-up: PD release in each range, supply ramps with PD low, and VREF arriving after PD release
.include ../spice/fb_core.spice
.include ../spice/framebias.spice
.include fixture.spice

.param supply={vdd}
.param ramp=0
.param ramp_time=10u
.param high_range=1
.param late=0
.param vref_start=20.5u
.param vref_rise=1n
vdd vdd 0 pwl(0 {supply*(1-ramp)} 1u {supply*(1-ramp)} {1u+ramp_time} {supply})

* VREF at 0 V until vref_start when late, then rising over vref_rise
vref vref_src 0 pwl(0 {0.6*(1-late)} {vref_start} {0.6*(1-late)} {vref_start+vref_rise} 0.6)
rref vref_src vref 2k

* PD falls at 0.5 us unless the supply ramps, when it stays low
vpd pd_in 0 pwl(0 {supply*(1-ramp)} 0.5u {supply*(1-ramp)} 0.501u 0)
xpd pd_in pd vdd fb_drive
brange range_in 0 v = {high_range}*v(vdd)
xrange range_in range vdd fb_drive
xdut vdd 0 vref pd range out1 out2 out3 out4 0 0 0 0 0 0 0 0 0 0 0 0 framebias
* fb_bias devices read from their copies
xmndcopy xdut.xtop.nb xdut.xtop.nb 0 0 mnd_copy mnd_dev fb_copy_nmos w=2u l=2u
vmndcopy mnd_copy mnd_dev 0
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

* The tail copies the nb diode, whose current is read here because the extracted core renumbers its
* devices. The boost lifts it at once, so it alone does not show that the loop took over.
* A run that ends off regulation (vsense more than 2% from VREF) or with the boost still on is
* given its whole length as its figure.
save i(vmndcopy) vdd xdut.vsense xdut.xtop.y

* run 0: PD release, high range
tran 2n 10u
let tail = i(vmndcopy)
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
save i(vmndcopy) vdd xdut.vsense xdut.xtop.y
tran 5n 20u
let tail = i(vmndcopy)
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

* Runs 2 to 6 also write the outputs, whose settling to 1% after VREF is valid (or after the supply
* ramp ends) the post step reads.

* run 2: supply ramp from 0 over 10 us with PD low, low range; counted from the end of the ramp
alterparam ramp=1
reset
save i(vmndcopy) vdd xdut.vsense xdut.xtop.y i(vm1) i(vm2) i(vm3) i(vm4)
tran 5n 30u
wrdata settle_supply_ramp.txt i(vm1) i(vm2) i(vm3) i(vm4)
let tail = i(vmndcopy)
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

* Runs 3 to 6 look for a state that no event leaves: each prints the time from VREF valid (or the
* end of the supply ramp) until the tail reaches 90% of final, or the run's length if it ends out of
* regulation or with the boost on, under its own name and as order_start_us. The 0.5 uA range's VREF
* filter delays a late start by microseconds.

* run 3: VREF steps up 20 us after PD release, high range
alterparam ramp=0
alterparam high_range=1
alterparam late=1
alterparam vref_start=20.5u
alterparam vref_rise=1n
reset
save i(vmndcopy) vdd xdut.vsense xdut.xtop.y i(vm1) i(vm2) i(vm3) i(vm4)
tran 5n 40u
wrdata settle_late_high.txt i(vm1) i(vm2) i(vm3) i(vm4)
let tail = i(vmndcopy)
let target = 0.9*tail[length(tail)-1]
meas tran tail_late_high find tail at=20.501u
if tail_late_high >= target
  let start_late_high = 0
else
  meas tran reach_late_high when tail=$&target rise=1 from=20.501u
  let start_late_high = (reach_late_high - 20.501u)*1e6
end
let last = length(tail)-1
let vsense_end = v(xdut.vsense)[last]
let y_end = v(xdut.xtop.y)[last]
let supply_end = v(vdd)[last]
if (abs(vsense_end/0.6 - 1) > 0.02) + (y_end < 0.9*supply_end) > 0
  echo "loop not in regulation at the end of the run: vsense $&vsense_end V, y $&y_end V"
  let start_late_high = 40
end
echo "start_late_vref_high_us = $&start_late_high"
echo "order_start_us = $&start_late_high"

* run 4: VREF steps up 20 us after PD release, low range
alterparam high_range=0
reset
save i(vmndcopy) vdd xdut.vsense xdut.xtop.y i(vm1) i(vm2) i(vm3) i(vm4)
tran 5n 50u
wrdata settle_late_low.txt i(vm1) i(vm2) i(vm3) i(vm4)
let tail = i(vmndcopy)
let target = 0.9*tail[length(tail)-1]
meas tran tail_late_low find tail at=20.501u
if tail_late_low >= target
  let start_late_low = 0
else
  meas tran reach_late_low when tail=$&target rise=1 from=20.501u
  let start_late_low = (reach_late_low - 20.501u)*1e6
end
let last = length(tail)-1
let vsense_end = v(xdut.vsense)[last]
let y_end = v(xdut.xtop.y)[last]
let supply_end = v(vdd)[last]
if (abs(vsense_end/0.6 - 1) > 0.02) + (y_end < 0.9*supply_end) > 0
  echo "loop not in regulation at the end of the run: vsense $&vsense_end V, y $&y_end V"
  let start_late_low = 50
end
echo "start_late_vref_low_us = $&start_late_low"
echo "order_start_us = $&start_late_low"

* run 5: PD released at 0.5 us, VREF ramps from 0 to 0.6 V over 20 us from 1 us, low range
alterparam vref_start=1u
alterparam vref_rise=20u
reset
save i(vmndcopy) vdd xdut.vsense xdut.xtop.y i(vm1) i(vm2) i(vm3) i(vm4)
tran 5n 50u
wrdata settle_vref_ramp.txt i(vm1) i(vm2) i(vm3) i(vm4)
let tail = i(vmndcopy)
let target = 0.9*tail[length(tail)-1]
meas tran tail_vref_ramp find tail at=21u
if tail_vref_ramp >= target
  let start_vref_ramp = 0
else
  meas tran reach_vref_ramp when tail=$&target rise=1 from=21u
  let start_vref_ramp = (reach_vref_ramp - 21u)*1e6
end
let last = length(tail)-1
let vsense_end = v(xdut.vsense)[last]
let y_end = v(xdut.xtop.y)[last]
let supply_end = v(vdd)[last]
if (abs(vsense_end/0.6 - 1) > 0.02) + (y_end < 0.9*supply_end) > 0
  echo "loop not in regulation at the end of the run: vsense $&vsense_end V, y $&y_end V"
  let start_vref_ramp = 50
end
echo "start_vref_after_pd_us = $&start_vref_ramp"
echo "order_start_us = $&start_vref_ramp"

* run 6: supply ramp from 0 over 1 ms with PD low and VREF at 0 V, VREF stepping up at the end of
* the ramp, low range
alterparam ramp=1
alterparam ramp_time=1m
alterparam vref_start=1001u
alterparam vref_rise=1n
reset
save i(vmndcopy) vdd xdut.vsense xdut.xtop.y i(vm1) i(vm2) i(vm3) i(vm4)
tran 50n 1040u
wrdata settle_supply_ramp_1ms.txt i(vm1) i(vm2) i(vm3) i(vm4)
let tail = i(vmndcopy)
let target = 0.9*tail[length(tail)-1]
meas tran tail_slow_ramp find tail at=1001u
if tail_slow_ramp >= target
  let start_slow_ramp = 0
else
  meas tran reach_slow_ramp when tail=$&target rise=1 from=1001u
  let start_slow_ramp = (reach_slow_ramp - 1001u)*1e6
end
let last = length(tail)-1
let vsense_end = v(xdut.vsense)[last]
let y_end = v(xdut.xtop.y)[last]
let supply_end = v(vdd)[last]
if (abs(vsense_end/0.6 - 1) > 0.02) + (y_end < 0.9*supply_end) > 0
  echo "loop not in regulation at the end of the run: vsense $&vsense_end V, y $&y_end V"
  let start_slow_ramp = 40
end
echo "start_ramp_1ms_us = $&start_slow_ramp"
echo "order_start_us = $&start_slow_ramp"

.endc
.end
