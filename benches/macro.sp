* framebias macro alone: wake-up from a settled power-down, 5 uA range, outputs loaded
.include fixture.spice

.param supply={vdd}
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 2k

* PD falls at 0.5 us with a 1 ns edge; the figures count from 0.5005 us
vpd pd_in 0 pwl(0 {supply} 0.5u {supply} 0.501u 0)
xpd pd_in pd vdrv fb_drive
vrange range_in 0 {vdd}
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
tran 2n 8.5u
wrdata wake_high.txt i(vm1) i(vm2) i(vm3) i(vm4)
.endc
.end
