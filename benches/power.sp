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
xdut vdd 0 vref pd range out1 out2 out3 out4 sense sense ret 0 0 0 0 0 0 0 0 0 0 0 0 framebias_open
* fb_bias devices read from their copies
xmndcopy xdut.nb xdut.nb 0 0 mnd_copy mnd_dev fb_copy_nmos w=2u l=2u
vmndcopy mnd_copy mnd_dev 0
xmnrfcopy xdut.xbias.rf xdut.pd_b 0 0 mnrf_copy mnrf_dev fb_copy_nmos w=1u l=0.13u
vmnrfcopy mnrf_copy mnrf_dev 0
xmphcopy xdut.xbias.l1 xdut.pdi vdd vdd mph_copy mph_dev fb_copy_pmos w=1u l=0.13u
vmphcopy mph_copy mph_dev 0
xmpswcopy xdut.xbias.b1 xdut.y xdut.xbias.b0 vdd mpsw_copy mpsw_dev fb_copy_pmos w=1u l=0.13u
vmpswcopy mpsw_copy mpsw_dev 0
xmpchcopy xdut.xbias.vc xdut.pdi vdd vdd mpch_copy mpch_dev fb_copy_pmos w=2u l=0.13u
vmpchcopy mpch_copy mpch_dev 0
xmtapcopy xdut.nb xdut.gp vdd vdd mtap_copy mtap_dev fb_copy_pmos w=2.8u l=3.2u
vmtapcopy mtap_copy mtap_dev 0
xmpdcopy xdut.xbias.pb xdut.xbias.pb vdd vdd mpd_copy mpd_dev fb_copy_pmos w=1u l=1u
vmpdcopy mpd_copy mpd_dev 0
xmtap2copy xdut.xbias.pb xdut.gp vdd vdd mtap2_copy mtap2_dev fb_copy_pmos w=2.8u l=3.2u
vmtap2copy mtap2_copy mtap2_dev 0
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
save i(vdd) i(vdrv) i(vm1) i(vmndcopy) i(vret) i(vmnrfcopy) i(vmphcopy) i(vmpswcopy) i(vmpchcopy) i(vmtapcopy) i(vmpdcopy) i(vmtap2copy)
tran 5n 20u
let supply_current = -i(vdd)
let bias = i(vmndcopy)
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
let leg = abs(i(vmnrfcopy))
meas tran leg_replica avg leg from=18u to=20u
let leg_replica_na = leg_replica*1e9
echo "leg_replica_na = $&leg_replica_na"
let leg = abs(i(vmphcopy))
meas tran leg_comparator avg leg from=18u to=20u
let leg_comparator_na = leg_comparator*1e9
echo "leg_comparator_na = $&leg_comparator_na"
let leg = abs(i(vmpswcopy))
meas tran leg_boost avg leg from=18u to=20u
let leg_boost_na = leg_boost*1e9
echo "leg_boost_na = $&leg_boost_na"
let leg = abs(i(vmpchcopy))
meas tran leg_comparator_load avg leg from=18u to=20u
let leg_comparator_load_na = leg_comparator_load*1e9
echo "leg_comparator_load_na = $&leg_comparator_load_na"
let leg = abs(i(vmtapcopy))
meas tran leg_tap avg leg from=18u to=20u
let leg_tap_na = leg_tap*1e9
echo "leg_tap_na = $&leg_tap_na"
let leg = abs(i(vmpdcopy))
meas tran leg_boost_regulator avg leg from=18u to=20u
let leg_boost_regulator_na = leg_boost_regulator*1e9
echo "leg_boost_regulator_na = $&leg_boost_regulator_na"
let leg = abs(i(vmtap2copy))
meas tran leg_current_sense avg leg from=18u to=20u
let leg_current_sense_na = leg_current_sense*1e9
echo "leg_current_sense_na = $&leg_current_sense_na"
.endc
.end
