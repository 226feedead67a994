* framebias cold start: first operating point with VREF at 0 V and PD high, then PD release and VREF arrival
.include ../spice/fb_core.spice
.include ../spice/framebias.spice
.include fixture.spice

.param supply={vdd}
.param high_range=1
.param pd_fall=2u
.param vref_start=6u
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* VREF at 0 V until vref_start, as a chip whose reference is not up yet
vref vref_src 0 pwl(0 0 {vref_start} 0 {vref_start+1n} 0.6)
rref vref_src vref 2k

* PD high from the start, released at pd_fall
vpd pd_in 0 pwl(0 {supply} {pd_fall} {supply} {pd_fall+1n} 0)
xpd pd_in pd vdrv fb_drive
brange range_in 0 v = {high_range}*v(vdrv)
xrange range_in range vdrv fb_drive
xdut vdd 0 vref pd range out1 out2 out3 out4 0 0 0 0 0 0 0 0 0 0 0 0 framebias
vm1 out1 load1 0
vm2 out2 load2 0
vm3 out3 load3 0
vm4 out4 load4 0
xload1 load1 fb_load
xload2 load2 fb_load
xload3 load3 fb_load
xload4 load4 fb_load
vrep_high rep_high 0 0.6
vrep_low rep_low 0 0.6
xrep rep_high rep_low fb_replica

.control
set num_threads=1

* power-down at the first operating point
op
let ipd = -i(vdd)*1e9
echo "ipd_vref_zero_na = $&ipd"
destroy all

* PD release, then VREF, in each range. A run prints its worst output error against the
* replica's VREF/R at the end, or 100% when its operating point or transient fails.
foreach high 1 0
  if $high > 0
    set name = high
    let length = 12u
  else
    set name = low
    alterparam high_range=0
    reset
    let length = 20u
  end
  save i(vm1) i(vm2) i(vm3) i(vm4) i(vrep_high) i(vrep_low) xdut.vsense
  tran 5n $&length
  let error = 100
  wrdata coldstart_{$name}.txt i(vm1) i(vm2) i(vm3) i(vm4)
  if length(time) > 1
    let last = length(time)-1
    if $high > 0
      let target = -i(vrep_high)[last]
    else
      let target = -i(vrep_low)[last]
    end
    let errors = vector(4)
    let errors[0] = abs(i(vm1)[last]/target - 1)*100
    let errors[1] = abs(i(vm2)[last]/target - 1)*100
    let errors[2] = abs(i(vm3)[last]/target - 1)*100
    let errors[3] = abs(i(vm4)[last]/target - 1)*100
    let error = vecmax(errors)
    let iout1 = i(vm1)[last]*1e6
    let vsense_end = v(xdut.vsense)[last]
    echo "iout1_{$name}_ua = $&iout1"
    echo "vsense_{$name}_v = $&vsense_end"
  end
  echo "error_{$name}_pct = $&error"
  destroy all
end
.endc
.end
