* framebias output-to-output mismatch, 5 uA range, outputs held at 0.45 V
* The currents are read from a settled transient after PD release: some mismatch samples give an
* operating point that ngspice can only reach by its transient fallback, which leaves it unsettled.
.include ../spice/fb_core.spice
.include ../spice/framebias.spice
.include fixture.spice

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 2k
.param supply={vdd}
vpd pd_in 0 pwl(0 {supply} 0.5u {supply} 0.501u 0)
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

.control
set num_threads=1
save i(vout1) i(vout2) i(vout3) i(vout4) i(vmndcopy)
* a 20 ns step limit: one ff_hot sample stopped with 'timestep too small' without it
tran 5n 8u 0 20n
meas tran current1 avg i(vout1) from=7.5u to=8u
meas tran current2 avg i(vout2) from=7.5u to=8u
meas tran current3 avg i(vout3) from=7.5u to=8u
meas tran current4 avg i(vout4) from=7.5u to=8u
meas tran bias avg i(vmndcopy) from=7.5u to=8u

* signed difference of the fixed pair IOUT1 and IOUT2 over their mean
let mismatch = (current1 - current2)/((current1 + current2)/2)*100
if bias < 0.5*0.2*current1
  echo "bias not started: nb diode $&bias A"
  let mismatch = 100
end
echo "pair_mismatch_pct = $&mismatch"
let iout1_ua = current1*1e6
let iout2_ua = current2*1e6
let iout3_ua = current3*1e6
let iout4_ua = current4*1e6
let bias_ua = bias*1e6
echo "iout1_ua = $&iout1_ua"
echo "iout2_ua = $&iout2_ua"
echo "iout3_ua = $&iout3_ua"
echo "iout4_ua = $&iout4_ua"
echo "bias_ua = $&bias_ua"
.endc
.end
