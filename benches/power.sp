* framebias supply current awake (5 uA range, outputs loaded) and in power-down
.include ../spice/fb_core.spice
.include ../spice/framebias.spice
.include fixture.spice

.param supply={vdd}
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 2k

* asleep to 0.5 us, awake to 10 us, asleep after
vpd pd_in 0 pwl(0 {supply} 0.5u {supply} 0.501u 0 10u 0 10.001u {supply})
xpd pd_in pd vdrv fb_drive
vrange range_in 0 {vdd}
xrange range_in range vdrv fb_drive
* the set resistor's return is read by vret, so its power-down current stands for the reference unit's leg
xdut vdd 0 vref pd range out1 out2 out3 out4 sense sense ret framebias_open
vret ret 0 0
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
save i(vdd) i(vdrv) i(vm1) @n.xdut.xbias.xmnd.nsg13_lv_nmos[ids] i(vret) @n.xdut.xbias.xmnrf.nsg13_lv_nmos[ids] @n.xdut.xbias.xmph.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpsw.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpch.nsg13_lv_pmos[ids] @n.xdut.xbias.xmtap.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpd.nsg13_lv_pmos[ids] @n.xdut.xbias.xmtap2.nsg13_lv_pmos[ids]
tran 5n 20u
let supply_current = -i(vdd)
let bias = @n.xdut.xbias.xmnd.nsg13_lv_nmos[ids]
meas tran idd avg supply_current from=8u to=10u
meas tran ipd avg supply_current from=18u to=20u
meas tran awake_bias avg bias from=8u to=10u
meas tran awake_output avg i(vm1) from=8u to=10u
meas tran driver_pd avg i(vdrv) from=18u to=20u
let idd_ua = idd*1e6
let ipd_na = ipd*1e9
let iout1_ua = awake_output*1e6
let driver_na = -driver_pd*1e9

* a dead loop draws little current, so it must not read as a pass
if awake_bias < 0.5*0.2*awake_output
  echo "bias not started: nb diode $&awake_bias A"
  let idd_ua = 1000
end
echo "idd_high_ua = $&idd_ua"
echo "ipd_na = $&ipd_na"
echo "iout1_awake_ua = $&iout1_ua"
echo "driver_supply_pd_na = $&driver_na"

* power-down current of each leg that could see VDD. The drawn core's devices are renumbered by the
* extraction, so its reference unit is read at the set resistor's return and the others are not read apart.
let leg = abs(i(vret))
meas tran leg_array_ref avg leg from=18u to=20u
let leg_array_ref_na = leg_array_ref*1e9
echo "leg_array_ref_na = $&leg_array_ref_na"
let leg = abs(@n.xdut.xbias.xmnrf.nsg13_lv_nmos[ids])
meas tran leg_replica avg leg from=18u to=20u
let leg_replica_na = leg_replica*1e9
echo "leg_replica_na = $&leg_replica_na"
let leg = abs(@n.xdut.xbias.xmph.nsg13_lv_pmos[ids])
meas tran leg_comparator avg leg from=18u to=20u
let leg_comparator_na = leg_comparator*1e9
echo "leg_comparator_na = $&leg_comparator_na"
let leg = abs(@n.xdut.xbias.xmpsw.nsg13_lv_pmos[ids])
meas tran leg_boost avg leg from=18u to=20u
let leg_boost_na = leg_boost*1e9
echo "leg_boost_na = $&leg_boost_na"
let leg = abs(@n.xdut.xbias.xmpch.nsg13_lv_pmos[ids])
meas tran leg_comparator_load avg leg from=18u to=20u
let leg_comparator_load_na = leg_comparator_load*1e9
echo "leg_comparator_load_na = $&leg_comparator_load_na"
let leg = abs(@n.xdut.xbias.xmtap.nsg13_lv_pmos[ids])
meas tran leg_tap avg leg from=18u to=20u
let leg_tap_na = leg_tap*1e9
echo "leg_tap_na = $&leg_tap_na"
let leg = abs(@n.xdut.xbias.xmpd.nsg13_lv_pmos[ids])
meas tran leg_boost_regulator avg leg from=18u to=20u
let leg_boost_regulator_na = leg_boost_regulator*1e9
echo "leg_boost_regulator_na = $&leg_boost_regulator_na"
let leg = abs(@n.xdut.xbias.xmtap2.nsg13_lv_pmos[ids])
meas tran leg_current_sense avg leg from=18u to=20u
let leg_current_sense_na = leg_current_sense*1e9
echo "leg_current_sense_na = $&leg_current_sense_na"
.endc
.end
