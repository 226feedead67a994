* model block circuit: fb_core, fb_bias and fb_pd with the loop opened at gp, at the OTA input and at the comparator input

.subckt model_blocks vdd vref pd range gp vfb vcmp tap ret out1 out2 out3 out4 nd
xcore vref out1 out2 out3 out4 gp pc nd nb nsu y yb tap vfb rng rng_b pd_b vdd 0 ret 0 0 0 0 0 0 0 0 0 0 0 0 fb_core
xbias gp pc nb nsu y yb vcmp vref rng pdi pd_b vdd 0 0 0 0 0 0 0 0 0 fb_bias
xpd pd range pdi pd_b rng rng_b gp pc nd y nb nsu vdd 0 fb_pd
.ends model_blocks
