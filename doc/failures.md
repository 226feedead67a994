# Design failures

Each entry is a failure met while building the first cut, with its cause and its fix. Figures come from schematic simulations in ngspice with the kit's models.

## The power-down pin and the internal pd net were one node

The first wake transient showed no wake-up at all. SPICE node names are not case sensitive, so the buffered internal power-down net `pd` was the `PD` pin itself, and inside fb_pd the second inverter drove its own input. The internal net is now `pdi` in fb_pd and in framebias.spice. Leaf cells that only receive it keep the port name `pd`.

## The rhigh unit read 131.4 kOhm instead of 120 kOhm

The resistor symbol's value expression gives l = 40.48 um for 120 kOhm at w = 0.5 um, but the kit's model reads 131.4 kOhm at that length at tt, 27 C, because its effective width is narrower than the expression assumes. The unit length is 36.96 um, which simulates to 120.00 kOhm. The schematic text of each resistor therefore shows about 110 kOhm.

## A second DC solution with the OTA in triode

An operating point of the whole circuit in the low range at ss_cold and ff_hot converged to a state with gp at 0.10 to 0.16 V, vsense at VDD, both input devices and the PMOS load in triode and 57 to 96 uA at each output. The tail is a copy of the tap on gp, and with gp low the tap feeds over 20 uA into nb, so a tail large enough to pull nd and gp down through the input pair holds itself. A transient wake never went there, but nothing stopped a disturbance from doing so. The fix is an NMOS limiter (W 20u L 2u) in series with the tail, biased from the comparator's rhigh leg (nsu), which caps the tail near 10 times that leg's 1 uA. The PMOS load then cannot be driven into triode, and the operating point lands in regulation at every corner (dc bench, schematic).

## Operating points that ngspice could only reach by its transient fallback

With Sparse and default iteration limits, gmin and source stepping failed for the low range at ss_cold and ff_hot. The fallback left slow nodes unsettled, for example vref_f at 0.545 V behind the 1.2 MOhm filter, and the dc bench read a 5.6% error at ss_cold. The project options are now `method=gear reltol=1e-4 itl1=2000`. The dc, match and latch benches read their currents from a settled transient. The loop, line and noise benches give a `.nodeset` of 0.6 V on vsense, dref and vref_f, with y at VDD and yb at 0 V (the boost ended), and the loop and line benches solve with KLU, which reaches their operating points at every corner. The noise bench stays on Sparse, because ngspice has no noise analysis under KLU, and at ss_cold its operating point still takes the transient fallback. Its output current there agrees with the dc bench.

## KLU made the transient benches about 20 times slower

KLU was first set for every bench in the project options. The wake, sequence and match transients then ran about 20 times slower than under Sparse. KLU is now set only in the two benches that need it for their operating point (loop and line), and a full `signoff run` takes under two minutes on 8 cores.

## First-cut loop misses in the low range at ff_hot

The first cut has C_CH = 1.8 pF and C_CL = 0.3 pF from the plan's first estimate. At ff_hot the low range had a phase margin of 54.6 degrees and a step overshoot of 6.07% (loop and step benches, schematic), against limits of 60 degrees and 5%. Both rows were met at tt and ss_cold. The low range loses margin at ff_hot as g_md/g_mo rises there. The low-range tail is 1.49 times its design value at ff_hot against 1.31 at tt (dc bench). With the tail limiter of the next entries the low range reads 55.8 degrees and 4.79% at ff_hot (62.1 and 66.4 degrees at tt and ss_cold), so the overshoot row is met and pm_low stays in signoff/pending. The Miller bank is sized at every corner with the corners.

## Loop gain under the plan's budget of 1000

The DC loop gain in the high range is 54.1 dB at tt, 56.3 dB at ss_cold and 51.2 dB at ff_hot (loop bench, schematic, with the tail limiter), against the 60 dB that the plan's accuracy budget assumes. The low range has 67 to 75 dB. The input pair at L = 0.35 um has a low output resistance. The accuracy rows are still met, with the worst error 0.50% at ff_hot in the low range (dc bench). A longer load or a cascoded first stage is left for the corner work.

