* fb_core: the drawn core of framebias (OTA, mirror array, set resistor)
* vsense (set resistor tap) and vfb (OTA feedback input) are joined one level up; they are
* separate pins so that the loop bench can break the loop between them. rret, the set resistor's
* return, is joined to VSS one level up so that a bench can read the resistor's own current.
.subckt fb_core VREF iout1 iout2 iout3 iout4 gp pc nd nb nsu y yb vsense vfb rng rng_b pd_b VDD VSS rret
xota VREF vfb gp dref nd nb nsu y yb rng rng_b pd_b VDD VSS fb_ota
xarray gp pc dref iout1 iout2 iout3 iout4 VDD VSS fb_array
xrset dref vsense rng rng_b VDD VSS rret fb_rset
.ends fb_core
