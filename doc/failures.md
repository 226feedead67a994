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

### Split fingers in a width-dependent model

The first drawing of the reworked schematics kept the earlier layout's splits: the load as two halves of 0.725 um a device, MLIM as two fingers of 5 um and MLIM2 as six. LVS matched, but the extracted core's loop gain in the 5 uA range at ff_hot_lowvdd was 53.5 dB against 58.8 dB on the schematic (loop bench with the extracted core in place of the schematic core, exploration run). The kit's MOS model depends on the finger width. At the same bias two fingers of 5 um at L 2u carry 13% less than one of 10 um, six of 5 um 30% less than one of 30 um, and two of 8 um at L 0.35u 13% less than one of 16 um. MLIM sits in triode under the tail in normal operation, so the weaker MLIM changed the tail's degeneration, and the load halves moved nd 12 mV from the schematic's operating point. The load and both limiters now keep the schematic's single fingers, with MLIM and MLIM2 standing 10 and 30 um tall in the free column under C_FL. Only the input pair is split, into fingers of 8 um, because its stacks must interleave. The extracted loop gain there is now 57.7 dB, and the extracted core's phase margin lies 0.2 to 0.8 degrees above the schematic's at the five corners in both ranges (same exploration runs).

### A via with no cut

After the track order changed, LVS found the four load gates open. Their pins sat at y = 114.135 um, and Magic moved the lower edge of the 0.2 um Via1 and Via2 areas from 114.035 to 114.04 um, which leaves a via area too small for a cut in the GDS. Via centres are now rounded to 0.01 um.

### Integer halves in Tcl

With the 7 um MIMs, the Metal5 island of each top plate came 0.1 um from its plate, and layout/check_rules.py reported a wide-line spacing error. Tcl's expr divides integers as integers, so l / 2 gave 3 for l = 7. Every half in the script now divides by 2.0.

### Pads of a 0.3 um wide device

MT2 (W 0.3u) got the source and drain pads of the wider devices, 0.36 um tall, which came 0.11 um from its gate contact bars (M1.b). A pad 0.22 um tall then broke M1.d and the Via1 end cap (V1.c1). A device narrower than 0.44 um now gets pads 0.22 um tall and 0.42 um wide.

### Branches of switch pairs

The script's spacing check found two kinds of Metal3 conflicts when the NMOS and PMOS switches of a pair first met through pins that branch both ways. On a device of L 0.13u a gate branch lies 0.255 um from its column branches, and branches from above and below of two nets on neighbouring tracks in the middle zone of a channel ended 0.16 um apart. Switch columns now branch one way and their gates the other, a jumper through the NMOS row joins the two channels of each switched net, and the nets of the middle zone go to tiers so that a branch from below always ends under any branch from above in its column.

## Phase margin set by the Miller zero, not by C_C

The first cut had 58.7 degrees in the 5 uA range at ss_cold_bcs, and 55.8 and 57.2 degrees in the 0.5 uA range at ff_hot and ff_hot_lowvdd (loop bench, schematic). The right-half-plane zero g_mo/C_C sits at g_mo/g_md times the unity-gain frequency whatever C_C is, so it costs atan(g_md/g_mo) of phase, about 14 degrees at ss_cold_bcs where the cold input pair has its highest g_m/I. A larger C_C only acts on the second pole. Sizing alone did not close it: C_CH of 3.0 pF gave 62.5 degrees at ss_cold_bcs with wake_high at 2.29 us at ss_cold, and a tail ratio of 0.14 gave 66.2 degrees with wake_high at 2.16 us (exploration runs of the loop and wake benches, schematic), because the tail ratio also scales the boost-time tail. The fix is a nulling resistor RZ (rhigh w 1u l 20.2u, 30 kOhm at tt) between gp and the gp-side plates of the Miller bank, above 1/g_mo at every corner of the 5 uA range, so the zero moves into the left half plane. C_CH stays at 1.8 pF. C_CL is now 0.08 pF, because the low range runs a smaller tail (next entry) and because C_CL hangs between gp and vref_f in the 5 uA range and so slowed the high-range wake. The phase margin is now 68.0 to 82.0 degrees in the 5 uA range and 66.9 to 74.9 degrees in the 0.5 uA range at the five corners, and 68.5 to 78.0 degrees at the three crossings outside the lock (loop bench, schematic). wake_high at ss_cold is 1.02 us against 1.64 us before.

## Systematic range ratio of 9.937 from the range-switched tail

The range ratio was 9.937 at ff_hot (dc bench, schematic). Neither leakage nor the switches caused it: the current in the set resistor's own units matched the reference unit's within 0.01% in both ranges. The cause was the OTA's systematic offset. The low-range tail, 0.38 of I_ref by design and 0.48 to 0.55 of it in simulation, ran the PMOS load at 2.4 times the array's current density, so nd sat 35 mV away from gp, and a first-stage gain of about 20 turned that into +1.75 mV at tt and +2.57 mV at ff_hot (+0.30% and +0.43%), against -0.81 mV in the high range. The tap chain alone already gives the low range 1.3 to 1.8 times the high range's tail ratio, because its mirrors run in weak inversion there. MT2 is therefore switched into the high range (W 0.3u), MT1 is W 2.4u, and the load is W 1.45u, so both ranges run the load within about 1.4 times the array's density (0.26 and 0.33 of I_ref at tt). The input pair is two W 16u L 0.35u devices in series on each side, which keeps the Vth of L 0.35u and raises the 5 uA loop gain from 51 to 56 dB to 59 to 66 dB. The error against the replica is now 0.04 to 0.19% and the range ratio 9.982 to 10.000 at the five corners (dc bench, schematic).

## Loop and line operating points through the transient fallback

The line bench gave no value at ss_cold_bcs ('timestep too small' in the low range), and the loop bench's operating points at ss_cold_bcs and ff_hot_lowvdd came from ngspice's transient fallback, which left vref_f 5 mV low behind the 1.2 MOhm filter. The low-range loop gain then read 53.4 dB at ss_cold_bcs against 70.0 dB at the true operating point (loop bench, schematic). Both benches now give a hint for tap1 (VREF in the 5 uA range, VREF/10 in the 0.5 uA range), gp and nd (about 0.5 V below VDD) and the tail (0.4 V). The loop bench writes no data, so its figures fail, when vsense is more than 1% from VREF at its operating point. The line bench gives 0.017 to 0.097% at the five corners (line bench, schematic).

## The VREF filter did not track the output zero

The filter's bypass was W 0.5u and 1u, and its on-resistance added to R_f, while C_CL, held at vref_f in the 5 uA range, added to C_f. The filter's time constant was 28% above R (C_L + C_C) at tt in the 5 uA range, and more at the ss corners. The bypass is now the same pair of devices as the set resistor's, and C_fH and C_fL were set from the time constants measured by small-signal injection at tt. A filter matched within 2% at ff_hot still left 4.5% of overshoot there, so the filter is kept 5 to 10% slower than the output at tt (C_fH 36.5 um, C_fL 7 um squares). At ss -20 C and 1.08 V the set resistor's bypass, which carries the reference current at little overdrive, shows only 78 to 85% of R1 as small-signal resistance, so the filter runs 30 to 42% slow there, which costs no overshoot. The overshoot is now at most 2.75% in the 5 uA range and 0.003% in the 0.5 uA range (step bench, schematic).

