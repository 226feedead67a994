* fb_core: the drawn core of framebias (OTA, mirror array, set resistor)
* vsense (set resistor tap) and vfb (OTA feedback input) are joined one level up; they are
* separate pins so that the loop bench can break the loop between them. rret, the set resistor's
* return, is joined to VSS one level up so that a bench can read the resistor's own current.
* th0-th5 and tl0-tl5 are the two ranges' trim codes, two's complement; all low is the design value.
* uh5 and ul5, the sign bits inverted in fb_ota, also feed the bit-5 switch drivers in fb_rset.
.subckt fb_core VREF iout1 iout2 iout3 iout4 gp pc nd nb nsu y yb vsense vfb rng rng_b pd_b VDD VSS rret th0 th1 th2 th3 th4 th5 tl0 tl1 tl2 tl3 tl4 tl5
xota VREF vfb gp dref nd nb nsu y yb rng rng_b pd_b VDD VSS th0 th1 th2 th3 th4 th5 tl0 tl1 tl2 tl3 tl4 tl5 uh5 ul5 fb_ota
xarray gp pc dref iout1 iout2 iout3 iout4 VDD VSS fb_array
xrset dref vsense rng rng_b VDD VSS rret th0 th1 th2 th3 th4 th5 tl0 tl1 tl2 tl3 tl4 tl5 pd_b uh5 ul5 fb_rset
.ends fb_core
