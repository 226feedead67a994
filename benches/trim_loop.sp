* framebias loop gain at vsense at the trim code that its own search at 27 C picks
.include ../spice/fb_core.spice
.include ../spice/framebias.spice
.include fixture.spice
.include trim.spice

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 2k
vpd pd_in 0 0
xpd pd_in pd vdrv fb_drive
.param high_range=1
vrange range_in 0 {high_range*vdd}
xrange range_in range vdrv fb_drive
xdut vdd 0 vref pd range out1 out2 out3 out4 vsense vfb 0 th0 th1 th2 th3 th4 th5 tl0 tl1 tl2 tl3 tl4 tl5 framebias_open
vm1 out1 load1 0
vm2 out2 load2 0
vm3 out3 load3 0
vm4 out4 load4 0
xload1 load1 fb_load
xload2 load2 fb_load
xload3 load3 fb_load
xload4 load4 fb_load

* loop break between the set-resistor tap and the OTA feedback input
vi vfb vsense dc 0 ac 1
ii 0 vfb dc 0 ac 0

* the loop holds these at VREF with the boost off; the hint keeps the operating point out of ngspice's transient fallback
* KLU reaches these operating points where Sparse needs its transient fallback at ss_cold
* tap1 sits at VREF in the 5 uA range and at VREF/10 in the 0.5 uA range, gp and nd about 0.5 V below VDD
* and the OTA tail about 0.2 V below VREF.
* Without these hints the operating points at ss_cold_bcs and ff_hot_lowvdd fell back to transient ones,
* which can leave the VREF filter unsettled.
* The trim MIMs' off bottom plates float in DC, so 1 TOhm to ground at every node gives them a path
* at 1 pA a volt; without it the operating point at the searched code fell back at ff_hot and
* came out of regulation.
.option klu rshunt=1e12
.nodeset v(vsense)=0.6 v(vfb)=0.6 v(xdut.xcore.dref)=0.6 v(xdut.xcore.xota_vref_f)=0.6 v(xdut.y)={vdd} v(xdut.yb)=0
+ v(xdut.xcore.xrset_tap1)={0.06 + 0.54*high_range} v(xdut.gp)={vdd - 0.5} v(xdut.nd)={vdd - 0.5} v(xdut.xcore.xota_tail)=0.4

.control
set num_threads=1
let supply = @vdd[dc]

* high range
op
print v(vsense) i(vm1)
let regulation_high = abs(v(vsense)/v(vref) - 1)
set regulated_high = 0
if regulation_high < 0.01
  set regulated_high = 1
end
ac dec 20 10 1g
if $regulated_high > 0
  wrdata loop_high_v.txt v(vfb) i(vi)
end
alter vi acmag = 0
alter ii acmag = 1
ac dec 20 10 1g
* an operating point out of regulation writes no data, so its figures fail; each run is written
* while its plot is current, because the search's plots come first and shift the plot names
if $regulated_high > 0
  wrdata loop_high_i.txt v(vfb) i(vi)
else
  echo "high range not regulated at its operating point"
end

* low range
alterparam high_range=0
reset
alter vcode_high dc = $&trim_code_high
alter vcode_low dc = $&trim_code_low
op
print v(vsense) i(vm1)
let regulation_low = abs(v(vsense)/v(vref) - 1)
set regulated_low = 0
if regulation_low < 0.01
  set regulated_low = 1
end
ac dec 20 10 1g
if $regulated_low > 0
  wrdata loop_low_v.txt v(vfb) i(vi)
end
alter vi acmag = 0
alter ii acmag = 1
ac dec 20 10 1g
if $regulated_low > 0
  wrdata loop_low_i.txt v(vfb) i(vi)
else
  echo "low range not regulated at its operating point"
end
.endc
.end
