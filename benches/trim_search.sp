* framebias trim search at 27 C: both codes, residuals, trimmed ratio and steps, outputs held at 0.45 V
.include ../spice/fb_core.spice
.include ../spice/framebias.spice
.include fixture.spice
.include trim.spice

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 2k
vpd pd_in 0 dc 0
xpd pd_in pd vdrv fb_drive
vrange range_in 0 {vdd}
xrange range_in range vdrv fb_drive
xdut vdd 0 vref pd range out1 out2 out3 out4 th0 th1 th2 th3 th4 th5 tl0 tl1 tl2 tl3 tl4 tl5 framebias
vm1 out1 hold 0
vm2 out2 hold 0
vm3 out3 hold 0
vm4 out4 hold 0
vhold hold 0 0.45

* the trimmed current at the temperature ends, for the datasheet
.control
foreach end_temp -20 85
  option temp=$end_temp
  if $end_temp < 0
    set name = cold
  else
    set name = hot
  end
  alter vrange dc = $&range_level
  dc vcode_high $&trim_code_high $&trim_code_high 1
  let high_ua = (i(vm1) + i(vm2) + i(vm3) + i(vm4))/4*1e6
  echo "trimmed_{$name}_high_ua = $&high_ua"
  alter vrange dc = 0
  dc vcode_low $&trim_code_low $&trim_code_low 1
  let low_ua = (i(vm1) + i(vm2) + i(vm3) + i(vm4))/4*1e6
  echo "trimmed_{$name}_low_ua = $&low_ua"
end
.endc
.end
