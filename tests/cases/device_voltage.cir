* device voltages: known terminal voltages on two kit MOS devices under xdut and one outside it
* MODELS is replaced by the test with the kit's ngspice model folder
.lib MODELS/cornerMOSlv.lib mos_tt

.subckt pair d1 g1 d2 vp
xn d1 g1 0 0 sg13_lv_nmos w=1u l=0.13u
xp d2 vp vp vp sg13_lv_pmos w=1u l=0.13u
.ends pair

* NMOS: drain to source and bulk 1.0 V at 1 us, drain to gate 0.5 V there, gate 0.5 V to source
vd1 d1 0 pwl(0 0 1u 1.0 2u 0)
vg1 g1 0 0.5
* PMOS, gate, source and bulk at 1.2 V: drain at -0.3 V at 1.5 us puts 1.5 V on three pairs
vd2 d2 0 pwl(0 0.6 1u 0.6 1.5u -0.3 2u 0.6)
vp vp 0 1.2
xdut d1 g1 d2 vp pair

* outside xdut: 3 V, which the prefix leaves out
xo big 0 0 0 sg13_lv_nmos w=1u l=0.13u
vbig big 0 3

.control
set filetype=binary
listing e > devices.txt
save nointernals
tran 10n 2u
write run.raw
.endc
.end
