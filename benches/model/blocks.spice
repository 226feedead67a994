* model block circuit: fb_core, fb_bias and fb_pd with the loop opened at gp, at the OTA input and at the comparator input

* both ranges at one trim code, trim_code, two's complement; 0 puts every trim pin at 0 V
.func model_trim_bit(code, weight) {floor((code + 64.5)/weight) - 2*floor((code + 64.5)/(2*weight))}

.subckt model_blocks vdd vref pd range gp vfb vcmp tap ret out1 out2 out3 out4 nd
xcore vref out1 out2 out3 out4 gp pc nd nb nsu y yb tap vfb rng rng_b pd_b vdd 0 ret th0 th1 th2 th3 th4 th5 th0 th1 th2 th3 th4 th5 fb_core
xbias gp pc nb nsu y yb vcmp vref rng pdi pd_b vdd 0 th2 th3 th4 th5 th2 th3 th4 th5 fb_bias
xpd pd range pdi pd_b rng rng_b gp pc nd y nb nsu vdd 0 fb_pd
vth0 th0 0 {vdd*model_trim_bit(trim_code, 1)}
vth1 th1 0 {vdd*model_trim_bit(trim_code, 2)}
vth2 th2 0 {vdd*model_trim_bit(trim_code, 4)}
vth3 th3 0 {vdd*model_trim_bit(trim_code, 8)}
vth4 th4 0 {vdd*model_trim_bit(trim_code, 16)}
vth5 th5 0 {vdd*model_trim_bit(trim_code, 32)}
.ends model_blocks