## Output error under mismatch against the circuit's own resistor

The selferror bench compares IOUT1 with VREF times the current in the set resistor's own units over the Kelvin-sensed voltage, so the resistors' mismatch cancels and the OTA offset and the array's output-to-reference error remain. The rows self_error_high and self_error_low ask for mean plus and minus 3 sigma within -2 to 2% over 30 samples at the five corners. Three attempts are recorded (selferror bench, schematic).

| Attempt | Input pair | Offset sigma | 5 uA range, worst | 0.5 uA range, worst |
|---|---|---|---|---|
| First cut (tt and ss_cold only) | W 8u L 0.35u | 2.9 mV | -2.27% at ss_cold | -3.37 to 3.17% at ss_cold |
| Four times the area, tail and load matched | two W 16u L 0.35u in series | 1.7 mV | 2.37% at ss_cold | 4.42% at ss_cold |
| Eight times the area (exploration run, other draw order) | two W 32u L 0.35u in series | 1.1 mV | 2.15% at ss_cold against 2.22% for the second attempt | 4.14% against 4.18% |
| Array units of twice the gate length (exploration run, ss_cold only) | two W 16u L 0.35u in series | 1.7 mV | -1.51 to 1.31% against -1.99 to 2.37% | 2.76% against 4.42% |

The OTA's share is now 0.28% sigma. The rest, 0.5 to 0.7% sigma in the 5 uA range and 0.9 to 1.4% in the 0.5 uA range, is the array's output-to-reference error, which rises in the low range because the 45 um^2 units run in weak inversion there. It alone puts 3 sigma at about 2% in the high range and 3 to 4% in the low range, and its 30-sample sigma moves by 20 to 40% when the draw order changes, as the mismatch_high figure did (0.47% before this change, 0.65% after, at ss_cold). Both rows stay in signoff/pending. Closing them needs larger array units (about twice the area in the 5 uA range, more in the 0.5 uA range) or the planned trim. With the core extracted the worst figures are 2.31% (5 uA) and 4.56% (0.5 uA), both at ss_cold (selferror bench, 30 samples at each of the five corners). A larger array unit raises C_1 on gp, which the wake and the phase margin pay for, and the array cannot run at a higher inversion level in the 0.5 uA range without losing the headroom that the 5 uA range needs at ss_cold with an output at 0.7 V. The fourth attempt (doc/attempts/self_error_4.md) measured that price. Units of L 6.4u in place of 3.2u meet self_error_high at ss_cold, but C_1 rises from 2.8 to 4.8 pF, the 5 uA loop gain falls by 19 dB because gp settles 60 mV lower and leaves the gp-side input device near triode, and the wake slows by 0.45 us (5 uA) and 1.2 us (0.5 uA) at ss_cold, so the units were left at L 3.2u. A trim of the set resistor corrects only what the outputs share (the OTA offset, the reference unit's own deviation and the resistor's value), never one output against another.

## Range ratio spread under mismatch

With the first cut's unit (w 0.5u l 36.96u) the range ratio over 30 samples had a sigma of 1.1 to 1.2% (9.65 to 10.35 at mean plus and minus 3 sigma, selferror bench, schematic). The set-resistor unit is now w 1u l 81.07u, 120.0 kOhm at tt and 4.4 times the area, in fb_rset, in the VREF filter string and in the bench replica. Its 9 upper units add about 0.1 pF on dref in the 5 uA range, which the filter capacitors carry. The ratio's sigma is now 0.70 to 0.83% (9.71 to 10.22 at mean plus and minus 3 sigma over the five corners), about half from the resistor units and half from the array's range-dependent mirror error. The row range_ratio_spread prints it without a limit, and the planned resistor trim corrects it.

## The boost fired again on awake supply steps

The first cut ended the boost and armed it again at the same trip, vsense about 0.87 VREF. A 100 mV supply step with 10 ns edges moves gp with VDD, and C_C carries the step to dref, so vsense dips to 0.505 to 0.515 V even when the boost stays off (supply bench, tt, schematic). In the same bench on the first cut the boost switch carried 3.8 uA and the 5 uA outputs moved by 82% at ss_cold from 1.08 V, and at ff, -20 C (run once outside the corners) the 0.5 uA outputs rose by 855%. The comparator now has hysteresis. RD (rhigh, about 480 kOhm) sits in the source of MB and MNHY (gate yb) shorts it while the boost runs, so the boost ends at vsense 0.45 to 0.50 V and fires again only below 0.18 to 0.32 V (fb_bias alone with vsense swept slowly, five corners, schematic). Through the supply bench the boost switch now carries at most 2.6 nA at the five corners and 0.03 nA at ff, -20 C, and the row no_boost_awake holds it under 20 nA. The outputs still move by 13 to 24% (5 uA) and 37 to 49% (0.5 uA) through the steps, which is the loop's own response and is printed as supply_step_high and supply_step_low.

## The wake overshot because the boost ended on vsense alone

At release gp falls by about 0.35 V before the array conducts, and through C_C it pulls dref to -0.2 to -0.4 V. vsense, and the trip with it, then lags the output current, so the first cut's boost held gp past its final V_SG while C_C recharged through dref. Its outputs peaked at 1.8 to 2.4 times final in the 5 uA range and 8.3 to 12.3 times in the 0.5 uA range, and each low-range wake drew 10.7 to 13.5 pC above the settled supply current (wake bench, five corners, schematic). The boost is now a current regulator. MTAP2 (1/5 of an array unit on gp) senses the output current, and while y is low MPB sources ten times the amount by which a target (a mirror of nsu) exceeds it into nb. The outputs stop near 1.5 times final however strong the boost, and the boost fades as they get there. The peaks are 1.16 to 1.40 times final (5 uA) and 1.46 to 1.81 times (0.5 uA), and a low-range wake draws 1.8 to 3.9 pC (wake bench, five corners, schematic). A 5 uA wake now draws up to 5.3 pC less than the settled current over the same time, because the outputs rise from zero without overshoot.

## The regulation target followed the supply

With the target mirrored from nsu at L = 2 um, it ran from 0.235 to 0.365 of the final current in the 5 uA range between ss_cold and ff_hot, because the nsu leg goes as (VDD - V_GS)/R while the output goes as VREF/R. Longer mirrors pass relatively more current when the diode MNS sits in weak inversion, which offsets the supply term. With MNCE at L = 8 um and MNCEH at L = 4 um the target is 0.258 to 0.328 of final (5 uA) and 0.265 to 0.338 (0.5 uA) at the five corners (operating-point currents, schematic).

## The hysteresis turned the release kick into a late start

With hysteresis, the kick of y at release (review case 15 of the tail limiter) flipped the comparator into its re-fire state. At ff_hot, with C_CH precharged as tried below, y rose to 0.8 V within 5 ns while the comparator tail still waited for nsu, and the boost then stayed off until vsense fell below the re-fire trip. Parking ca at VDD in power-down removed the kick but drew 157 nA through MA (pd_current 180 nA, power bench, ff_hot, schematic). MNY now holds y low until the comparator has its tail. MPK sources 0.4 to 0.7 uA into yk and MNK sinks twice the nsu leg, so yk falls once nsu is up, and MNKF cuts MNK in power-down. y stays under 20 mV until then, and pd_current is 30.7 nA at ff_hot.

## The regulator waited for pb at ss_cold

