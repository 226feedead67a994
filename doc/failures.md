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

We tried three times to hold one plate of C_CH at vref_f in power-down, so that the wake starts with about 0.6 V less on it. The switches were new devices in fb_ota. With the switch between C_CH and dref, wake_low fell to 5.14 us at ss_cold, but the switch junctions on dref raised overshoot_low at ff_hot from 4.68% to 6.18% (step bench, schematic), with pm_low unchanged at 55.6 degrees. Smaller switches on dref still read 5.2 to 5.5%. With the switch between C_CH and gp the step was unchanged (4.84%) and pm_high at ss_cold_bcs rose from 58.7 to 63.6 degrees, but that switch is off at the low supply of a 10 us ramp, and bias_startup read 1.62 us at ss_cold (startup bench, schematic). Without precharge wake_low is 6.87 us at ss_cold against 5.20 us in the first cut, the price of a peak of 1.63 instead of 8.8. The precharge stays open until the Miller bank is sized again.

## The held C_CL sets the 5 uA wake at ss_cold

In the 5 uA range C_CL's free plate is held at vref_f, so the fall of gp at release draws about 0.15 pC through C_CL from vref_f and dips it by 53 mV at ss_cold. Its recovery through the VREF filter sets wake_high there: 1.65 us (wake bench, ss_cold, schematic), and 1.43 us in a run with that hold taken to the VREF pin. The hold was left on vref_f, because the plan allows VREF gate and filter load only.

## A late VREF starts the 0.5 uA range through its filter

With VREF arriving 20 us after PD release the boost runs, but the OTA pair cannot conduct until vref_f rises through the 0.5 uA range's filter. The tail reaches 90% of final 2.10 us after VREF arrives at ss_cold and 1.11 us at ss_cold_bcs (startup bench, schematic), against 0.27 us in the 5 uA range. The row start_any_order holds these runs to the 0.5 uA range's wake limit, and every run ends in regulation with the boost off.
