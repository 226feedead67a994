* framebias trim code changed while awake, end code to end code in each direction, both ranges, outputs loaded
.include ../spice/fb_core.spice
.include ../spice/framebias.spice
.include fixture.spice

.param supply={vdd}
.param high_range=1
.param code_from=-32
.param code_to=31
.param tswitch=4.5u
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 2k
vpd pd_in 0 pwl(0 {supply} 0.5u {supply} 0.501u 0)
xpd pd_in pd vdrv fb_drive
vrange range_in 0 {high_range*vdd}
xrange range_in range vdrv fb_drive

* every bit moves at tswitch over 1 ns, as a register write does
.func trim_bit(code, weight) {floor((code + 64.5)/weight) - 2*floor((code + 64.5)/(2*weight))}
.func trim_pin(weight) {supply*(trim_bit(code_from, weight) + (trim_bit(code_to, weight) - trim_bit(code_from, weight))*min(max((time - tswitch)/1n, 0), 1))}
bth0 th0 0 v = {trim_pin(1)}
bth1 th1 0 v = {trim_pin(2)}
bth2 th2 0 v = {trim_pin(4)}
bth3 th3 0 v = {trim_pin(8)}
bth4 th4 0 v = {trim_pin(16)}
bth5 th5 0 v = {trim_pin(32)}
xdut vdd 0 vref pd range out1 out2 out3 out4 th0 th1 th2 th3 th4 th5 th0 th1 th2 th3 th4 th5 framebias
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

* 5 uA range: settled at the first code by 4.5 us
tran 2n 8.5u
wrdata change_up_high.txt i(vm1) i(vm2) i(vm3) i(vm4)
alterparam code_from=31
alterparam code_to=-32
reset
tran 2n 8.5u
wrdata change_down_high.txt i(vm1) i(vm2) i(vm3) i(vm4)

* 0.5 uA range: settled by 20 us
alterparam high_range=0
alterparam tswitch=20u
alterparam code_from=-32
alterparam code_to=31
reset
tran 5n 35u
wrdata change_up_low.txt i(vm1) i(vm2) i(vm3) i(vm4)
alterparam code_from=31
alterparam code_to=-32
reset
tran 5n 35u
wrdata change_down_low.txt i(vm1) i(vm2) i(vm3) i(vm4)
.endc
.end