The first regulator mirror (MPD W 1u L 1u, MPB W 5u L 1u) left pb near VDD for 0.3 us after release at ss_cold in the 0.5 uA range, because the target there is about 0.1 uA. MPD is now W 0.3u L 0.3u and MPB W 3u L 0.3u, which keeps the gain of 10 and starts the boost about 0.1 us earlier.

## Precharging C_CH cost the low range's step or the supply-ramp start

We tried three times to hold one plate of C_CH at vref_f in power-down, so that the wake starts with about 0.6 V less on it. The switches were new devices in fb_ota. With the switch between C_CH and dref, wake_low fell to 5.14 us at ss_cold, but the switch junctions on dref raised overshoot_low at ff_hot from 4.68% to 6.18% (step bench, schematic), with pm_low unchanged at 55.6 degrees. Smaller switches on dref still read 5.2 to 5.5%. With the switch between C_CH and gp the step was unchanged (4.84%) and pm_high at ss_cold_bcs rose from 58.7 to 63.6 degrees, but that switch is off at the low supply of a 10 us ramp, and bias_startup read 1.62 us at ss_cold (startup bench, schematic). Without precharge wake_low is 6.87 us at ss_cold against 5.20 us in the first cut, the price of a peak of 1.63 instead of 8.8. With the resized Miller bank and its nulling resistor, and the core extracted, wake_low is 7.74 us at ss_cold (wake bench, five corners), 23% under its limit. The precharge was not tried again with that bank.

## The held C_CL sets the 5 uA wake at ss_cold

In the 5 uA range C_CL's free plate is held at vref_f, so the fall of gp at release draws about 0.15 pC through C_CL from vref_f and dips it by 53 mV at ss_cold. Its recovery through the VREF filter sets wake_high there: 1.65 us (wake bench, ss_cold, schematic), and 1.43 us in a run with that hold taken to the VREF pin. The hold was left on vref_f, because the plan allows VREF gate and filter load only. The Miller bank of the Q window (below) holds no plate at vref_f. C_CL is now in the 5 uA range and shorted to gpc in the 0.5 uA range.

## A late VREF starts the 0.5 uA range through its filter

With VREF arriving 20 us after PD release the boost runs, but the OTA pair cannot conduct until vref_f rises through the 0.5 uA range's filter. The tail reaches 90% of final 2.10 us after VREF arrives at ss_cold and 1.11 us at ss_cold_bcs (startup bench, schematic), against 0.27 us in the 5 uA range. The row start_any_order holds these runs to the 0.5 uA range's wake limit, and every run ends in regulation with the boost off.

## Benches that read devices inside the core

With fb_core simulated from its extraction, eight benches stopped with errors, because the extraction renumbers the core's devices and names its inner nets after their leaf (xota_vref_f for vref_f in fb_ota). The started-bias checks read the OTA tail device, the power bench read the array reference unit and the tail footer, the latch bench set initial conditions on OTA nodes, and the selferror bench read the set resistor's units. The checks now read the nb diode current in fb_bias, which the tail copies. The set resistor's return is a port of fb_core (rret), joined to VSS in framebias.spice, so the selferror and power benches read the resistor's own current through a source at that port. The latch bench sets its initial state on nets at the core's boundary only, and the loop, line and noise benches give their hints by the extracted names.

## A mismatch sample stopped with 'timestep too small'

In the first whole run on the extracted core, sample 24 of the match bench at ff_hot stopped 0.3 us after PD release with 'timestep too small' on node vref, so mismatch_high had no value. The transient step had grown to the full print step during the quiet part of the wake. A 20 ns step limit in the match and selferror transients lets that sample finish (0.59% pair mismatch) and shortens the run.

## The latch bench read an output still settling

With the current-regulated boost and the core extracted, the latch bench read 1.00% in the low range at ss_cold and 1.32 V, against 0.02 to 0.17% everywhere else. The output was still settling in the bench's 14 to 15 us window: an exploration run of the same case read 0.017% at 19 to 20 us and 0.021% at 29 to 30 us. The bench now runs to 20 us and averages over its last microsecond.

## The model's wake ran late in the 0.5 uA range

The first model took the OTA's PMOS mirror as ideal and came out 13 to 15% slower than the transistors in the 0.5 uA range (model bench, tt and ff_hot, extracted core). In power-down the mirror diode nd is parked at VDD, and at release its gate must discharge with the pair's small mirror-side current, so for the last part of the slew the OTA sinks more than its DC transfer gives and the loop closes in faster. The model now integrates nd as a fourth node with its capacitance and slope taken at the settled gp. The worst errors are 8.5% (5 uA, ss_cold) and 9.6% (0.5 uA, ss_cold_bcs) against the 20% that the specification allows (model bench, five corners, extracted core).

## The block benches read the loop through the Kelvin sense switch

The model bench holds the set-resistor node through the vsense port, which reaches dref through the sense switch. That switch is 12 kOhm at tt and 40 kOhm at ss_cold, and left in it made C_C read 24% low at ss_cold and C_L negative. The bench now takes the switch out of the two-port in impedance form, with its resistance found from the 1 kHz admittance and the set resistor's own value. The gate capacitance over gp read negative at ss_cold_bcs in the 0.5 uA range while the array was off with its reference drain held at VREF, so that sweep holds the tap at 0 V, as it is while gp falls after release. The switch is then below 2 kOhm and is left in.

## The boost target followed the supply and spread under mismatch

The target was a mirror of the comparator leg nsu, whose current goes as (VDD - V_GS)/R_L, from 0.62 uA at ss_cold to 1.86 uA at ff_hot. At ss, -20 C and 1.32 V (wcs) the wake peaked at 1.99 times final in the 0.5 uA range and 1.88 in the 5 uA range (wake bench, schematic). The regulator's loop gain was only about 2.4 (MPB ten times MPD, a tap of a fifth, a tail of 1.2 times nb), so while vsense rose the outputs drifted from 1.6 to 2.0 times final, and the gain itself rested on an MPD of W 0.3u L 0.3u. Ten samples at ss_cold gave wake_low from 6.58 to 9.87 us, and the slow samples were those whose boost stopped lowest.

The target now has its own leg. The pair MNTA and MNTB, with the PMOS mirror MPTA, MPTR and MPTT, holds the top of RT (rhigh, about 600 kOhm) at VREF, so the leg goes as VREF/R like the outputs. MNTD takes 0.9 of it, and MNCE (one unit) and MNCEH (nine) copy it in fingers of W 1u L 8u, because the kit's model depends on the finger width: with a W 1u MNCE against a W 6u diode, the copy came out at 0.64 of its ratio (operating point, ss_cold, schematic). The pair's tail comes from nsu and only sets its balance, which moves t by 15 mV between 1.08 V and 1.32 V at ss_cold. MPD is W 1u L 1u and MPB W 20u L 1u. A gain of 40 left the 0.5 uA range unstarted at ss_cold (exploration run). At the five corners and both supply ends the peaks are now 1.44 to 1.71 times final, wake_high 0.59 to 1.23 us and wake_low 2.84 to 7.37 us (wake bench, schematic). Thirty samples at ss_cold give mean plus 3 sigma of 1.45 us (5 uA) and 9.38 us (0.5 uA, sigma 0.62 us), and ten samples gave 9.18 us against 10.7 us before. The remaining spread follows the regulated level, which moves by about 10% between samples, from MTAP2 against the array and MNCE against MNTD, both in weak inversion in the 0.5 uA range.

