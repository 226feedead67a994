* framebias awake through 100 mV supply steps with 10 ns edges, at both supply ends and in both ranges
.include ../spice/fb_core.spice
.include ../spice/framebias.spice
.include fixture.spice

* The bench sets its own supply levels: from the top end 1.32 V down to 1.22 V and back, and from the
* bottom end 1.08 V up to 1.18 V and back. The loop settles with the boost off before the first edge.
.param level=1.32
.param change=-0.1
.param high_range=1
.param settle=10u
.param hold=6u
vdd vdd 0 pwl(0 {level} {settle} {level} {settle+10n} {level+change} {settle+hold} {level+change}
+ {settle+hold+10n} {level})
vdrv vdrv 0 {level}
vref vref_src 0 0.6
rref vref_src vref 2k
vpd pd_in 0 pwl(0 {level} 0.5u {level} 0.501u 0)
xpd pd_in pd vdrv fb_drive
vrange range_in 0 {high_range*level}
xrange range_in range vdrv fb_drive
xdut vdd 0 vref pd range out1 out2 out3 out4 0 0 0 0 0 0 0 0 0 0 0 0 framebias
* fb_bias devices read from their copies
xmpswcopy xdut.xtop.xbias.b1 xdut.xtop.y xdut.xtop.xbias.b0 vdd mpsw_copy mpsw_dev fb_copy_pmos w=1u l=0.13u
vmpswcopy mpsw_copy mpsw_dev 0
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

* Each run prints the largest output change after the first edge, in percent of the output's level
* over the microsecond before it, and the peak current of the boost switch MPSW over that microsecond
* and everything after. An output more than 5% from VREF/R before the edge has not settled or has not
* started, and reads as a 1000% change.
let step_high = 0
let step_low = 0
let boost_peak = 0
foreach range_case 1 0
  foreach end_case 1.32 1.08
    alterparam high_range=$range_case
    alterparam level=$end_case
    if $end_case > 1.2
      alterparam change=-0.1
    else
      alterparam change=0.1
    end
    if $range_case > 0.5
      alterparam settle=10u
      alterparam hold=6u
      set stop = 22u
      set before = 9u
      set edge = 10u
    else
      alterparam settle=25u
      alterparam hold=15u
      set stop = 55u
      set before = 24u
      set edge = 25u
    end
    reset
    save i(vm1) i(vm2) i(vm3) i(vm4) i(vrep_high) i(vrep_low) i(vmpswcopy)
    tran 5n $stop
    if $range_case > 0.5
      let expected = -i(vrep_high)
    else
      let expected = -i(vrep_low)
    end
    let expected_level = expected[0]
    let worst = 0
    foreach output vm1 vm2 vm3 vm4
      meas tran output_level avg i($output) from=$before to=$edge
      let deviation = abs(i($output) - output_level)
      meas tran output_change max deviation from=$edge to=$stop
      let change = 100*output_change/output_level
      if abs(output_level/expected_level - 1) > 0.05
        echo "$output at $&output_level A before the edge, VREF/R $&expected_level A"
        let change = 1000
      end
      if change > worst
        let worst = change
      end
    end
    let leg = abs(i(vmpswcopy))
    meas tran leg_peak max leg from=$before to=$stop
    let leg_na = leg_peak*1e9
    echo "range $range_case from $end_case V: output change $&worst %, boost switch peak $&leg_na nA"
    if $range_case > 0.5
      if worst > const.step_high
        let const.step_high = worst
      end
    else
      if worst > const.step_low
        let const.step_low = worst
      end
    end
    if leg_na > const.boost_peak
      let const.boost_peak = leg_na
    end
  end
end
echo "step_high_pct = $&const.step_high"
echo "step_low_pct = $&const.step_low"
echo "boost_awake_na = $&const.boost_peak"
.endc
.end
