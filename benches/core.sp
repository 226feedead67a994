* fb_core alone, bias from bench sources, 5 uA range, outputs held at 0.45 V
.include ../spice/fb_core.spice
.include fixture.spice

.param supply={vdd}
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 2k

* pd_b rises at 0.5 us, rng high and rng_b low from kit inverters
vpd pd_in 0 pwl(0 0 0.5u 0 0.501u {supply})
xpd pd_in pd_b vdrv fb_drive
vrng rng_in 0 {vdd}
xrng rng_in rng vdrv fb_drive
vrngb rngb_in 0 0
xrngb rngb_in rng_b vdrv fb_drive

* nb: 1 uA, the tap's 0.2 of the 5 uA reference, into a diode NMOS of fb_bias's size
inb vdd nb_in dc 1u
vmnb nb_in nb 0
xmnd nb nb 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6

* pc: the PMOS diode replica of fb_bias sunk by 1 uA
xmprc pc pc rx vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xmprm rx pc vdd vdd sg13_lv_pmos w=0.7u l=3.2u ng=1 m=1 as=0.238e-12 ad=0.238e-12 ps=2.08e-6 pd=2.08e-6
ipc pc 0 dc 1u

* nsu: the comparator leg, rhigh into a diode NMOS
xrl vdd nsu 0 rhigh w=0.5e-6 l=270e-6 m=1 b=0
xmns nsu nsu 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6

* the boost is off: yb held low and y high through 100 kOhm
ryb yb 0 100k
ry y vdd 100k

xdut vref out1 out2 out3 out4 gp pc nd nb nsu y yb vsense vsense rng rng_b pd_b vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fb_core
vout1 out1 hold 0
vout2 out2 hold 0
vout3 out3 hold 0
vout4 out4 hold 0
vhold hold 0 0.45
vrep_high rep_high 0 0.6
vrep_low rep_low 0 0.6
xrep rep_high rep_low fb_replica

.control
set num_threads=1
save i(vout1) i(vout2) i(vout3) i(vout4) i(vrep_high) i(vmnb) v(vsense)
tran 5n 10u
let high = vector(4)
let index = 0
foreach name vout1 vout2 vout3 vout4
  meas tran sample find i($name) at=9.9u
  let high[index] = sample
  let index = index + 1
end
meas tran expect_high find i(vrep_high) at=9.9u
meas tran sense find v(vsense) at=9.9u
let error_high = vecmax(abs(high/(-expect_high) - 1))*100
echo "vsense_v = $&sense"

* a loop that has not started leaves vsense far from VREF and the outputs near zero
if abs(sense - 0.6) > 0.03 or vecmin(high/(-expect_high)) < 0.5
  echo "loop not started"
  let error_high = 100
end
echo "error_high_pct = $&error_high"
.endc
.end