## The outputs held a second plateau after the boost ended

After the comparator ended the boost near 0.8 VREF, the outputs held 1.2 to 1.27 times final for 0.5 to 1.5 us. The OTA's normal tail, still wholly on one side of the pair, flows through C_C into dref, so the reference unit carries vsense/R plus that tail, about a quarter of the final current in the 0.5 uA range, until vsense reaches VREF. The tail slews dref at I_T/C_C, which took over 1 us for the last 0.1 V. MA is now W 3u against MB's 1u, in place of 8u, so the boost ends at 0.52 to 0.55 V and fires again below 0.24 to 0.36 V (fb_bias alone with vsense swept slowly, tt, ss_cold and ff_hot at both supply ends, schematic). At ss_cold and 1.08 V the 0.5 uA outputs settle 1.3 us after the trip, against 2.2 us at 1.32 V before (wake bench, schematic). The rest of the plateau is the OTA's own tail, outside fb_bias.

## The 0.5 uA range was overdamped with the Miller bank of the first cut

The first bank had C_CH (1.8 pF) always in and added C_CL (0.08 pF) in the 0.5 uA range, while the rule C_C = C_L g_mo g_md / (Q^2 (g_mo - g_md)^2) asks for less capacitance there. The model bench gave a closed-loop Q of 0.370 to 0.492 in the 0.5 uA range and 0.502 to 0.627 in the 5 uA range (five corners, schematic), against 0.5 to 0.707, and the 0.5 uA outputs settled slowly after the boost's trip.

Taking C_C alone down to the rule's value did not work. With C_CH 0.94 pF always in and C_CL 0.59 pF added in the 5 uA range, q_low was 0.513 to 0.662, but the loop bench read pm_low 57.7 degrees at ff_hot and 60.4 degrees at ss_cold_bcs (schematic), 7 degrees under the model. The unity-gain frequency doubles with half the C_C, and the poles that the model leaves out (the OTA mirror and the cascode) then cost that much more phase. Q spreads by 1.29 times over the corners in the 0.5 uA range at any C_C, from g_md/g_mo and from the MIM and rhigh corners, so no C_C gave both q_low at least 0.5 at ss_cold and pm_low at least 60 degrees at ff_hot. C_CH 1.15 pF gave pm_low 61.0 degrees at ff_hot with q_low 0.468 at ss_cold.

The bank now has a MIM capacitor C_GP (1 pF) from gp to VDD. At the same Q it lets C_C grow, which lowers the unity-gain frequency, and as a MIM it follows C_C over the cap corners, which narrows the spread. C_CH is 1.65 pF and always in, and C_CL (0.35 pF) is added in the 5 uA range. The model bench gives q_high 0.536 to 0.648 and q_low 0.522 to 0.632, and the loop bench pm_high 67.1 to 78.5 degrees and pm_low 61.9 to 69.3 degrees (five corners, schematic). C_GP slows the wake. wake_high is 1.37 us at ss_cold against 1.17 us before, and wake_low 7.25 us against 7.58 us (wake bench, schematic). Under mismatch the mean plus 3 sigma is 1.57 us and 8.54 us (30 samples, ss_cold). Without C_GP, with C_CH 1.15 pF, wake_low was 5.29 us at ss_cold.

## The switched Miller part is shorted, not held at vref_f

A part of C_C that is out in the 0.5 uA range and held at vref_f, as C_CL was in the 5 uA range, would carry the fall of gp at PD release into vref_f, whose capacitance in that range is now about 1.8 pF behind 1.2 MOhm. This was not simulated, because the charge (C_CL times a fall of 0.3 to 0.5 V) is a large part of what the filter holds. C_CL's free plate is therefore shorted to gpc by the former hold switches in the 0.5 uA range, so it carries no charge and couples nothing while it is out, and it joins dref through the former C_CL switches in the 5 uA range. A range change then charges it from gpc and dref in the direction that both nodes move. The outputs' excursions in the first 0.3 us after each RANGE edge are the same as before (range bench, ss_cold, schematic: 3.79 against 3.78 uA after the fall from 3.60 uA, 0.249 against 0.237 uA after the rise from 0.360 uA), and range_rise and range_fall read 1.10 and 6.29 us against 0.85 and 6.15 us.

## The VREF filter needs more capacitance in the 5 uA range

With less C_C in the 0.5 uA range, R (C_L + C_C) falls more than tenfold between the ranges, while the filter's resistance changes by exactly ten and C_FL, whose hold switch is shared with the layout, can only add capacitance in the 0.5 uA range. C_F2 (0.62 pF) now sits on f2, the first node of the filter string. In the 5 uA range the bypass joins f2 to vref_f and C_F2 adds to C_FH. In the 0.5 uA range it sits behind one unit of ten and moves the filter's dominant pole by a few percent. C_FH is 1.76 pF. On the nominal capacitances the filter is 7% slow in the 0.5 uA range and 10% slow in the 5 uA range, where C_F2 sits on the far side of the bypass switch. The step overshoot is at most 2.96% (5 uA) and 0.66% (0.5 uA) at the five corners (step bench, schematic).

## The loop bench under KLU missed the 0.5 uA operating point at ss_cold

With C_GP in place the loop bench's operating point for the 0.5 uA range at ss_cold failed gmin and source stepping under KLU, and the transient fallback left vsense at 0.551 V, so the bench wrote no data (exploration run of the loop bench on the schematic core, with the net names of the hints mapped to the schematic's). The same deck without KLU reached vsense 0.600 V and read 69.3 degrees. The DC circuit is the same as before, so the change is in the solver's path only. In the whole run with the core extracted and the boost target's own leg in fb_bias, the loop bench at ss_cold and ss_cold_bcs and the line bench at ss_cold reach their operating points only through that fallback, in both ranges, and signoff notes it. Their figures stand, because the loop bench writes data only when vsense is within 1% of VREF at the operating point, and it read 0.6000 to 0.6002 V there. Exploration runs of the loop bench with hints for the target leg (t, vt, ts, nt, ga and nsu) reached the ss_cold operating points directly, but not ss_cold_bcs in the 5 uA range, and hints for gp and the tail nearer the slow corners' values lost ss_cold again, so the hints were left as they are.

## Boost-time filter bypass and the dref clamp

### A late VREF waited for the 0.5 uA range's filter

With VREF arriving 20 us after PD release in the 0.5 uA range at ss_cold, every output reached 1% of its final value only 10.51 us after VREF (startup bench, schematic), against that range's wake limit of 10 us. The boost was running, but the OTA follows vref_f, which climbed through the 1.2 MOhm filter. The start_any_order row read only the tail reaching 90% and showed 0 us there. A second bypass pair, MFBYPBN (gate yb) and MFBYPBP (gate y), now shorts units 2 to 10 of the filter while the boost runs, so vref_f follows VREF through one unit until the trip. At ss_cold the late VREF now settles in 7.04 us, the 1 ms supply ramp in 5.92 us against 9.75 us, and the VREF ramp in 1.41 us against 3.31 us (startup bench, schematic). The startup bench prints each of these settling times as its own figure. When the pair opens at the trip, vref_f steps by 0.3 to 0.4 mV in the 0.5 uA range (wake bench at ss_cold and ff_hot, 1.08 V and 1.32 V, exploration runs), and overshoot_low stays under 0.005% at the five corners (step bench, schematic).

