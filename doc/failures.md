# Design failures

Each entry is a failure met while building the first cut, with its cause and its fix. Figures come from schematic simulations in ngspice with the kit's models.

## The power-down pin and the internal pd net were one node

The first wake transient showed no wake-up at all. SPICE node names are not case sensitive, so the buffered internal power-down net `pd` was the `PD` pin itself, and inside fb_pd the second inverter drove its own input. The internal net is now `pdi` in fb_pd and in framebias.spice. Leaf cells that only receive it keep the port name `pd`.

## The rhigh unit read 131.4 kOhm instead of 120 kOhm

The resistor symbol's value expression gives l = 40.48 um for 120 kOhm at w = 0.5 um, but the kit's model reads 131.4 kOhm at that length at tt, 27 C, because its effective width is narrower than the expression assumes. The unit length is 36.96 um, which simulates to 120.00 kOhm. The schematic text of each resistor therefore shows about 110 kOhm.

## A second DC solution with the OTA in triode

An operating point of the whole circuit in the low range at ss_cold and ff_hot converged to a state with gp at 0.10 to 0.16 V, vsense at VDD, both input devices and the PMOS load in triode and 57 to 96 uA at each output. The tail is a copy of the tap on gp, and with gp low the tap feeds over 20 uA into nb, so a tail large enough to pull nd and gp down through the input pair holds itself. A transient wake never went there, but nothing stopped a disturbance from doing so. The fix is an NMOS limiter (W 20u L 2u) in series with the tail, biased from the comparator's rhigh leg (nsu), which caps the tail near 10 times that leg's 1 uA. The PMOS load then cannot be driven into triode, and the operating point lands in regulation at every corner (dc bench, schematic).

## Operating points that ngspice could only reach by its transient fallback

With Sparse and default iteration limits, gmin and source stepping failed for the low range at ss_cold and ff_hot. The fallback left slow nodes unsettled, for example vref_f at 0.545 V behind the 1.2 MOhm filter, and the dc bench read a 5.6% error at ss_cold. The project options are now `method=gear reltol=1e-4 itl1=2000 klu`. The dc and match benches read their currents from a settled transient after PD release. The loop, line and noise benches give a `.nodeset` of 0.6 V on vsense, dref and vref_f. The noise bench runs on Sparse, because ngspice has no noise analysis under KLU, and at ss_cold its operating point still takes the transient fallback. Its output current there agrees with the dc bench.

## First-cut loop misses in the low range at ff_hot

The first cut has C_CH = 1.8 pF and C_CL = 0.3 pF from the plan's first estimate. At ff_hot the low range has a phase margin of 54.6 degrees and a step overshoot of 6.07% (loop and step benches, schematic), against limits of 60 degrees and 5%. Both rows are met at tt and ss_cold. The low range loses margin at ff_hot as g_md/g_mo rises there. The low-range tail is 1.49 times its design value at ff_hot against 1.31 at tt (dc bench). The two rows stay in signoff/pending, and the Miller bank is sized at every corner with the corners.

## Loop gain under the plan's budget of 1000

The DC loop gain is 58.2 dB at tt and 55.1 dB at ff_hot in the high range (loop bench, schematic), against the 60 dB that the plan's accuracy budget assumes. The input pair at L = 0.35 um has a low output resistance. The accuracy rows are still met, with the worst error 0.52% at ff_hot in the low range (dc bench). A longer load or a cascoded first stage is left for the corner work.
