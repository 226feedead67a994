* model block bench: the boosted tail after PD release, gp held at VDD, both ranges

.param supply={vdd}
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 2k

* PD falls at 0.5 us with a 1 ns edge, as in the wake bench
vpd pd_in 0 pwl(0 {supply} 0.5u {supply} 0.501u 0)
xpd pd_in pd vdrv fb_drive
vrange range_in 0 {vdd}
xrange range_in range vdrv fb_drive
xblocks vdd vref pd range gp vfb vcmp tap ret out1 out2 out3 out4 nd model_blocks
vret ret 0 0

* gp parked at VDD, the OTA input and the comparator input at the released state
vgp gp 0 {vdd}
vfbs vfb 0 0
vcmps vcmp 0 0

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
save i(vgp)
tran 1n 2u
wrdata start_high.txt i(vgp)
alter vrange dc = 0
tran 1n 2u
wrdata start_low.txt i(vgp)
.endc
.end