### dref fell below ground at release

At release gp falls before the array conducts and pulls dref below ground through C_CH. At ss, -20 C, 1.32 V, wcs in the 0.5 uA range dref reached -0.360 V, which put 1.68 V across the reference cascode and the PMOS switches on dref for 315 ns and 1.63 V from M1's gate to its drain (wake bench, exploration run saving every node). MDCL (W 3u L 1u), an NMOS from pd_b to dref with its gate on nsu, now holds dref within 45 mV of 0 V. It is off by about 0.6 V at regulation, and in power-down nsu and pd_b are both at 0 V. The least dref is -0.044 V (5 uA) and 0.000 V (0.5 uA) at ss_cold 1.32 V, and the largest voltage on a device of dref is 1.36 V. The wake got faster as well, 6.59 us against 7.58 us in the 0.5 uA range at ss_cold (wake bench, schematic), because C_CH no longer stores the undershoot. The first clamp took its drain from VDD and leaked into the set resistor in power-down, 67.9 nA of pd_current against 31.2 nA at ff_hot (power bench, schematic). From pd_b it reads 31.2 nA.

### The model missed the faster wake

The model let dref fall freely, so with the clamp in place its 0.5 uA wake ran 21.2% behind the transistors at ff_hot and 20.0% at ss_cold_bcs (model bench, schematic), against the 20% allowed. The model now holds dref with a soft floor at 0 V. Its errors are 0.99 to 12.0% (0.5 uA) and 2.1 to 13.1% (5 uA) at the five corners (model bench, schematic), and the planted fault cascode_bias_long still reads 34.8% in the 0.5 uA range at ff_hot.

## Layout of fb_core for the reworked fb_ota

### Two vias of one net on one track

With the new filter bypass beside the filter switches, the branch of XRF1's VREF pin from the row below and the branch of XMCFHOLDN's VREF column from the row above landed on the same Metal4 track 0.39 um apart. The sign-off DRC found one M3.b and one V3.b error there, which the script's own spacing check passes because both shapes carry one net. A branch that lands within 0.42 um of another of its net on the same track now takes no Via3 of its own and joins the other on a Metal3 bridge.

### The dref clamp brought nsu beside dref

MDCL was first drawn with its gate branching up and both columns down, beside the set-resistor switches. nsu and pd_b then needed risers, the block grew by 1.6 um, and nsu coupled 4.9 fF to gp (extracted core). With the gate and the dref column branching down and the pd_b column up, onto the channels where nsu and pd_b already run, the risers went, but nsu's track ran beside dref's with 7.0 fF between them. nsu is now kept off the tracks beside the sensitive nets, and it couples 3.1 fF to dref and nothing of note to gp.

## The planted cascode-bias fault went unseen after the wake rework

The fault cascode_bias_long drew MNR at L 8u, a quarter of the pc replica's current, and the model row model_wake_low caught it at 25.4% (ff_hot). With the new boost target, the Miller bank of the Q window and the dref clamp, the same patch read at most 17.3% on model_wake_low (faults check of `signoff run signoff/framebias.toml`, core extracted), under the 20% that the row allows, so the check failed. The model and the wake are no longer as sensitive to a slow pc in the 0.5 uA range. The fault now draws MNR with the size of a boost target finger (W 1u L 8u), an eighth of the current, and is aimed at model_wake_high, which read 22.0 to 54.7% at tt, ff_hot_lowvdd and ff_hot on a patched copy (model bench, signoff sim).

## Layout of fb_bias

### Branches of the target mirror crossed in both orders

In the first floor plan of layout/fb_bias.tcl the channel between the target pair (MNTA, MNTB) and its PMOS mirror held a branch of ga from below in the same column as a branch of vt from above, and another column held the reverse, so no tier order existed for the two nets and the script stopped. A skip of 1 um before the mirror group moves its columns so that each of ga and vt lands beside its own branch from the pair.

### The netlist kept rng_b after the pin left the schematic

With the pin rng_b deleted from fb_bias.sch, xschem still wrote rng_b on the .subckt line and exited with status 10, because it takes the subcircuit's ports from the symbol. The pin left fb_bias.sym as well, and the make rule for a leaf netlist now depends on its symbol too, since it depended on the schematic alone and kept the stale netlist.

### The benches read fb_bias's devices by name

Once fb_bias had its layout key, the dc bench found no value for bias_high and bias_low (`signoff sim signoff/framebias.toml dc --corner tt`), because the extraction renumbers the block's devices and @n.xdut.xtop.xbias.xmnd no longer exists. The benches that read the nb diode, the boost switch or the power-down legs now read a copy of that device in fixture.spice, whose terminals are driven by voltage sources to the device's own node voltages and whose drain current is read through a 0 V source. A copy has the schematic's junction areas, not the extracted ones, so leakage read this way can differ slightly from the device's own.

### Planted faults that change the schematic alone fail LVS

tail_tap_half_unit and cascode_bias_long changed one device size in fb_bias.sch only. With fb_bias drawn, such a patch makes the LVS check fail before any bench runs, so the fault would be caught by the wrong item. Both patches now change the size in layout/fb_bias.tcl as well, and a patched copy matches in LVS.

### The RT dummy landed under the t jumper

With RT's three trim segments added to its fold, the dummy at the end of the group moved to 0.26 um from the jumper that takes t through the target row. Its VSS branch from below met the jumper's t branch from above in one column, while at RT1 a VSS branch from above meets t from below, so again no tier order existed and the script stopped. The resistor row now starts with a narrow skip, which moves the whole row 1.1 um to the right and the dummy clear of the jumper. The RT group and its dummy keep their pitch.

## Port lanes run down to the blocks' bottom edges

The first macro floor plan gave every port of every block a Metal3 lane in the block's left margin that ran down to its bottom edge, and joined the blocks in one channel below them. In the core that added 14 to 51 fF to each port net, counting capacitance to ground and to every other net (extracted with `signoff extract`): nb 51, y 39, yb 36, pc 28, vsense 23, gp 22 and nd 21 fF. With the core drawn this way, the wake bench read wake_peak_low_supply_ends 2.34 at ss_cold and 1.32 V (limit 2) against 1.69 with the earlier core, and the step bench read overshoot_high 4.74% at ff_hot, and 5.14% (limit 5%) once fb_bias was extracted as well, against 3.13% in the last whole run with the earlier core.

Adding the same capacitance to ground on nb and nsu, on y and yb, or on nd, vsense, pc and gp of the earlier core moved the 0.5 uA peak by less than 0.1 (1.69 at most, wake bench at ss_cold and 1.32 V with `--samples 0`). The ground part of the lanes' capacitance is therefore not the cause. The likely cause is the coupling between neighbouring lanes over up to 150 um, such as pd_b between nd and nb, which switches at release. It was not isolated further.

The lanes now stay at the channels that each net uses in its block. The core sits on the right and fb_bias and fb_pd are mirrored on its left, so that the three margins face one vertical channel between them, where each net has one Metal4 track and short Metal5 stubs reach its lanes. With every block extracted the same benches read wake_peak_low_supply_ends 1.68 at ss_cold and 1.32 V and overshoot_high 4.07% at ff_hot (`signoff sim`, one corner each), and the macro extracted whole wakes in 1.46 us at ss_cold (`signoff sim signoff/framebias_macro.toml macro --corner ss_cold`).

