* framebias output current over the 1.08 to 1.32 V supply, outputs held at 0.2, 0.45 and 0.7 V, both ranges
.include ../spice/fb_core.spice
.include ../spice/framebias.spice
.include fixture.spice

.param high_range=1
vdd vdd 0 1.32
vref vref_src 0 0.6
rref vref_src vref 2k
vpd pd_in 0 0
xpd pd_in pd vdd fb_drive
* RANGE follows the swept supply
brange range_in 0 v = {high_range}*v(vdd)
xrange range_in range vdd fb_drive
xdut vdd 0 vref pd range out1 out2 out3 out4 0 0 0 0 0 0 0 0 0 0 0 0 framebias
* fb_bias devices read from their copies
xmndcopy xdut.xtop.nb xdut.xtop.nb 0 0 mnd_copy mnd_dev fb_copy_nmos w=2u l=2u
vmndcopy mnd_copy mnd_dev 0
vhold hold 0 0.45
vout1 out1 hold 0
vout2 out2 hold 0
vout3 out3 hold 0
vout4 out4 hold 0

* the loop holds these at VREF with the boost off; without the hint the low-range operating point fails at ff_hot
* KLU reaches these operating points where Sparse needs its transient fallback at ss_cold;
* it is kept out of the transient benches, where it is many times slower here
* tap1 sits at VREF in the 5 uA range and at VREF/10 in the 0.5 uA range, gp and nd about 0.5 V below the
* first supply point and the OTA tail about 0.2 V below VREF. Without these hints the low-range operating
* point at ss_cold_bcs failed with 'timestep too small'.
* rshunt ties every node to ground at 1 pA a volt, so that a node held only by leakage
* leaves the DC matrix solvable; without it the high-range operating point at ss_cold failed
* with 'timestep too small' after gmin and source stepping. 1 pA is 2e-6 of a 0.5 uA output.
.option klu rshunt=1e12
.nodeset v(xdut.vsense)=0.6 v(xdut.xtop.xcore.dref)=0.6 v(xdut.xtop.xcore.xota_vref_f)=0.6 v(xdut.xtop.y)={vdd} v(xdut.xtop.yb)=0
+ v(xdut.xtop.xcore.xrset_tap1)={0.06 + 0.54*high_range} v(xdut.xtop.gp)=0.82 v(xdut.xtop.nd)=0.82 v(xdut.xtop.xcore.xota_tail)=0.4

.control
set num_threads=1
save i(vout1) i(vout2) i(vout3) i(vout4) i(vmndcopy)
let worst = vector(2)
let started = vector(2)

* run 0 high range, run 1 low range; 13 supply points at each held voltage, 1.2 V is the seventh
let run = 0
while run < 2
  if run = 1
    alterparam high_range=0
    reset
  end
  dc vdd 1.32 1.08 -0.02 vhold 0.2 0.7 0.25
  let bias = i(vmndcopy)
  let started[run] = vecmin(bias)/vecmax(bias)
  let largest = 0
  foreach name vout1 vout2 vout3 vout4
    let current = i($name)
    let held = 0
    while held < 3
      let first = held*13
      let last = first + 12
      let part = current[first,last]
      let change = (vecmax(part) - vecmin(part))/part[6]*100
      if change > largest
        let largest = change
      end
      let held = held + 1
    end
  end
  let worst[run] = largest
  let run = run + 1
end

* a sweep that fell into the zero-current state reads as a failed figure
if started[0] < 0.3 or started[1] < 0.3
  echo "bias not started over the whole sweep"
  let worst[0] = 100
  let worst[1] = 100
end
let line_high = worst[0]
let line_low = worst[1]
echo "line_high_pct = $&line_high"
echo "line_low_pct = $&line_low"
.endc
.end
