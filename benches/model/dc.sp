* model block bench: gp swept with the boost held off and on, and the nulling resistor

vdd vdd 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 2k
vpd pd 0 0
vrange range 0 {high_range*vdd}
xblocks vdd vref pd range gp vfb vcmp tap ret out1 out2 out3 out4 nd model_blocks
vret ret 0 0

* gp, the OTA input and the comparator input on sources; vfb at 0 V makes the OTA sink its whole tail
vgp gp 0 {vdd - 0.5}
vfbs vfb 0 0
vcmps vcmp 0 0.75

* outputs into the front end's bias loads
vm1 out1 load1 0
vm2 out2 load2 0
vm3 out3 load3 0
vm4 out4 load4 0
xload1 load1 fb_load
xload2 load2 fb_load
xload3 load3 fb_load
xload4 load4 fb_load

* the nulling resistor's own size, read from the core netlist
xrz rz_top 0 0 rhigh w={rz_w} l={rz_l} b=0
vrz rz_src 0 0.1
vrzm rz_src rz_top 0

.control
set num_threads=1

* boost off, then on
let top = @vdd[dc]
let bottom = top - 0.9
dc vgp $&top $&bottom -5m
wrdata sweep_off.txt i(vgp) i(vm1) i(vret) v(tap)
alter vcmps dc = 0
dc vgp $&top $&bottom -5m
wrdata sweep_on.txt i(vgp) i(vm1) i(vret) v(tap)

op
let rz_ohm = 0.1 / i(vrzm)
print rz_ohm > resistor.txt
.endc
.end
