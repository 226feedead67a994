* model block bench: small-signal admittances at the settled gp, the gate capacitance over gp, and the comparator trip

vdd vdd 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 2k
vpd pd 0 0
vrange range 0 {high_range*vdd}
xblocks vdd vref pd range gp vfb vcmp tap ret out1 out2 out3 out4 nd model_blocks
vret ret 0 0

* gp at its settled value, the set-resistor tap held at VREF, the OTA balanced and the boost off
vgp gp 0 dc {gp_bias} ac 0
vtap tap 0 dc 0.6 ac 0
vfbs vfb 0 dc 0.6 ac 0
vcmps vcmp 0 0.75

* ac current into the OTA's mirror diode
inda 0 nd dc 0 ac 0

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

* settled state
op
let v_dref = v(xblocks.xcore.dref)
let i_set = i(vret)
let v_mirror = v(nd)
print v_dref i_set v_mirror > settled.txt

* admittances at 1 kHz and 100 kHz, one source at a time, with the set resistor's current at ret
alter vgp acmag = 1
ac dec 1 1k 100k
wrdata ac_gp.txt i(vgp) i(vtap) i(vret)
alter vgp acmag = 0
alter vtap acmag = 1
ac dec 1 1k 100k
wrdata ac_tap.txt i(vgp) i(vtap) i(vret)
alter vtap acmag = 0
alter vfbs acmag = 1
ac dec 1 1k 100k
wrdata ac_fb.txt i(vgp) i(vtap)
alter vfbs acmag = 0
alter inda acmag = 1
ac dec 1 1k 100k
wrdata ac_mirror.txt v(nd)
alter inda acmag = 0

* gate capacitance from VDD down past the settled gp, with the OTA input low and the
* set-resistor tap at 0 V as while gp falls after release; an array held off with its
* reference drain at VREF reads a negative capacitance. With its source at 0 V the sense
* switch is below 2 kOhm, so it is left in. Control variables outlive the ac plots.
alter vfbs dc = 0
alter vtap dc = 0
let bias = @vgp[dc]
let top = @vdd[dc]
set bias = "$&bias"
set top = "$&top"
set appendwrite
foreach offset 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9
  let gate = $top - $offset
  alter vgp dc = $&gate
  alter vgp acmag = 1
  alter vtap acmag = 0
  ac lin 1 100k 100k
  let gate = 0 * i(vgp) + $top - $offset
  wrdata ac_gate_gp.txt i(vgp) i(vtap) gate
  alter vgp acmag = 0
  alter vtap acmag = 1
  ac lin 1 100k 100k
  wrdata ac_gate_tap.txt i(vgp) i(vtap)
end
unset appendwrite

* comparator trip with the OTA sinking its whole tail
alter vtap acmag = 0
alter vtap dc = 0.6
alter vgp dc = $bias
dc vcmps 0 0.7 2m
wrdata trip_up.txt i(vgp)
dc vcmps 0.7 0 -2m
wrdata trip_down.txt i(vgp)
.endc
.end
