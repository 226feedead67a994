* model block bench: noise of one array unit, of the OTA into gp and of one set-resistor unit, 5 uA range

vdd vdd 0 {vdd}
vref vref_src 0 0.6 ac 1
rref vref_src vref 2k
vpd pd 0 0
vrange range 0 {vdd}
xblocks vdd vref pd range gp vfb vcmp tap ret out1 out2 out3 out4 nd model_blocks
vret ret 0 0

* gp at its settled value, the set-resistor tap and the OTA input at VREF, the boost off
vgp gp 0 {gp_bias}
vtap tap 0 0.6
vfbs vfb 0 0.6
vcmps vcmp 0 0.75

* outputs held at 0.45 V as in the noise bench
vhold hold 0 0.45
vm1 out1 hold 0
vm2 out2 hold 0
vm3 out3 hold 0
vm4 out4 hold 0

* one unit of the resistor replica with VREF across it, as the set resistor has in this range
vres res_top 0 0.6
xres res_top 0 fb_replica

* currents as voltages, 1 V per A
hunit unit 0 vm1 1
hgate gate 0 vgp 1
hres resistor 0 vres 1


* ngspice has no noise analysis under KLU, which the project's options select
.option sparse
.control
set num_threads=1
op
let i_unit = i(vm1)
let i_resistor = -i(vres)
print i_unit i_resistor > noise_op.txt

* the densities sit in noise1, noise3 and noise5, each run's integral after it
noise v(unit) vref dec 1 10 100k
setplot noise1
wrdata noise_unit.txt onoise_spectrum
noise v(gate) vref dec 1 10 100k
setplot noise3
wrdata noise_gate.txt onoise_spectrum
noise v(resistor) vref dec 1 10 100k
setplot noise5
wrdata noise_resistor.txt onoise_spectrum
.endc
.end