## The self-error row of the 5 uA range missed in a new draw

With fb_bias and fb_pd drawn, the selferror bench reads self_error_high -2.22 to 2.16% at ss_cold (mean minus and plus 3 sigma of 30 fixed-seed samples, `signoff run signoff/framebias.toml`, every block extracted), against -1.53 to 1.68% in the last whole run before them. The array and the input pair did not change. The extraction of the new blocks adds and renumbers devices, so every sample draws other mismatch, and the sample values of the two runs are unrelated. One sample reads -2.11% (5 uA) and -3.90% (0.5 uA), and without it the bounds are -1.84 to 1.92%. In each sample the 0.5 uA error is about 1.9 times the 5 uA one, the ratio of the array units' gm/ID in the two ranges, so the array's output-to-reference mismatch sets both rows. The row is back in signoff/pending with the four attempts of doc/attempts, beside self_error_low, which reads -4.31% in the same run.

## One filter-trim bank for both ranges overshot in the 0.5 uA range

The first filter trim was a single binary MIM bank on vref_f, switched by the active range's code and sized as 1.24% of the 5 uA range's C_f a step. In the 0.5 uA range C_F2 sits behind one of the filter string's ten units and counts a tenth, so that range's C_f is about 1.9 pF against 2.4 pF, and the shared bank moved it 25% too far. At code -32 (tt, schematic) the 0.5 uA step overshot by 5.25% against 5%. Each range now has its own bank, sized on its own C_f, and C_fL grew from 7 to 13.16 um a side so that the 0.5 uA range holds its C_f at the design code. The step bench then read 0.62% (5 uA) and 0.89% (0.5 uA) at the code ends at tt.

## Trim steps close to 2.1% at the least-resistance end

With a plain binary string the first step in current is one LSB over the resistance at code -32, and the LSB is fixed by the need to reach 1.38 times the design value at code 31. The largest step read 2.068% in the 0.5 uA range at ff with bcs passives, where the higher current at the low codes adds the array's own error to the resistor's step. The top segment is now 31.6 LSB instead of 32, and the fixed string 0.4 LSB longer, so code 0 keeps the design value, the resistance at code -32 rises and the steps there shrink by about 1%. The step from code -1 to 0 is then 0.6 LSB, still well above 0.3%. Schematic, trim bench at 27 C: largest step 1.97 to 2.00% over the five corners.

## The 0.5 uA range reached 1.3799 times its design value at code 31

At ff_hot_lowvdd's process and passives (27 C, schematic), code 31 gave 1.3799 times the design resistance in the 0.5 uA range against at least 1.38, while the 5 uA range reached 1.3818 at worst. The 0.5 uA range's bits 0 to 4 are now 0.4% longer, which moves that end by about 0.0015 and the largest step by about 0.01%.

## Layout of fb_core for the resistor trim

### Trim switches under the segments crossed in both orders

The first draw put the trim switches under their segments with the inverters between them, and the MIM switch stacks under the filter. The channel between the switch row and the resistor row then held, in one column, a branch of cbh0 from its MIM above and a branch of VSS from a stack below, and in another column the reverse. VSS also met the segment nodes in both orders (above l2, below h0 to h6), so no tier order existed and the script stopped. Each switch now sits right of its own nodes, under nodes nearer rret, so every crossing puts the node nearer h6 on the lower track, and the switches keep clear of the dummies' VSS pins. The inverters took the free places at the left end, between the 0.5 uA switches and at the right end, where only their outputs and VSS reach the channel.

### Pins of stacked MIMs on one track

MIMs stacked in a column of the resistor row had their plate pins within 0.3 um of each other, and the row's rule moved all of them into the middle of the same gap between resistor pins, so the script found three Metal3 conflicts among cbh1, cbh2 and cbh3. The stacking now gives every pin of the band its own place, at least 0.46 um from the row's pins and 0.42 um from the band's other pins.

### Bottom-plate wiring of the small trim MIMs

With the small MIMs lifted to the top of their columns, their bottom plates carried 16 to 21 fF of wiring (cbh0 16.5, cbl0 21.4 fF, extracted), against about 29 fF for C_TH0 itself. A switched-off plate keeps that wiring on vref_f in series with its MIM, so the least bit's step was a third short. The small MIMs now take the places on the row's edge next to their switch stacks, and bits 0 to 2 carry 8.5 to 15.3 fF.

## A wide bypass across the 0.5 uA trim leaked at 85 C

The first string put the 0.5 uA trim at the grounded end, below the 5 uA trim, with a W 48u NMOS (gate rng) to short it in the 5 uA range. In the 0.5 uA range that switch was off with about 0.23 V across it, and at ff, 85 C a W 48u lv NMOS leaks about 58 nA there, against 0.5 uA in the string. With every block extracted, accuracy_low read 1.90% at ff_hot and 2.96% at ff_hot_lowvdd (0.18% before the trim), the range ratio 9.74 and line_low 1.03%. A longer channel does not help, because the lv NMOS leaks more at L 0.25u than at 0.13u. The 0.5 uA trim now sits between the upper units and tap1, where the 5 uA range's existing bypass at dref leaves it out, so it needs no switch of its own, and its segment switches stay at W 6u. The dc bench then read 0.36% in the 0.5 uA range at ff_hot_lowvdd (schematic).

## The extracted blocks simulated 2.4 times slower after the trim

With the trim drawn, one wake run at tt took 60 s against 25 s before, with the same number of time points. Sparse's factorisation time went from 5 s to 26 s, because the extracted core's coupling capacitors (2,213 against 978) fill the matrix in. KLU factors the same matrix in 2 s and gives the same wake figures to five digits (0.974954 against 0.974964 us), so the project's options now select KLU. The noise decks select Sparse again, because ngspice has no noise analysis under KLU.

## The boost-target mirror floated with VREF at 0 V in power-down

An operating point with VREF at 0 V and PD high failed at ss, -20 C, 1.32 V, wcs ("timestep too small"), and at 20 of 324 points of a grid over -40 to 20 C and 1.08 to 1.36 V. With VREF at 0 V the pair's input device is off as well as the header, the footer and the tail, so the mirror gate ga was held only by pA leakage, and it set exponentially the current that the mirror pushed into RT and nt. A PMOS (W 1u L 0.3u, gate pd_b) now parks ga at VDD in power-down. The grid then converged at every point, and the power-down current at ff_hot fell from 41.5 to 38.4 nA (schematic), because the mirror is fully off. The wake is 0.01 to 0.13 us slower, since ga must first fall from VDD.

## Bench control blocks after the trim search

The benches that run at a searched code include the search, whose control block runs first and makes three dc plots. Plot names such as op1 and ac1 then no longer name the bench's own analyses, and vectors made before the bench's first analysis sit in a search plot that later plots cannot see. The loop bench at the searched code writes each ac run while its plot is current, and the wake bench at the searched code prints each range's device voltages on their own.

## Overshoot in the 5 uA range after the 0.5 uA trim moved up

