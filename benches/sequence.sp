* framebias through power-down, wake, range change, power-down and wake again, every output checked
.include ../spice/fb_core.spice
.include ../spice/framebias.spice
.include fixture.spice

.param supply={vdd}
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 2k

* PD: high to 1 us, low to 21 us, high to 24 us, then low
vpd pd_in 0 pwl(0 {supply} 1u {supply} 1.001u 0 21u 0 21.001u {supply} 24u {supply} 24.001u 0)
xpd pd_in pd vdrv fb_drive

* RANGE: high to 6 us, low to 39 us, then high
vrange range_in 0 pwl(0 {supply} 6u {supply} 6.001u 0 39u 0 39.001u {supply})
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
save i(vm1) i(vm2) i(vm3) i(vm4) i(vrep_high) i(vrep_low)
tran 5n 45u
let high = -i(vrep_high)
let low = -i(vrep_low)

* checkpoints: awake high, awake low, asleep, woken low, back to high
let times = vector(5)
let times[0] = 5u
let times[1] = 20u
let times[2] = 23.5u
let times[3] = 38u
let times[4] = 44.5u
let scale_high = high[length(high)-1]
let scale_low = low[length(low)-1]
let expected = vector(5)
let expected[0] = scale_high
let expected[1] = scale_low
let expected[2] = 0
let expected[3] = scale_low
let expected[4] = scale_high
let ranges = vector(5)
let ranges[0] = scale_high
let ranges[1] = scale_low
let ranges[2] = scale_low
let ranges[3] = scale_low
let ranges[4] = scale_high

let worst = 0
let point = 0
while point < 5
  let at_time = times[point]
  meas tran value1 find i(vm1) at=$&at_time
  meas tran value2 find i(vm2) at=$&at_time
  meas tran value3 find i(vm3) at=$&at_time
  meas tran value4 find i(vm4) at=$&at_time
  let values = vector(4)
  let values[0] = value1
  let values[1] = value2
  let values[2] = value3
  let values[3] = value4
  let error = vecmax(abs(values - expected[point]))/ranges[point]*100
  echo "checkpoint $&point at $&at_time s: error $&error %"
  if error > worst
    let worst = error
  end
  let point = point + 1
end
echo "worst_error_pct = $&worst"
.endc
.end
