* framebias: two-range duty-cycled bias current generator, four equal outputs

* loop-break level, used as is by the loop bench
.subckt framebias_open VDD VSS VREF PD RANGE IOUT1 IOUT2 IOUT3 IOUT4 vsense vfb rret TRIMH0 TRIMH1 TRIMH2 TRIMH3 TRIMH4 TRIMH5 TRIML0 TRIML1 TRIML2 TRIML3 TRIML4 TRIML5
xcore VREF IOUT1 IOUT2 IOUT3 IOUT4 gp pc nd nb nsu y yb vsense vfb rng rng_b pd_b VDD VSS rret TRIMH0 TRIMH1 TRIMH2 TRIMH3 TRIMH4 TRIMH5 TRIML0 TRIML1 TRIML2 TRIML3 TRIML4 TRIML5 fb_core
xbias gp pc nb nsu y yb vsense VREF rng pdi pd_b VDD VSS TRIMH2 TRIMH3 TRIMH4 TRIMH5 TRIML2 TRIML3 TRIML4 TRIML5 fb_bias
xpd PD RANGE pdi pd_b rng rng_b gp pc nd y nb nsu VDD VSS fb_pd
.ends framebias_open

* product level: the loop is closed at vsense and the set resistor returns to VSS
.subckt framebias VDD VSS VREF PD RANGE IOUT1 IOUT2 IOUT3 IOUT4 TRIMH0 TRIMH1 TRIMH2 TRIMH3 TRIMH4 TRIMH5 TRIML0 TRIML1 TRIML2 TRIML3 TRIML4 TRIML5
xtop VDD VSS VREF PD RANGE IOUT1 IOUT2 IOUT3 IOUT4 vsense vsense VSS TRIMH0 TRIMH1 TRIMH2 TRIMH3 TRIMH4 TRIMH5 TRIML0 TRIML1 TRIML2 TRIML3 TRIML4 TRIML5 framebias_open
.ends framebias
