* fb_core: the drawn core of framebias (OTA, mirror array, set resistor)
* vsense (set resistor tap) and vfb (OTA feedback input) are joined one level up; they are
* separate pins so that the loop bench can break the loop between them.
.subckt fb_core VREF iout1 iout2 iout3 iout4 gp pc nd nb nsu yb vsense vfb rng rng_b pd_b VDD VSS
xota VREF vfb gp dref nd nb nsu yb rng rng_b pd_b VDD VSS fb_ota
xarray gp pc dref iout1 iout2 iout3 iout4 VDD VSS fb_array
xrset dref vsense rng rng_b VDD VSS fb_rset
.ends fb_core
