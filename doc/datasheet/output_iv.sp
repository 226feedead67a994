* framebias IOUT1 against its voltage from 0.2 to 0.7 V, both ranges, IOUT2 to IOUT4 loaded
.include ../../spice/fb_core.spice
.include ../../spice/framebias.spice
.include ../../benches/fixture.spice

.param high_range=1
vdd vdd 0 {vdd}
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
vout1 out1 0 0.45
vm2 out2 load2 0
vm3 out3 load3 0
vm4 out4 load4 0
xload2 load2 fb_load
xload3 load3 fb_load
xload4 load4 fb_load
vrep_high rep_high 0 0.6
vrep_low rep_low 0 0.6
xrep rep_high rep_low fb_replica

* hints as in the line bench: the loop holds these at VREF with the boost off, tap1 at VREF or VREF/10
.option klu
.nodeset v(xdut.vsense)=0.6 v(xdut.xtop.xcore.dref)=0.6 v(xdut.xtop.xcore.xota_vref_f)=0.6 v(xdut.xtop.y)={vdd} v(xdut.xtop.yb)=0
+ v(xdut.xtop.xcore.xrset_tap1)={0.06 + 0.54*high_range} v(xdut.xtop.gp)={vdd - 0.5} v(xdut.xtop.nd)={vdd - 0.5} v(xdut.xtop.xcore.xota_tail)=0.4

.control
set num_threads=1

* run 0 high range, run 1 low range
let error = vector(2)
let change = vector(2)
let run = 0
while run < 2
  if run = 1
    alterparam high_range=0
    reset
  end
  save i(vout1) i(vrep_high) i(vrep_low) v(xdut.vsense) v(vref) i(vmndcopy)
  dc vout1 0.2 0.7 0.01
  let current = i(vout1)
  if run = 0
    let expected = -i(vrep_high)
  else
    let expected = -i(vrep_low)
  end
  let bias = i(vmndcopy)
  let started = vecmin(bias/(0.2*current))
  let regulation = vecmax(abs(v(xdut.vsense)/v(vref) - 1))
  let error[run] = vecmax(abs(current/expected - 1))*100
  let change[run] = (vecmax(current) - vecmin(current))/expected[25]*100

  * a sweep out of regulation or in the zero-current state writes no data, so its plot fails
  if started < 0.5 or regulation > 0.01
    echo "run $&run: bias at $&started of design, vsense $&regulation from VREF"
    let error[run] = 100
    let change[run] = 100
  else
    if run = 0
      wrdata iv_high.txt current expected
    else
      wrdata iv_low.txt current expected
    end
  end
  let run = run + 1
end

let error_high = error[0]
let error_low = error[1]
let change_high = change[0]
let change_low = change[1]
echo "iv_error_high_pct = $&error_high"
echo "iv_error_low_pct = $&error_low"
echo "iv_change_high_pct = $&change_high"
echo "iv_change_low_pct = $&change_low"
.endc
.end
