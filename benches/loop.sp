* framebias loop gain at vsense by Tian's two injections, both ranges
.include ../spice/fb_core.spice
.include ../spice/framebias.spice
.include fixture.spice

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 2k
vpd pd_in 0 0
xpd pd_in pd vdrv fb_drive
.param high_range=1
vrange range_in 0 {high_range*vdd}
xrange range_in range vdrv fb_drive
xdut vdd 0 vref pd range out1 out2 out3 out4 vsense vfb 0 0 0 0 0 0 0 0 0 0 0 0 0 framebias_open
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
.option klu
.nodeset v(vsense)=0.6 v(vfb)=0.6 v(xdut.xcore.dref)=0.6 v(xdut.xcore.xota_vref_f)=0.6 v(xdut.y)={vdd} v(xdut.yb)=0
+ v(xdut.xcore.xrset_tap1)={0.06 + 0.54*high_range} v(xdut.gp)={vdd - 0.5} v(xdut.nd)={vdd - 0.5} v(xdut.xcore.xota_tail)=0.4

.control
set num_threads=1
let supply = @vdd[dc]

* high range
op
print v(vsense) i(vm1)
let regulation_high = abs(v(vsense)/v(vref) - 1)
ac dec 20 10 1g
alter vi acmag = 0
alter ii acmag = 1
ac dec 20 10 1g
* an operating point out of regulation writes no data, so its figures fail
if op1.regulation_high < 0.01
  wrdata loop_high_v.txt ac1.v(vfb) ac1.i(vi)
  wrdata loop_high_i.txt ac2.v(vfb) ac2.i(vi)
else
  echo "high range not regulated at its operating point"
end

* low range
alterparam high_range=0
reset
op
print v(vsense) i(vm1)
let regulation_low = abs(v(vsense)/v(vref) - 1)
ac dec 20 10 1g
alter vi acmag = 0
alter ii acmag = 1
ac dec 20 10 1g
if op2.regulation_low < 0.01
  wrdata loop_low_v.txt ac3.v(vfb) ac3.i(vi)
  wrdata loop_low_i.txt ac4.v(vfb) ac4.i(vi)
else
  echo "low range not regulated at its operating point"
end
.endc
.end
