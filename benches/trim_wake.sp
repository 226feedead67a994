* framebias wake-up at the trim code that its own search at 27 C picks, both ranges, outputs loaded
.include ../spice/fb_core.spice
.include ../spice/framebias.spice
.include fixture.spice
.include trim.spice

.param supply={vdd}
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 2k

* PD falls at 0.5 us with a 1 ns edge; the figures count from 0.5005 us
vpd pd_in 0 dc 0 pwl(0 {supply} 0.5u {supply} 0.501u 0)
xpd pd_in pd vdrv fb_drive
vrange range_in 0 {vdd}
xrange range_in range vdrv fb_drive
xdut vdd 0 vref pd range out1 out2 out3 out4 th0 th1 th2 th3 th4 th5 tl0 tl1 tl2 tl3 tl4 tl5 framebias
vm1 out1 load1 0
vm2 out2 load2 0
vm3 out3 load3 0
vm4 out4 load4 0
xload1 load1 fb_load
xload2 load2 fb_load
xload3 load3 fb_load
xload4 load4 fb_load

* The trim MIMs' off bottom plates float in DC, and without a path there KLU's gmin stepping fails
* and its transient fallback can fail or hang. 1 TOhm to ground at every node gives them one at
* 1 pA a volt, and the nodeset gives the loop its awake state for each sweep's first point.
.option rshunt=1e12
.nodeset v(xdut.xtop.gp)={vdd-0.58} v(xdut.xtop.nd)={vdd-0.58} v(xdut.xtop.nb)=0.345
.nodeset v(xdut.xtop.pc)=0.31 v(xdut.xtop.nsu)=0.33 v(xdut.xtop.y)={vdd}
.control
set num_threads=1

* Device voltages: dref, nd and gp are read at the core's own level, so the same names hold on the
* schematic and on the extraction. The pairs are the terminals of the MOS devices on those nets: the
* PMOS bulk and the gates at VDD against dref and vsense, the cascode gate pc against dref, and M1's
* drain nd against its gate vfb, which is vsense, and against its bulk, since nd kicks above VDD.
* Each range's figures are printed on their own: the search's plots come first, so vectors made
* here before the first transient would sit in a search plot.
foreach high 1 0
  save i(vm1) i(vm2) i(vm3) i(vm4) i(vdd) v(vdd) xdut.xtop.xcore.dref xdut.vsense xdut.xtop.nd xdut.xtop.gp xdut.xtop.pc
  if $high > 0
    set name = high
    tran 2n 8.5u
  else
    set name = low
    alter vrange dc = 0
    tran 5n 25.5u
  end
  wrdata wake_{$name}.txt i(vm1) i(vm2) i(vm3) i(vm4)
  let supply = -i(vdd)
  wrdata supply_{$name}.txt supply

  let dref = v(xdut.xtop.xcore.dref)
  let pairs = vector(9)
  let pairs[0] = vecmax(v(vdd) - dref)
  let pairs[1] = vecmax(dref)
  let pairs[2] = vecmax(v(xdut.xtop.pc) - dref)
  let pairs[3] = vecmax(v(vdd) - v(xdut.vsense))
  let pairs[4] = vecmax(v(xdut.xtop.nd) - v(xdut.vsense))
  let pairs[5] = vecmax(v(vdd) - v(xdut.xtop.nd))
  let pairs[6] = vecmax(v(xdut.xtop.gp))
  let pairs[7] = vecmax(v(vdd) - v(xdut.xtop.gp))
  let pairs[8] = vecmax(v(xdut.xtop.nd))
  let range_largest = vecmax(pairs)
  let range_least = vecmin(dref)
  echo "device_max_{$name}_v = $&range_largest"
  echo "dref_min_{$name}_v = $&range_least"
end
.endc
.end
