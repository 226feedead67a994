* framebias output noise current of IOUT1 from 1 Hz to 1 MHz, 5 uA range, outputs held at 0.45 V
.include ../spice/fb_core.spice
.include ../spice/framebias.spice
.include fixture.spice

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 0.6 ac 1
rref vref_src vref 2k
vpd pd_in 0 0
xpd pd_in pd vdrv fb_drive
vrange range_in 0 {vdd}
xrange range_in range vdrv fb_drive
xdut vdd 0 vref pd range out1 out2 out3 out4 0 0 0 0 0 0 0 0 0 0 0 0 framebias
vhold hold 0 0.45
vout1 out1 hold 0
vout2 out2 hold 0
vout3 out3 hold 0
vout4 out4 hold 0

* the loop holds these at VREF with the boost off; the hint keeps the operating point out of ngspice's transient fallback
.nodeset v(xdut.vsense)=0.6 v(xdut.xtop.xcore.dref)=0.6 v(xdut.xtop.xcore.xota_vref_f)=0.6 v(xdut.xtop.y)={vdd} v(xdut.xtop.yb)=0

* IOUT1 current as a voltage, 1 V per A
hsense sense 0 vout1 1



* ngspice has no noise analysis under KLU, which the project's options select
.option sparse
.control
set num_threads=1

op
print i(vout1)
noise v(sense) vref dec 20 1 1meg
setplot noise2
let total = onoise_total*1e9
echo "noise_high_na = $&total"
.endc
.end
