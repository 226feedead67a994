* framebias output noise current density of IOUT1 from 1 Hz to 1 MHz, 5 uA range, outputs held at 0.45 V
.include ../../spice/fb_core.spice
.include ../../spice/framebias.spice
.include ../../benches/fixture.spice

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 0.6 ac 1
rref vref_src vref 2k
vpd pd_in 0 0
xpd pd_in pd vdrv fb_drive
vrange range_in 0 {vdd}
xrange range_in range vdrv fb_drive
xdut vdd 0 vref pd range out1 out2 out3 out4 0 0 0 0 0 0 0 0 0 0 0 0 framebias
* fb_bias devices read from their copies
xmndcopy xdut.xtop.nb xdut.xtop.nb 0 0 mnd_copy mnd_dev fb_copy_nmos w=2u l=2u
vmndcopy mnd_copy mnd_dev 0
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
let healthy = 0

* the device reads come from the operating point itself, because a save list would also drop the noise vectors
op
let started = i(vmndcopy)/(0.2*i(vout1))
let regulation = abs(v(xdut.vsense)/v(vref) - 1)
let iout1_ua = i(vout1)*1e6
echo "iout1_ua = $&iout1_ua"
if started > 0.5 and regulation < 0.01
  let const.healthy = 1
else
  echo "bias at $&started of design, vsense $&regulation from VREF"
end

noise v(sense) vref dec 20 1 1meg

* an operating point out of regulation or in the zero-current state writes no data, so its plot fails
setplot noise1
if const.healthy > 0.5
  wrdata noise_high.txt onoise_spectrum
end
setplot noise2
let total = onoise_total*1e9
echo "noise_high_na = $&total"
.endc
.end
