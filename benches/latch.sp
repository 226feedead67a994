* framebias low range released from its latch candidate: gp low, vsense at VDD, OTA pair and load in triode
* The initial state is the second DC solution that the first cut had at ff, 85 C, 1.08 V (tail limit of 10x
* the comparator leg). The operating point is held there, and the transient from it must reach regulation
* at both ends of the supply range.
.include ../spice/fb_core.spice
.include ../spice/framebias.spice
.include fixture.spice

.param supply={vdd}
vdd vdd 0 {supply}
vref vref_src 0 0.6
rref vref_src vref 2k
vpd pd_in 0 0
xpd pd_in pd vdd fb_drive
vrange range_in 0 0
xrange range_in range vdd fb_drive
xdut vdd 0 vref pd range out1 out2 out3 out4 0 0 0 0 0 0 0 0 0 0 0 0 framebias
vhold hold 0 0.45
vout1 out1 hold 0
vout2 out2 hold 0
vout3 out3 hold 0
vout4 out4 hold 0
vrep_high rep_high 0 0.6
vrep_low rep_low 0 0.6
xrep rep_high rep_low fb_replica

.ic v(xdut.xtop.gp)=0.215 v(xdut.xtop.nd)=0.210 v(xdut.xtop.pc)=0.068 v(xdut.xtop.nb)=0.444
+ v(xdut.xtop.nsu)=0.234 v(xdut.xtop.y)={supply} v(xdut.vsense)=1.072 v(xdut.xtop.xcore.dref)=1.072
+ v(xdut.xtop.xbias.ct)=0.614 v(xdut.xtop.xbias.ca)=0.617 v(xdut.xtop.xbias.rx)=0.585

.control
set num_threads=1
save i(vout1) i(vout2) i(vout3) i(vout4) i(vrep_low)
let worst = 0
foreach level 1.08 1.32
  alterparam supply=$level
  reset
  save i(vout1) i(vout2) i(vout3) i(vout4) i(vrep_low)
  tran 10n 20u
  meas tran current1 avg i(vout1) from=19u to=20u
  meas tran current2 avg i(vout2) from=19u to=20u
  meas tran current3 avg i(vout3) from=19u to=20u
  meas tran current4 avg i(vout4) from=19u to=20u
  meas tran expected avg i(vrep_low) from=19u to=20u
  let currents = vector(4)
  let currents[0] = current1
  let currents[1] = current2
  let currents[2] = current3
  let currents[3] = current4
  let error = vecmax(abs(currents/(-expected) - 1))*100
  echo "from the latch state at $level V: error $&error %"
  if error > worst
    let worst = error
  end
end
echo "error_low_pct = $&worst"
.endc
.end