With the 0.5 uA trim between the upper units and tap1, the 5 uA range's bypass from dref to tap1 put that string, its six switches and its long tap1 and l6 wires in parallel with dref. overshoot_high read 6.16% at ff_hot (1.23% in the run before the move) and 8.16% at the searched code, because the filter was now fast against R (C_L + C_C). Adding 200 fF on f2 in a copy of the extracted netlist brought the first to 2.86%. A larger C_F2 (25.3 um, then 28 x 20.2 um) did not fit the MIM columns: LVS found two MIMs merged and DRC a TopMetal1 spacing error. C_fL (0.26 pF) now stays on vref_f in both ranges instead, its switch tied on and its hold off, which adds what the 5 uA range needs without moving any drawn shape. The step bench then read 2.11% at ff_hot and 4.55% at the searched code (every block extracted), and the 0.5 uA range did not change.

## Power-down current through the 5 uA trim switches

With the trim drawn, pd_current at ff_hot rose from 41 to 165 nA (limit 200 nA), and 104 nA of it flowed through the set resistor to rret (power bench, signoff sim, ff_hot, every block extracted). At code 0 the inverters of fb_rset held the gates of five W 48u switches at VDD, and at ff, 85 C their gate current flowed into the string's lower nodes, in power-down and also in the 0.5 uA range, where MSBH already shorts the 5 uA trim. That current left through rret, where the selferror bench reads the string's current, and self_error_low read -11.3% at ff_hot (selferror bench, signoff sim, ff_hot, every block extracted).

Each switch driver is now a NOR of its bit and its range's disable, where disable_h = NAND(pd_b, rng) and disable_l = NAND(pd_b, rng_b), so a range's switch gates sit at VSS in power-down and while the other range is active. Bit 5 takes uh5 and ul5 from the sign inverters of fb_ota. The first version had a full NOR gate for each bit and read 101 nA in power-down (power bench, schematic), because each of the twelve NOR gates then had one off PMOS of L 0.13u from VDD, and such a PMOS leaks 4.3 nA at ff, 85 C, 1.32 V (one device, operating point). A range's six NOR gates now share one PMOS header (W 1u L 0.3u, 0.5 nA off), and an NMOS on the disable holds each gate low, so no switch gate floats. Code 0 keeps the same switches on in the active range, with their gates at VDD.

| Figure at ff_hot | Before | After |
|---|---|---|
| pd_current | 165.0 nA | 62.6 nA |
| Power-down current at rret | 104.0 nA | 7.0 nA |
| self_error_low | -11.30% | -1.38% |
| self_error_high | -1.05% | -1.04% |

Every figure in the table comes from signoff sim with every block extracted and no mismatch. Over 30 mismatch samples, self_error_low now reads -3.94 to 1.32% at ff_hot (mean minus and plus 3 sigma), against -13.8% before, and -3.79 to 4.06% at ss_cold, so the row stays in signoff/pending with the array's own error.

