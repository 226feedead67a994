* framebias IOUT1 response to a small signal on VDD from 1 Hz to 10 MHz, both ranges, outputs loaded
.include ../../spice/fb_core.spice
.include ../../spice/framebias.spice
.include ../../benches/fixture.spice

.param high_range=1
vdd vdd 0 dc {vdd} ac 1
vdrv vdrv 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 2k
vpd pd_in 0 0
xpd pd_in pd vdrv fb_drive
vrange range_in 0 {high_range*vdd}
xrange range_in range vdrv fb_drive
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

* hints as in the line bench: the loop holds these at VREF with the boost off, tap1 at VREF or VREF/10
.option klu
.nodeset v(xdut.vsense)=0.6 v(xdut.xtop.xcore.dref)=0.6 v(xdut.xtop.xcore.xota_vref_f)=0.6 v(xdut.xtop.y)={vdd} v(xdut.xtop.yb)=0
+ v(xdut.xtop.xcore.xrset_tap1)={0.06 + 0.54*high_range} v(xdut.xtop.gp)={vdd - 0.5} v(xdut.xtop.nd)={vdd - 0.5} v(xdut.xtop.xcore.xota_tail)=0.4

.control
set num_threads=1

* run 0 high range, run 1 low range
let level = vector(2)
let healthy = vector(2)
let gain_low_frequency = vector(2)
let gain_peak = vector(2)
let run = 0
while run < 2
  if run = 1
    alterparam high_range=0
    reset
  end
  save i(vm1) v(xdut.vsense) v(vref) i(vmndcopy)
  op
  let level[run] = i(vm1)
  let started = i(vmndcopy)/(0.2*i(vm1))
  let regulation = abs(v(xdut.vsense)/v(vref) - 1)
  if started > 0.5 and regulation < 0.01
    let healthy[run] = 1
  else
    echo "run $&run: bias at $&started of design, vsense $&regulation from VREF"
  end
  ac dec 20 1 10meg
  let gain = mag(i(vm1))
  let gain_low_frequency[run] = gain[0]
  let gain_peak[run] = vecmax(gain)

  * an operating point out of regulation or in the zero-current state writes no data, so its plot fails
  if healthy[run] > 0.5
    if run = 0
      wrdata supply_ac_high.txt i(vm1)
    else
      wrdata supply_ac_low.txt i(vm1)
    end
  else
    let level[run] = 0
  end
  let run = run + 1
end

* |i(IOUT1)/v(VDD)| in uA/V at 1 Hz and at its peak, and the output current in uA
let level_ua = level*1e6
let gain_low_frequency = gain_low_frequency*1e6
let gain_peak = gain_peak*1e6
let iout1_high_ua = level_ua[0]
let iout1_low_ua = level_ua[1]
let supply_gain_high_1hz_ua_v = gain_low_frequency[0]
let supply_gain_low_1hz_ua_v = gain_low_frequency[1]
let supply_gain_high_peak_ua_v = gain_peak[0]
let supply_gain_low_peak_ua_v = gain_peak[1]
echo "iout1_high_ua = $&iout1_high_ua"
echo "iout1_low_ua = $&iout1_low_ua"
echo "supply_gain_high_1hz_ua_v = $&supply_gain_high_1hz_ua_v"
echo "supply_gain_low_1hz_ua_v = $&supply_gain_low_1hz_ua_v"
echo "supply_gain_high_peak_ua_v = $&supply_gain_high_peak_ua_v"
echo "supply_gain_low_peak_ua_v = $&supply_gain_low_peak_ua_v"
.endc
.end
