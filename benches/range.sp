* framebias RANGE edges while awake: 5 uA to 0.5 uA and back, outputs loaded
.include ../spice/fb_core.spice
.include ../spice/framebias.spice
.include fixture.spice

* PD falls at 0.5 us. RANGE starts at first_range and changes at edge with a 1 ns edge; the
* figures count from edge + 0.5 ns.
.param supply={vdd}
.param first_range=1
.param edge=10u
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 2k
vpd pd_in 0 pwl(0 {supply} 0.5u {supply} 0.501u 0)
xpd pd_in pd vdrv fb_drive
vrange range_in 0 pwl(0 {first_range*supply} {edge} {first_range*supply} {edge+1n} {(1-first_range)*supply})
xrange range_in range vdrv fb_drive
xdut vdd 0 vref pd range out1 out2 out3 out4 0 0 0 0 0 0 0 0 0 0 0 0 framebias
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
save i(vm1) i(vm2) i(vm3) i(vm4)

* 5 uA to 0.5 uA at 10 us
tran 5n 30u
wrdata range_fall.txt i(vm1) i(vm2) i(vm3) i(vm4)

* 0.5 uA to 5 uA at 25 us, after the low range's wake
alterparam first_range=0
alterparam edge=25u
reset
save i(vm1) i(vm2) i(vm3) i(vm4)
tran 5n 33u
wrdata range_rise.txt i(vm1) i(vm2) i(vm3) i(vm4)
.endc
.end