In the layout the drivers take the places of the inverters in the two trim rows, each a two-finger NMOS above its PMOS. The two headers lie in the PMOS row under the 5 uA switches, and the two bit-5 drivers and the two NAND gates follow the sign inverters at the right end of the rows. fb_core is 7.9 um wider and 2.1 um taller than before (162.9 x 238.2 um in Magic's bounding box), and the macro assembles without other changes.

## The trim search hung in KLU's transient fallback under the planted trim fault

The faults check of the clean-clone CI run stopped the trim bench of the patched copy (bits 3 and 4 swapped) at ss_cold_bcs after its 30 minutes. Every dc sweep starts with an operating point solved from scratch, and there the patched netlist fell through gmin and source stepping into ngspice's transient fallback, which under KLU did not finish, at a different sweep in each attempt: the first point at 27 C, the search from code -32, and the point at -20 C (signoff sim, trim bench, ss_cold_bcs, patched copy, every block extracted). The logs named the bottom plates of the trim MIMs as singular. An off plate is held only by its switch's leakage, so the DC matrix is nearly singular there. Under Sparse the run finished in 2.5 minutes and read a largest step of 13.8%, but the same fallbacks later failed the search of the step and loop benches at ff_hot (timestep too small, and an operating point 1.25% out of regulation).

The search deck and the step, wake and loop benches at a searched code now set rshunt to 1 TOhm, which ties every node to ground at 1 pA a volt, and give the loop's nodes (gp, nd, nb, pc, nsu, y) a nodeset at their awake values. The search reaches each temperature end by a temperature sweep from 27 C instead of a fresh operating point there. The patched copy's search then took 38 s under KLU with no transient fallback, and the unpatched part reads the same codes, steps and switch shares as before (signoff sim, trim bench, ss_cold_bcs).

## The boost target ran up to 3.7% high at trimmed codes

RT follows the active range's code with bits 2 to 5 only, so at a code whose two low bits are set it was three set-resistor LSBs short and the boost target 3.7% high. At ff_hot_lowvdd the search picks code 27 in both ranges, and the trimmed 0.5 uA peak read 2.003 times its final value at 1.32 V against at most 2 (trim_wake bench, signoff sim, ff_hot_lowvdd, every block extracted). RT now ends in a fixed piece RTF of 1.5 LSB (rhigh w 0.5u l 3.34u, 11.1 kOhm at tt) below the bit 2 segment, and the bit 2 pairs short to its top node g2, so the two dropped bits leave -1.5 to +1.5 LSB and the target stays within 1.9%. The same run then reads 1.984, and 1.764 against 1.780 for the 5 uA peak. Bit 1 with a half-LSB piece would hold 0.6%, about 1.97 on the slope of this change, but needs two more switch pairs, two inverters and two pins, so it was left out. Code 0 carries the piece as well, so its target is 1.9% lower. The wake bench then reads 1.62 and 8.14 us at ss_cold against 1.60 and 8.05 us, and the 0.5 uA peak at 1.32 V falls from 1.86 to 1.83 at ss_cold and from 1.85 to 1.83 at ff_hot. The trim_wake bench at ss_cold reads 1.46 and 6.95 us against 1.45 and 6.85 us (signoff sim, one corner each, every block extracted). In the layout, RTF and the g2 jumper moved the RT dummy under the nsu gate branch of MNTT in the target row, where its VSS branch and nsu crossed in both orders and the script stopped, so a 0.3 um skip now precedes the dummy.

## The model bench counted the trim switches' gate current as set-resistor current

At code 0 the gates of five W 48u switches of the 5 uA trim sit at VDD, and their gate current leaves the string at rret beside the string's own current. The model bench took the set resistance as VREF over the DC current at rret, and derived from it both g_d and the Kelvin sense switch that it takes out of the two-port. At ff_hot the gate current is about 100 nA, 12% of the 0.5 uA string's current, so g_d read 12% high and the sense switch 95 kOhm instead of 14 kOhm. Taking out the wrong switch left C_1 at 0.07 pF in the 0.5 uA range, and q_low read 0.273 and model_wake_low 24.5% (model bench, signoff sim, ff_hot, every block extracted). The same current made the 1.9% between g_d and the string at tt. The ac runs of the model bench now also write the current at rret, which carries no gate current in ac. With gp driven the resistor sees only the drop on the switch, and with the tap driven it sees the rest, so the two runs give both the switch and the resistor's conductance. q_low is now 0.54 to 0.66 and model_wake_low 4.4 to 11.2% over the five corners, and at tt the model's final current lies within 0.05% of the block bench's (model bench, signoff sim, five corners, every block extracted).

## q_high at ss_cold_bcs follows the transistors

With the fit corrected, q_high still reads 0.727 at ss_cold_bcs, and the transistors agree. We closed the loop of the model bench's block circuit through Tian's probe at the tap and fitted a rational function to its loop gain. The slowest complex pole pair of 1 + T came out at Q 0.734 there, against 0.69 on the blocks drawn before the trim (exploration runs, every block extracted), and the schematic loop bench's loop gain gives 0.74. Of the fitted elements only C_L moved, from 0.22 to 0.43 pF (model bench, ss_cold_bcs, before and after the trim), because the 5 uA bypass now puts the 0.5 uA trim with its switches and wires on dref. The window is therefore missed by the circuit, not by the model, and the row stays in signoff/pending. The model leaves out the OTA mirror and the cascode, and at the other corners it reads up to 0.09 below the same fit of the transistors. In the 0.5 uA range the transistors give 0.71 at ff_hot_lowvdd and 0.72 at ff_hot, as they did at ff_hot before the trim.

The nulling resistor RZ is now 34.2 kOhm (rhigh w 1u l 23.0u) against 30.0 kOhm. A larger R_Z moves the Miller zero down and adds phase lead near the unity-gain frequency without slowing it, so Q falls in the 5 uA range and a little in the 0.5 uA range, and the VREF filter, matched to R (C_L + C_C), stays as it is. A larger C_CL did the same for Q (0.695 with 0.58 pF) but doubled overshoot_high at ff_hot to 4.16%, because the filter then ran fast against the loop. With RZ at 34.2 kOhm the model bench reads q_high 0.696 at ss_cold_bcs and 0.509 at code -32 at tt, the two ends of the window, and q_low 0.606 and 0.582 there. The loop bench reads pm_high 65.4 degrees at ss_cold_bcs, and the step bench at the searched code 4.04% overshoot at ff_hot against 4.55% (signoff sim, one corner each, every block extracted).

## Power-down from awake pulled the inactive trim header below VSS

The duty bench (signoff/framebias_duty.toml) wakes the macro extracted whole, raises PD while it is awake, holds it asleep for 10 us and wakes it again, and reads the largest voltage between two terminals of every MOS device. It read 1.883 V (5 uA range) and 1.830 V (0.5 uA range) at ff_hot, and 1.740 V and 1.726 V at tt, all at 1.32 V, against the kit's 1.6 V (signoff sim, duty bench, macro extracted whole). A range's six NOR switch drivers share one PMOS header, and while that header was off, in power-down and while the other range is active, its node (vh or vl) touched only p+ diffusions in the NWell at VDD, so nothing held it. The drawn fb_core couples vh and vl by 19 fF. At PD rising the active range's header node fell from VDD and pulled the other range's floating one to about -0.56 V, where it stayed until leakage restored it, in the cold for most of a sleep. The header and driver PMOS then saw VDD plus that from drain or source to bulk. The schematic has no such coupling, and the device-voltage rows of the wake and trim_wake benches begin each wake from the power-down operating point, where the node has settled, so none of them showed it.

Each header node now has an NMOS to VSS on its range's disable (MGHD and MGLD, W 0.5u L 0.13u), so the header and its pull-down form an inverter and the node is driven in both states. The lowest header node is then -0.107 V in the 5 uA range and -0.126 V in the 0.5 uA range at ff_hot, 1.32 V (same bench). In the layout the two NMOS follow the disable NAND gates at the right end of the NMOS trim row, and their drains jump through both trim rows to the headers' channel, which makes fb_core 5.2 um wider (168.1 x 238.2 um).

With the headers held, the largest pair moved to fb_bias: source vt to bulk of the target pair's MNTB, 1.556 V at ff_hot and 1.5997 V at ff, -20 C, 1.32 V, bcs (same bench). In power-down the park MPTP pulled the target mirror's gate ga from about 0.86 V to VDD just as the header MPTH opened vt, and through the gate capacitance of the three L 4u mirror devices ga's edge pushed the floating vt up to 0.28 V above VDD. Parking ga on vt instead of VDD held vt at VDD at that edge, but then vt and ga sagged together to 0.83 V within a 10 us sleep at ff, -20 C, so the mirror would have woken from a different state than before. MPTH is gone: the mirror's sources and MNTB's drain sit on VDD, the park still holds ga at VDD in power-down so the mirror is off, and the footer MNTF still cuts the pair's tail. pd_current at ff_hot reads 62.8 nA against 62.6 nA before (power bench, signoff sim, ff_hot, every block extracted), and the duty bench reads 1.495 V and 1.518 V at ff_hot and 1.536 V and 1.538 V at ff, -20 C, 1.32 V, bcs, where the largest pairs are now the gates of two VREF filter switches at VDD against a source kicked a little below VSS.

## The OTA tail's footer opens before its gates fall

With both fixes above, the duty bench of the clean-clone CI run still reads 1.6014 V (5 uA range) and 1.6009 V (0.5 uA range) at ss_cold_bcs, 1.32 V, and meets 1.6 V at every other corner and supply end (1.584 V at ss_cold, 1.32 V). At PD rising pd_b turns the tail's footer MFT off at about 1.5 ns, while the parks in fb_pd take until about 4 ns to bring nb and nsu to VSS. The channel charge of MT1, MLIM and MLIM2 (W 30u L 2u) then has no path to VSS, and drives the isolated tail nodes ft and fl to -0.28 V, where they stay through the sleep. The gates of MT2SW (rng, in the 5 uA range) and MLSW (yb, which goes to VDD in power-down) then see VDD plus that from gate to drain. The fix is a footer that opens only after the tail's gates have fallen, for example its gate fed from pd_b through a resistor of a few ns with its own gate capacitance; it is not built yet, and both duty rows stand in signoff/pending.

## A boost sink's N+ lay 25 um from a substrate tie

The boost sink MNCEH in fb_bias (nine fingers of W 1u L 8u, 76 um long) shared its row with MNCE, MNCEHSW and MNCEF, and the row had substrate ties only at its ends, because the rows above and below it are NWell. Its middle lay about 25 um from a tie, against the 20 um of LU.b. The kit's deck, which the sign-off DRC runs, flags only an N+ area that lies wholly out of reach, and layout/check_rules.py used the same reading, so both passed the 89 um strip whose ends lie near ties. check_rules.py now measures to every part of each N+ area, and read 25.0 um on that fb_bias (make layout). MNCEH is now drawn as three parallel parts of three fingers with a substrate tie before each part, which LVS merges into the schematic's one device. The macro then reads 17.0 um, set by the target row, and fb_bias is 2.3 um wider. Magic reads a pwell around a tie at the edge of a block that reaches 0.08 um past the block's GDS box, so the macro script now aligns each block by Magic's own box; aligned by the GDS box, fb_bias sat 0.08 um off its lanes and the channel's Metal3 broke M3.a and V3.c1.

With MNCEH in three parts the extracted fb_bias changed, and in the clean-clone CI run the line bench's first high-range operating point at ss_cold failed with 'timestep too small' after gmin stepping, source stepping and the transient fallback; ngspice named floating inner nodes of the extracted rhigh segments as singular. The line bench now sets rshunt to 1 TOhm, as the trim decks do, which ties every node to ground at 1 pA a volt. It then reads 0.028% (5 uA) and 0.013% (0.5 uA) at ss_cold (signoff sim, line bench, every block extracted).
