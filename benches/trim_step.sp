* framebias output current on a 6 mV VREF step at the trim code that its own search at 27 C picks
.include ../spice/fb_core.spice
.include ../spice/framebias.spice
.include fixture.spice
.include trim.spice

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 pwl(0 0.6 {tstep} 0.6 {tstep+10n} 0.606)
rref vref_src vref 2k
.param tstep=3u
vpd pd_in 0 dc 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0)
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
save i(vm1) i(vm2) i(vm3) i(vm4)
tran 2n 7u
wrdata step_high.txt i(vm1) i(vm2) i(vm3) i(vm4)
alterparam tstep=15u
reset
alter vcode_high dc = $&trim_code_high
alter vcode_low dc = $&trim_code_low
alter vrange dc = 0
tran 5n 35u
wrdata step_low.txt i(vm1) i(vm2) i(vm3) i(vm4)
.endc
.end
