* bench fixture: logic drivers, output loads and the VREF/R replica

* PD or RANGE from a kit inverter pair with ns edges, on its own supply
.subckt fb_drive in out vdrv
xinv1 mid in vdrv 0 sg13g2_inv_1
xinv2 out mid vdrv 0 sg13g2_inv_1
.ends fb_drive

* the front end's bias input: diode-connected NMOS W 2u L 2u with 0.5 pF
.subckt fb_load out
xdiode out out 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xcap out 0 cap_cmim w=18.2u l=18.2u
.ends fb_load

* VREF/R at the corner: one set-resistor unit and a string of ten, each fed 0.6 V
.subckt fb_replica high low
xunit high 0 0 rhigh w=1u l=81.07u b=0
xs1 low s1 0 rhigh w=1u l=81.07u b=0
xs2 s1 s2 0 rhigh w=1u l=81.07u b=0
xs3 s2 s3 0 rhigh w=1u l=81.07u b=0
xs4 s3 s4 0 rhigh w=1u l=81.07u b=0
xs5 s4 s5 0 rhigh w=1u l=81.07u b=0
xs6 s5 s6 0 rhigh w=1u l=81.07u b=0
xs7 s6 s7 0 rhigh w=1u l=81.07u b=0
xs8 s7 s8 0 rhigh w=1u l=81.07u b=0
xs9 s8 s9 0 rhigh w=1u l=81.07u b=0
xs10 s9 0 0 rhigh w=1u l=81.07u b=0
.ends fb_replica

* copy of one NMOS or PMOS of fb_bias, its terminals driven to that device's voltages and its drain
* current read by the bench through a 0 V source from dcopy to dev. The extraction renumbers the
* drawn block's devices, so a bench reads a device's current from its copy and not by its name.
.subckt fb_copy_nmos d g s b dcopy dev w=1u l=1u
ed dcopy 0 d 0 1
eg gcopy 0 g 0 1
es scopy 0 s 0 1
eb bcopy 0 b 0 1
xm dev gcopy scopy bcopy sg13_lv_nmos w={w} l={l} ng=1 m=1 as={0.34u*w} ad={0.34u*w} ps={2*w+0.68u} pd={2*w+0.68u}
.ends fb_copy_nmos

.subckt fb_copy_pmos d g s b dcopy dev w=1u l=1u
ed dcopy 0 d 0 1
eg gcopy 0 g 0 1
es scopy 0 s 0 1
eb bcopy 0 b 0 1
xm dev gcopy scopy bcopy sg13_lv_pmos w={w} l={l} ng=1 m=1 as={0.34u*w} ad={0.34u*w} ps={2*w+0.68u} pd={2*w+0.68u}
.ends fb_copy_pmos
