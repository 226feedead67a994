* framebias DC accuracy and range ratio, outputs held at 0.2, 0.45 and 0.7 V
* The operating points come from a settled transient after PD release: a plain operating point of this
* self-biased loop needs ngspice's transient fallback at ff_hot, which leaves it unsettled.
.include ../spice/fb_core.spice
.include ../spice/framebias.spice
.include fixture.spice

.param supply={vdd}
.param hold1=8u hold2=12u hold3=16u
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 2k
vpd pd_in 0 pwl(0 {supply} 0.5u {supply} 0.501u 0)
xpd pd_in pd vdrv fb_drive
vrange range_in 0 {vdd}
xrange range_in range vdrv fb_drive
xdut vdd 0 vref pd range out1 out2 out3 out4 0 0 0 0 0 0 0 0 0 0 0 0 framebias
* fb_bias devices read from their copies
xmndcopy xdut.xtop.nb xdut.xtop.nb 0 0 mnd_copy mnd_dev fb_copy_nmos w=2u l=2u
vmndcopy mnd_copy mnd_dev 0

* outputs held at 0.2 V, then 0.45 V from hold1, then 0.7 V from hold2
vhold hold 0 pwl(0 0.2 {hold1} 0.2 {hold1+10n} 0.45 {hold2} 0.45 {hold2+10n} 0.7)
vout1 out1 hold 0
vout2 out2 hold 0
vout3 out3 hold 0
vout4 out4 hold 0
vrep_high rep_high 0 0.6
vrep_low rep_low 0 0.6
xrep rep_high rep_low fb_replica


* Sparse: these held-output transients run about three times longer under KLU, which the
* project's options select
.option sparse
.control
set num_threads=1

* run 1 high range, run 2 low range
save i(vout1) i(vout2) i(vout3) i(vout4) i(vrep_high) i(vrep_low) i(vmndcopy)
tran 5n 16u
let high = vector(12)
let index = 0
foreach at 7.9u 11.9u 15.9u
  foreach name vout1 vout2 vout3 vout4
    meas tran sample find i($name) at=$at
    let high[index] = sample
    let index = index + 1
  end
end
meas tran expect_high find i(vrep_high) at=15.9u
meas tran bias_high find i(vmndcopy) at=15.9u
let error_high = vecmax(abs(high/(-expect_high) - 1))*100
let bias_high_of_design = bias_high/(-0.2*expect_high)
let range_high = high
echo "bias_high_of_design = $&bias_high_of_design"

alterparam hold1=25u
alterparam hold2=35u
alterparam hold3=45u
reset
alter vrange dc = 0
save i(vout1) i(vout2) i(vout3) i(vout4) i(vrep_high) i(vrep_low) i(vmndcopy)
tran 5n 45u
let low = vector(12)
let index = 0
foreach at 24.9u 34.9u 44.9u
  foreach name vout1 vout2 vout3 vout4
    meas tran sample find i($name) at=$at
    let low[index] = sample
    let index = index + 1
  end
end
meas tran expect_low find i(vrep_low) at=44.9u
meas tran bias_low find i(vmndcopy) at=44.9u
let error_low = vecmax(abs(low/(-expect_low) - 1))*100
let bias_low_of_design = bias_low/(-0.2*expect_low)
let ratio = tran1.range_high/low
let ratio_min = vecmin(ratio)
let ratio_max = vecmax(ratio)
let error_high = tran1.error_high
echo "bias_low_of_design = $&bias_low_of_design"

* a loop left in its zero-current state reads as a failed figure; the nb diode carries the
* tap current (0.2 of the reference unit), which the OTA tail copies
if tran1.bias_high_of_design < 0.5 or bias_low_of_design < 0.5
  echo "bias not started"
  let error_high = 100
  let error_low = 100
end
echo "error_high_pct = $&error_high"
echo "error_low_pct = $&error_low"
echo "range_ratio = $&ratio_min"
echo "range_ratio = $&ratio_max"
.endc
.end
