* framebias duty cycle, both ranges, outputs loaded: the part wakes, settles, PD rises while it is
* awake, it sleeps, and it wakes again. Every node is written for the device voltages.
.include fixture.spice

.param supply={vdd}
.csparam supply={vdd}
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 2k

* 5 uA range: PD falls at 0.5 us, rises at 5 us with the outputs settled, and falls again at
* 15 us after 10 us of power-down. The 0.5 uA run stretches these times (see .control).
vpd pd_in 0 pwl(0 {supply} 0.5u {supply} 0.501u 0 5u 0 5.001u {supply} 15u {supply} 15.001u 0)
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
set filetype=binary

* The expanded netlist names every MOS device with its four nodes, on the schematic and on the
* extraction alike; the device voltages are read from it and from the node voltages of each run.
listing e > duty_devices.txt

* Every circuit node is saved, without the models' internal nodes. The 0.5 uA run: PD rises at
* 20 us, falls again at 30 us.
save nointernals
foreach high 1 0
  if $high > 0
    set name = high
    tran 2n 20u
  else
    set name = low
    alter vrange dc = 0
    alter @vpd[pwl] = [ 0 $&supply 0.5u $&supply 0.501u 0 20u 0 20.001u $&supply 30u $&supply 30.001u 0 ]
    tran 5n 45u
  end
  write duty_{$name}.raw
end
.endc
.end
