* framebias output error against the circuit's own VREF/R, both ranges, outputs held at 0.45 V
* Run under fixed-seed mismatch. The set resistor draws its own mismatch, so the expected current is the one
* that its own units carry, read at its return rret, scaled by VREF over the Kelvin-sensed voltage, and not
* a replica's.
.include ../spice/fb_core.spice
.include ../spice/framebias.spice
.include fixture.spice

.param supply={vdd}
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 2k
vpd pd_in 0 pwl(0 {supply} 0.5u {supply} 0.501u 0)
xpd pd_in pd vdrv fb_drive
vrange range_in 0 {vdd}
xrange range_in range vdrv fb_drive
xdut vdd 0 vref pd range out1 out2 out3 out4 sense sense ret 0 0 0 0 0 0 0 0 0 0 0 0 framebias_open
* fb_bias devices read from their copies
xmndcopy xdut.nb xdut.nb 0 0 mnd_copy mnd_dev fb_copy_nmos w=2u l=2u
vmndcopy mnd_copy mnd_dev 0
vret ret 0 0
vhold hold 0 0.45
vout1 out1 hold 0
vout2 out2 hold 0
vout3 out3 hold 0
vout4 out4 hold 0


* Sparse: these held-output transients run about three times longer under KLU, which the
* project's options select
.option sparse
.control
set num_threads=1

* high range: R1 alone, sensed at tap1
save i(vout1) i(vret) v(vref) v(sense) i(vmndcopy)
tran 5n 7u 0 20n
meas tran out_high avg i(vout1) from=6.5u to=7u
meas tran unit_high avg i(vret) from=6.5u to=7u
meas tran sense_high avg v(sense) from=6.5u to=7u
meas tran vref_high avg v(vref) from=6.5u to=7u
meas tran bias_high avg i(vmndcopy) from=6.5u to=7u
let own_high = unit_high*vref_high/sense_high
let error_high = (out_high/own_high - 1)*100
let started_high = bias_high/(0.2*out_high)

* low range: the whole string, sensed at dref
reset
alter vrange dc = 0
save i(vout1) i(vret) v(vref) v(sense) i(vmndcopy)
tran 5n 15u 0 20n
meas tran out_low avg i(vout1) from=14u to=15u
meas tran unit_low avg i(vret) from=14u to=15u
meas tran sense_low avg v(sense) from=14u to=15u
meas tran vref_low avg v(vref) from=14u to=15u
meas tran bias_low avg i(vmndcopy) from=14u to=15u
let own_low = unit_low*vref_low/sense_low
let error_low = (out_low/own_low - 1)*100
let started_low = bias_low/(0.2*out_low)
let error_high = tran1.error_high
let started_high = tran1.started_high
let ratio = tran1.out_high/out_low
let offset_high_mv = (tran1.sense_high - tran1.vref_high)*1000
let offset_low_mv = (sense_low - vref_low)*1000

* a loop left in its zero-current state reads as a failed figure
if started_high < 0.5 or started_low < 0.5
  echo "bias not started"
  let error_high = 100
  let error_low = 100
  let ratio = 0
end
echo "self_error_high_pct = $&error_high"
echo "self_error_low_pct = $&error_low"
echo "range_ratio = $&ratio"
echo "offset_high_mv = $&offset_high_mv"
echo "offset_low_mv = $&offset_low_mv"
.endc
.end