## The 10x tail limiter left the latch at 85 C and 1.08 V, and capped the boost

The first limiter (W 20u L 2u on nsu, about 10 times the comparator leg) removed the latch at the three corners' own supplies, but a latch bench started from the latch state (gp low, vsense at VDD) in the low range at ff, 85 C and 1.08 V still settled there, with a 6343% output error. The limiter also sat in series with the tail while the boost ran, and held the boosted tail below its unlimited value, which slowed the wake. The fix has two parts in fb_ota. MLIM (W 10u L 2u) caps the tail near 5 times the leg at all times, which removes the latch state at every corner and at 1.08 V (latch bench, 0.20 to 0.68% error). A parallel finger MLIM2 (W 30u L 2u) in series with the switch MLSW (gate yb) adds 15 times the leg only while the boost runs, 20 times in all. In fb_bias, an inverter makes yb from the boost switch gate y, and fb_pd now parks y low in power-down, so the boost and the wide limiter are both on at PD release. The wake figures at ss_cold are 1.64 us and 5.20 us (wake bench, schematic). The latch bench, run from the latch state at 1.08 V and 1.32 V, and the project row no_latch_low keep the case.

## Power-down current of 313 nA after y was parked low

With y parked at VSS in power-down, the comparator's PMOS load still had its source on VDD and its drain on y, and the power-down current at ff_hot was 313 nA, most of it from VDD through that load into the park switch on y (power bench, schematic). A PMOS header MPCH (W 2u L 0.13u, gate pd) now cuts the comparator load from VDD in power-down, and a header MPBH does the same for the boost switch. The power-down current is 31.9 nA at ff_hot (power bench, schematic).

## Layout of fb_core

The failures below were met while drawing the core with layout/fb_core.tcl, and each was found by `signoff extract` (LVS) or by the sign-off DRC on build/layout/fb_core.gds.

### Two device sizes in one generated cell

Magic's toolkit names a generated cell after a 30-bit hash of its parameters. The set resistor's MP1 (two fingers of 5 um at L 0.2 um) and MP2 (1 um at L 0.2 um) got the same name, so MP2 and MP3 were drawn as copies of MP1, and LVS found four extra PMOS fingers with floating gates. The script now names each device cell after its kind, w, l and nf.

### rhigh with no EXTBlock

Magic writes rhigh without EXTBlock (111/0) and nSD (7/0). The first fix grew the resistor's GatPoly in the top cell, but the body of an rhigh is on PolyRes (128/0) and only its contact heads are GatPoly, so the added layers covered the heads alone and LVS still found no resistor. layout/gds_fix.py now adds both layers inside each resistor cell, 0.18 um around GatPoly and PolyRes together.

### Via stacks of the kit generator on small devices

With its default vias, the generator's NMOS of W 0.5 um at L 0.13 um puts Metal2 on the gate contact 0.12 um from the source and drain Metal2 (M2.b) and leaves Metal2 islands under 0.144 um^2 (M2.d). Every MOS is now generated with Metal1 only. The script adds its own Via1 and Via2 on each source and drain column, and moves each gate's vias 0.75 um out from the gate contact on a Metal1 strip.

### Minimum areas

The first DRC run found 24 M1.d errors on the unused far gate contacts (0.26 x 0.16 um), 48 M2.d errors on the rhigh contact pads (0.36 x 0.37 um) and 10 M3.d errors on risers that reach a single track. Each far gate contact gets a Metal1 pad grown away from the device, each rhigh pad grows 0.13 um away from the body, and a riser is at least 1 um long.

### Branch ends closer than the Metal3 spacing

When a branch from the row above and one from the row below sit on neighbouring tracks in nearly the same column, their ends were 0.16 um apart (three cases). The track assignment now leaves half a track between the nets of the row above, the nets of both rows and the nets of the row below, and the script lists any two Metal2 to Metal4 shapes of different nets that come closer than 0.21 um before it writes the GDS.
