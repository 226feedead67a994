Design review
=============

The plan was reviewed before any design work by readers who had only the specification and the plan. Each finding below was worked as a concrete case, and the plan was fixed before the first cut. Cases 10 and 11 come from a second reading of the plan, after the first cut existed. No limit was eased for any of them. The last column names the bench or run that covers the case. A bench at three corners in cases 1 to 15 means the first cut's corners tt, ss_cold and ff_hot. Every bench now runs at the five corners of signoff/framebias.limits.toml. Two of the crossings that the plan lists are corners of the lock (ss_cold_bcs and ff_hot_lowvdd), and the other three are recorded in doc/crossings.md.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The outputs copy the reference unit's current, which includes the current that charges C_L and C_C on dref. A 6 mV VREF step at tt overshoots at the outputs by about 70% (high range) and 245% (low range) through a zero at 1/(R (C_L + C_C)).
     - blocks overshoot_high, overshoot_low
     - VREF low-pass in fb_ota with R_f C_f = R (C_L + C_C) in each range. R_f is a copy of the set-resistor string, and C_f is switched with C_C.
     - step bench on the output currents, both ranges, three corners; wake bench prints the peak output current of each range
   * - 2
     - The wake charge is C_1 V_SG + C_C (V_SG + VREF), and at ss_cold the tail falls to 0.61 to 0.72 of typical. Unassisted, wake_high takes 2.3 to 3.3 us and wake_low 11 to 19 us at ss_cold.
     - blocks wake_high, wake_low
     - A start-up leg adds an rhigh-defined boost current to nb until vsense passes about 0.87 VREF.
     - wake bench, both ranges, five corners, ss_cold_bcs (ss, -20 C, 1.08 V, bcs) among them
   * - 3
     - A self-terminating kick (gate on VREF, gp to dref) cannot serve every corner. A short-L kick barely turns on at ss, -20 C, and a long-L kick leaks 20 to 40 nA per square at ff_hot at regulation.
     - blocks wake rows or accuracy_low
     - No kick. The boost is ended by an unbalanced comparator pair (8:1) on vsense.
     - dc bench (accuracy_low at ff_hot), wake bench at ss_cold
   * - 4
     - A beta-multiplier tail makes g_md go as 1/R_B while g_mo goes as 1/(R T), so g_md/g_mo runs from 0.20 at ss_cold to above 0.31 at ff_hot, where the low range has Q up to 0.80 and 57 to 61 degrees of margin.
     - blocks pm_low, overshoot_low
     - The tail is a copy of a tap on gp (1/5 of an array unit), with its ratio switched by RANGE (1 and 1.9 times the nb diode).
     - loop and step benches, both ranges, three corners. The first cut still misses pm_low at ff_hot (signoff/pending).
   * - 5
     - The plan's first C_C values came from the full denominator while the text quoted the rule with the effective load, and C_1 was underestimated from the gate area.
     - costs margin on pm and wake rows
     - One method: the full closed-loop denominator at every corner, with C_1 and C_L from block benches. The rule with the effective load is the first estimate only.
     - loop bench prints the phase margin, unity-gain frequency and DC loop gain per corner; the model bench that prints Q, f0 and C_1 is not built yet
   * - 6
     - 30 um^2 array units give 0.84 to 0.86% pair sigma at ss_cold, and a 30-sample sigma has about 13% standard error, so one seed in ten reads above 1%.
     - costs margin on mismatch_high
     - 45 um^2 units (two halves of W 7u L 3.2u), with the larger C_1 in the wake budget.
     - match bench, 30 fixed-seed samples at each of the three corners
   * - 7
     - In power-down the start-up leg kept driving a clamped bias node, and parking the bias gates at VSS would turn their PMOS mirror fully on.
     - blocks pd_current
     - PD cuts the comparator leg and its load, and the boost, each by a PMOS header on pd. The boost switch gate y parks at VSS, so the boost is on at release. Every other PMOS gate parks at VDD and every NMOS gate at VSS, node by node in fb_pd.
     - power bench at ff_hot, which prints the power-down current of each leg, the comparator load header included, beside ipd_na
   * - 8
     - Long-L NMOS have the kit's lowest Vth and leak 25 to 40 nA per square at Vgs = 0 at ff, 85 C. The tail alone leaks 50 to 90 nA in power-down.
     - blocks pd_current
     - A short-L footer or header, driven by pd_b or pd, in every leg that can see VDD in power-down (tail, pc replica sink, comparator leg).
     - power bench at ff_hot; the ff 85 C 1.32 V wcs crossing in doc/crossings.md
   * - 9
     - At ff, 85 C, 1.08 V a long-L input pair lifts the tail node to about 0.5 V and leaves the VREF-side device 0.13 V of V_DS. Loop gain falls to about 200, and the current moves by about 0.5% over the supply.
     - costs margin on line_high and accuracy
     - Input pair at L = 0.35 um (Vth near 0.3 V). The accuracy budget asks for a loop gain above 1000 at every corner and supply.
     - line bench at ff_hot (it sweeps through 1.08 V); loop bench prints the DC loop gain, which the first cut had at 55 to 69 dB (doc/failures.md); the ff 85 C 1.08 V crossing is the corner ff_hot_lowvdd
   * - 10
     - The line limit applies with outputs anywhere from 0.2 to 0.7 V. With the diode load near 0.5 V the line bench misses the worst case at ss_cold, where an output at 0.7 V leaves the cascode 0.16 V at 1.08 V.
     - could hide a line_high miss
     - The line bench holds all outputs by sources at 0.2, 0.45 and 0.7 V, sweeps VDD from 1.32 to 1.08 V at each, and reports the largest change of any output in each range.
     - line bench, three corners
   * - 11
     - The mismatch figure had no defined sign. The sigma of a magnitude, or of the worst of four outputs, reads about 40% low, so a true pair sigma of 1.5% would pass.
     - could hide a mismatch_high miss
     - pair_mismatch_pct is the signed difference of the fixed pair IOUT1 and IOUT2 over their mean, in percent. The bench prints the four currents beside it.
     - match bench, 30 samples, three corners

The tail limiter
----------------

The limiter that removed the second DC state (doc/failures.md) changed the OTA's bias, so it was reviewed in the same way. Cases 12, 13 and 14 were found and fixed. Case 15 holds with margin and has no fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - With the limiter at 10 times the comparator leg, the latch state (gp low, vsense at VDD) is still stable in the low range at ff, 85 C and 1.08 V. A transient started there settles with a 6343% output error.
     - blocks accuracy_low and function at the crossing
     - The limiter is 5 times the leg at all times. The latch bench starts from the latch state at 1.08 V and at 1.32 V.
     - latch bench and the project row no_latch_low, three corners, each at 1.08 V and 1.32 V
   * - 13
     - The limiter is in series with the tail while the boost runs, so it caps the boosted tail and slows the wake at ss_cold.
     - costs margin on wake_high, wake_low
     - A second limiter finger of 15 times the leg (20 times in all) is switched in by yb while the boost runs, and y parks low in power-down so that the finger is on at release.
     - wake bench, both ranges, five corners, ss_cold_bcs (ss, -20 C, 1.08 V, bcs) among them
   * - 14
     - The boost lifts the tail at once after PD release, so the tail reaches 90% of its final current within a few nanoseconds whether or not the loop takes over. A start-up bench on the tail alone would pass a loop that never regulates.
     - could hide a bias_startup miss
     - Each start-up run also checks at its end that vsense is within 2% of VREF and the boost is off, and reports the run's whole length as its figure where either fails.
     - startup bench, three corners
   * - 15
     - In power-down the comparator gate ca is not parked and sits near 0 V. At release the load header lifts vc while ca is still low, so y kicks up before the comparator has tail current. If y rose far enough, yb would fall and end the boost and the wide limiter early.
     - margin only, on wake_high and wake_low
     - No fix. The kick peaks at 0.31 V (ss_cold) to 0.50 V (ss, -20 C, 1.32 V), and yb stays above 0.96 V, in a PD-release transient run once at tt, ss_cold, ff_hot and two 1.32 V cases (not a project bench). Parking ca at VDD would remove it.
     - wake bench, three corners

The first cut at the corners
----------------------------

The first cut was run at the crossings and under fixed-seed mismatch, and its waveforms were read node by node. Cases 16 to 22 were found and fixed, and two crossings became corners of the lock (ss_cold_bcs and ff_hot_lowvdd). The figures in the last column come from `signoff run signoff/framebias.toml` with the core extracted, at the five corners, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Phase margin below 60 degrees at ss_cold_bcs (58.7, 5 uA range) and at ff_hot and ff_hot_lowvdd (55.8 and 57.2, 0.5 uA range). The Miller zero g_mo/C_C costs atan(g_md/g_mo) of phase at any C_C, and a larger C_C or a smaller tail that bought the margin put wake_high over 2 us at ss_cold.
     - blocks pm_high, pm_low
     - RZ (rhigh, 30 kOhm at tt) in series with the Miller bank's gp-side plates moves the zero into the left half plane. Tail at 0.26 and 0.33 of I_ref (5 and 0.5 uA), C_CL 0.08 pF, VREF filter bypass sized as the set resistor's, C_f kept 5 to 10% slow at tt. The loop and line benches give per-range hints on tap1, gp, nd and the tail.
     - loop and step benches: 68.4 degrees (5 uA, ss_cold_bcs) and 67.1 degrees (0.5 uA, ff_hot), overshoot at most 2.2%; line bench now gives a value at ss_cold_bcs
   * - 17
     - A 100 mV supply step with 10 ns edges pulls vsense below the single trip (about 0.87 VREF) through C_C. The boost then fired while awake and moved the 5 uA outputs by 82% (ss_cold, from 1.08 V) and the 0.5 uA outputs by 855% (ff, -20 C, 1.32 V).
     - blocks use beside a switching supply
     - Comparator hysteresis: RD (rhigh, about 480 kOhm) in the source of the VREF-side device, shorted by MNHY while the boost runs. The boost ends at vsense 0.45 to 0.50 V and fires again only below 0.18 to 0.32 V.
     - supply bench (both ranges, both supply ends, both directions): no_boost_awake, the boost switch's peak current while awake, at most 20 nA (2.5 nA at ff_hot); supply_step_high and supply_step_low printed
   * - 18
     - The boost ended on vsense, which lags the output current through the Miller node. At release gp fell 0.36 V in 100 ns and pulled dref to -0.33 V through C_C, so the boost held gp 0.15 V past its final V_SG while the reference current recharged C_C. The outputs peaked at 1.8 to 2.4 times final (5 uA) and 8.3 to 12.3 times (0.5 uA), and a 0.5 uA wake drew 11 to 13 pC above the settled current.
     - costs wake charge
     - The boost regulates the output current. MTAP2 (a fifth of an array unit on gp) senses it, and MPB feeds nb ten times its shortfall from a target mirrored from the comparator leg by long-L devices, so the outputs stop near 1.5 times final.
     - wake bench: wake_peak_high and wake_peak_low at most 2 (1.50 and 1.67 worst), wake_charge_high and wake_charge_low printed (at most 1.3 and 4.1 pC)
   * - 19
     - Accuracy under mismatch was not shown. The OTA offset had a sigma of 2.84 mV (0.47% of VREF) and the low range a systematic offset of 0.3 to 0.43% from the load running at 2.4 times the array's current density.
     - costs the accuracy rows' margin before trim
     - Stacked input pair (two W 16u L 0.35u a side, 1.7 mV sigma), tail and load at the array's density. The output-to-reference mismatch of the array units, which run in weak inversion in the 0.5 uA range, still dominates, so both rows stay in signoff/pending with three recorded attempts.
     - selferror bench, rows self_error_high and self_error_low (30 samples, 3sigma, -2 to 2%, five corners): 2.31% and 4.56% at ss_cold, missed
   * - 20
     - The range ratio spread from 9.76 to 10.29 over 30 samples, because the rhigh unit (w 0.5u l 36.96u) has about 1.3% sigma and the 5 uA range uses one unit against ten. The systematic ratio was 9.937 at ff_hot, from the range-switched tail's load density.
     - costs the range_ratio row's margin
     - Unit w 1u l 81.07u (120.0 kOhm at tt, 4.4 times the area) in fb_rset, the VREF filter and the bench replica. The load density fix of case 19 removes the systematic error.
     - dc bench (9.981 worst); row range_ratio_spread, printed for the planned trim: 9.75 to 10.25
   * - 21
     - A boost armed once can leave the loop dead when VDD rises with PD low or PD falls while VREF is still near 0 V, because the comparator's leakage then disarms it.
     - blocks start-up in an ordinary power sequence
     - No latch. The boost fires whenever vsense is below the re-fire trip, which holds for a dead loop once VREF is valid, and MNY holds y low until the comparator has its tail current.
     - startup bench runs with VREF 20 us after PD release (both ranges), VREF ramping in after PD falls, and a 1 ms supply ramp with VREF at 0 V: start_any_order at most 10 us with the end check, and bias_startup
   * - 22
     - A RANGE edge while awake must re-settle within the wake limit of the new range. When RANGE rises, vsense falls to about 0.06 V and the 0.1 uA tail alone would take about 3 us at ss_cold.
     - breaks the range-change rule of the plan
     - A rise takes vsense below the re-fire trip, so the boost fires. A fall re-settles through the loop with a tail that shrinks with the current.
     - range bench: range_rise at most 2 us (0.88 us worst) and range_fall at most 10 us (6.34 us worst)

The core is drawn by layout/fb_core.tcl and judged on its own by signoff/framebias_core.toml (DRC, LVS, capacitance extraction and the core bench). The whole circuit's configuration simulates that extraction, so every row above is judged with the core's wiring. The worst phase margins are 68.0 and 66.9 degrees on the schematic with estimated wire loads and 68.4 and 67.1 degrees with the core extracted (loop bench), because the estimated loads were larger than the drawn wiring.

The model and the planted faults
--------------------------------

The specification asks for a model whose wake-up time agrees with the transistors within 20%, with its parameters from block benches at the same corner, and for planted faults that the checks must catch. The model bench (framebias/model_bench.py) runs its block benches and the transistor wake in one run at each corner. The cases below were met while the model was built, and the faults are the four [[fault]] entries.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A model with an ideal OTA mirror ran 13 to 15% slow in the 0.5 uA range, because the mirror diode starts from its park at VDD and lags the pair near balance.
     - blocks model_wake_low margin
     - The mirror diode is a node of the model, with its capacitance and slope taken from the admittance at nd.
     - model bench: model_wake_high at most 8.5% (ss_cold), model_wake_low at most 9.6% (ss_cold_bcs), five corners, core extracted
   * - 24
     - The block benches reach dref through the Kelvin sense switch (12 kOhm at tt, 40 kOhm at ss_cold), which made C_C read 24% low and C_L negative at ss_cold.
     - blocks the model's parameters
     - The switch is taken out of the measured two-port in impedance form, and the gate capacitance sweep holds the tap at 0 V, where the switch is below 2 kOhm.
     - tests/test_model_bench.py (known elements behind a 12 kOhm switch are recovered; with the switch left in, C_C reads low)
   * - 25
     - A slip in a circuit that the model takes as ideal goes unseen by the rows that the model's own parameters feed.
     - a fault must move a model figure
     - Planted fault cascode_bias_long: MNR drawn as a boost target finger (W 1u L 8u) starves the cascode gate pc, which the model takes as settled.
     - faults check on model_wake_high. The model bench on a patched copy read 22.0, 46.7 and 54.7% at tt, ff_hot_lowvdd and ff_hot (signoff sim). The first version of this fault (MNR at L 8u alone) read 25.4% on model_wake_low, and after the wake rework only 17.3%, so it was made an eighth of the current
   * - 26
     - A park switch gated by the wrong phase, a tail tap drawn at the wrong size and a hold switch drawn onto the wrong net must each be caught.
     - the faults check
     - Planted faults gp_park_wrong_phase, tail_tap_half_unit and hold_switch_on_vref_f.
     - faults check: function_tt 99.999%, overshoot_low 14.5% at ff_hot, LVS of framebias_core

The drawn core under mismatch and at both supply ends
-----------------------------------------------------

The design with the core drawn was run once outside CI under fixed-seed mismatch, at the crossings and at ss, -20 C, 1.32 V with wcs passives, and its waveforms were read node by node. Cases 27 to 32 came from that run. The figures in the last column come from `signoff run signoff/framebias.toml` with the core extracted, at the five corners unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The 0.5 uA wake spread under mismatch. Ten samples at ss_cold gave 6.58 to 9.87 us, about 10.7 us at mean plus 3 sigma. The slow samples had a boost that ramped slowest and stopped lowest, and after the trip the outputs held 1.2 to 1.27 times final for 0.5 to 1.5 us. The regulator's mirror diode MPD was W 0.3u L 0.3u, and its gain of about 2.4 left the regulated level soft.
     - blocks wake_low over mismatch
     - Regulator mirror MPD W 1u L 1u against MPB W 20u L 1u (gain 20), target devices built from W 1u L 8u fingers, and MA W 3u so the boost ends near 0.9 VREF, which shortens the plateau after the trip.
     - wake bench, 30 samples at ss_cold, rows wake_high_mismatch and wake_low_mismatch (3sigma): 1.48 us and 8.43 us against 2 and 10 us. ss_cold is the slowest corner of both wake rows at both supply ends
   * - 28
     - The self-error rows stood as out of reach on attempts at the input pair, while the records named the array's output-to-reference error as the main term and the set-resistor trim as the route, which corrects only what the outputs share.
     - could hide a reachable row
     - A fourth attempt on the array: units of L 6.4u meet self_error_high at ss_cold and cut self_error_low to 2.76%, at the cost of 2 pF more on gp, 19 dB of loop gain and 0.45 and 1.2 us of wake. They were not kept. The records and the pending reason say what a trim does and does not correct.
     - selferror bench, 30 samples at the five corners: self_error_high -1.53 to 1.68% (met, in a new draw of the fixed seeds), self_error_low 3.31% (missed, in signoff/pending with four records)
   * - 29
     - The start-up row measured the tail and printed 0 us at ss_cold with VREF arriving 20 us after PD release, while the 0.5 uA outputs reached 1% of final only 10.8 us after VREF, behind the 1.2 MOhm filter. The 1 ms supply ramp had the same flaw.
     - blocks start-up in an ordinary power sequence
     - MFBYPBN and MFBYPBP bypass units 2 to 10 of the VREF filter while the boost runs, so vref_f follows VREF through one unit until the trip.
     - startup bench, every output to 1% from VREF valid or the ramp's end: late_vref_high 1.71 us (limit 2), late_vref_low 7.45 us, vref_ramp_settle 1.45 us, supply_ramp_settle 3.56 us and supply_ramp_1ms_settle 5.43 us (limit 10)
   * - 30
     - The boost target followed the supply, (VDD - V_GS)/R_L from the comparator leg. At ss, -20 C, 1.32 V, wcs the wake peaked at 1.99 times final (0.5 uA) and 1.89 (5 uA) against 2.
     - blocks wake_peak_low under mismatch
     - The target has its own leg: a small NMOS pair and PMOS mirror hold VREF across RT (rhigh, about 600 kOhm), and long-L copies of that current set the target, so it scales with VREF/R and not with VDD.
     - wake bench at 1.08 and 1.32 V at each corner's process and temperature: peaks at most 1.64 and 1.75 (limit 2), wake at most 1.36 and 7.45 us
   * - 31
     - dref fell to -0.353 V at release through the Miller bank, which put 1.673 V from drain to bulk across the reference cascode and the PMOS switches on dref, and 1.625 V from gate to drain across M1, against the kit's 1.6 V.
     - costs reliability on every wake
     - MDCL (NMOS W 3u L 1u, gate nsu, drain pd_b) sources into dref while it is below ground. It is off by about 0.6 V at regulation and has no supply in power-down.
     - wake bench at both supply ends: device_voltage at most 1.42 V (limit 1.6), dref_least -0.031 V printed; accuracy_low 0.18% and pd_current 41 nA at ff_hot
   * - 32
     - The 0.5 uA range missed the technique's Q window (0.38 to 0.51), because the bank added C_CL in the range where the rule asks for less capacitance.
     - the technique did not hold in one range
     - C_CH 1.65 pF always in, C_CL 0.35 pF added in the 5 uA range and shorted to gpc in the 0.5 uA range, C_GP 1 pF from gp to VDD so that C_C can stay large enough for phase margin at ff_hot, and C_F2 on the filter's first tap for the 5 uA range.
     - model bench: q_high 0.54 to 0.66 and q_low 0.53 to 0.65 (limits 0.5 to 0.707); loop bench: pm_high 67.1 and pm_low 61.6 degrees at worst

The whole macro
---------------

The review of the drawn core found two gaps that only the whole macro closes: the wiring between the blocks was never extracted, and the model's noise left out flicker. Case 34 is the first. Case 33 is the second, and it turned out to be the model's loop shaping as much as the missing flicker. The figures in the last column come from `signoff run signoff/framebias.toml` with every block extracted, and from `signoff run signoff/framebias_macro.toml` with the macro extracted whole.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The model's output noise was white only and read 0.78 nA rms at tt against 2.14 nA from the noise bench. It let the loop suppress the array unit's noise below the loop bandwidth, while the output unit is outside the loop and the reference unit's noise reaches the output through gp. Both units' flicker, a third of their noise power in the band, was left out.
     - the model's noise figure could not be used
     - The model adds the output unit's drain-current noise unchanged, the reference unit's and the set resistor's through the closed loop from dref, and the OTA's input noise through the loop from gp, each a white floor plus a 1/f part fitted to a block .noise run at the corner (benches/model/noise.sp).
     - model bench beside its own transistor .noise run: row model_noise_high (0.8 to 1.25) at 1.002 to 1.011 over the five corners
   * - 34
     - Only the core was drawn. gp, nb, pc, y and the control nets ran from the core to fb_bias and fb_pd without any extracted wiring, and gp already carried 80 fF of core wiring, so whatever the top added went into C_1, which the wake at ss_cold and the phase margin pay for. A first macro that ran every port lane to the blocks' bottom edges added 14 to 51 fF to each port net of the core and took wake_peak_low_supply_ends to 2.34 (ss_cold, 1.32 V) and overshoot_high to 5.14% (ff_hot).
     - could hide a wake_high miss
     - fb_bias and fb_pd drawn in the core's style, and the macro assembled with the three margins facing one vertical channel, one Metal4 track a net and short Metal5 stubs to the blocks' lanes. The top adds 7 to 18 fF a net (gp 121 fF in all).
     - framebias_macro: macro_wake_high 0.998, 1.464 and 0.729 us at tt, ss_cold and ff_hot (limit 2), DRC, LVS and LEF clean, SIGNOFF PASS; framebias.toml with fb_core, fb_bias and fb_pd extracted: wake_high 1.40 us, overshoot_high 4.07%, wake_peak_low_supply_ends 1.75

Resistor trim
-------------

The plan's trim section was read before any trim was built, and rows 25 to 29 of that reading are cases 35 to 39 here. Case 40 came from a run of the landed design outside CI. The figures in the last column come from the clean-clone CI run's `signoff run signoff/framebias.toml` with every block extracted and the trim pins at VSS unless a bench runs at a searched code. The trim rows run at 27 C (at = {temp = 27}) with each corner's process, supply and passives.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - The boost target is VREF over RT in fb_bias. Untrimmed, it stays put while the search raises the set resistance by up to 1.34 at a bcs corner, so the target becomes 2.0 times the final current and the wake peaks at about 2.2 (5 uA) and 2.35 (0.5 uA). At the wcs code it falls to 1.2 times final and slows the ss_cold wake.
     - blocks the wake-peak rows at the searched code
     - RT's grounded end carries bits 2 to 5 of the active range's code: segments of 9.06, 18.22 and 37 um and the two 37 um units of RT itself, each shorted by two series NMOS pairs (rng with the 5 uA bit, rng_b with the 0.5 uA bit). The two bits left out put the target up to 3.7% high, and at ff_hot_lowvdd's code the 0.5 uA peak read 2.003 at 1.32 V. A fixed piece RTF of 1.5 LSB below the bit 2 segment now centres that error, so the target stays within 1.9%. Code 0 is the old RT with RTF added, so its target is 1.9% lower.
     - trim_wake bench at each corner's searched code at 1.08 and 1.32 V: wake 1.62 and 6.91 us, peaks 1.76 and 1.984 (limit 2); at codes -32 and 31 at tt: peaks 1.69 and 1.93
   * - 36
     - The VREF filter's C_f is not trimmed, so at the bcs code R (C_L + C_C) is 1.34 times R_f C_f and the step overshoots by 10 to 24%.
     - blocks the overshoot rows at every bcs corner's searched code
     - A binary MIM bank for each range on vref_f, bottom plates to VSS through a range switch and a bit switch in series, LSB 1.24% of that range's C_f. An off plate floats and keeps its charge, so a code change does not kick vref_f. One shared bank moved the 0.5 uA range's C_f 25% too far (5.25% overshoot at code -32, doc/failures.md).
     - trim_step bench at each corner's searched code: overshoot 4.04% and 0.03%; at the code ends at tt 0.13% and 0.003%; trim_change bench: re-settling after a -32 to 31 step while awake 1.83 us (5 uA) and 8.55 us (0.5 uA)
   * - 37
     - Five bits of about 2% leave a residual that a 3-sigma row reads at 1.53 to 1.70% although no sample is beyond 1%.
     - fails the trimmed-accuracy row when the trim works as designed
     - Six bits a range. The LSB is 1485 ohm (5 uA) and 14.85 kOhm (0.5 uA), and bits 0 to 2 of the 5 uA range are pieces of one 3.91 um unit so that their ends scale as the string's. The top segment is 0.4 LSB short, which keeps the steps at the least-resistance end under 2.1%. The rows hold every sample.
     - trim bench: residual -0.68 to 0.12% and -0.10 to 0.00% at the five corners, -0.56 to 0.98% and -0.63 to 0.60% over 30 samples at tt; steps 0.63 to 2.00 % (5 uA) and 0.63 to 1.99 % (0.5 uA); codes -32 and 31 give 0.609 and 1.382 times the design resistance
   * - 38
     - Two independent searches lose the range ratio by up to a whole step, and with the 5 uA segments left in the 0.5 uA path, equal end codes give 9.70 and 10.28.
     - leaves the ratio spread that case 20 handed to the trim
     - The 5 uA trim is shorted in the 0.5 uA range (a W 6u switch at its ends), and the 0.5 uA trim lies between the upper units and tap1, where the 5 uA range's bypass leaves it out. The 0.5 uA code is searched against a tenth of the trimmed 5 uA current.
     - trim bench: trimmed ratio 10.000 to 10.010 at the five corners and 9.941 to 10.063 over 30 samples at tt; equal end codes 9.993 to 10.018
   * - 39
     - With the pins at 0 the 5 uA range ran at 0.77 of R, 30% high.
     - an unprogrammed part runs 30% high
     - Two's complement with the sign bit as the inverted MSB: at code 0 only the top segment is in, and the string is the design value. Every locked bench ties the twelve pins to VSS.
     - dc and sequence benches with the pins at VSS: accuracy 0.43% and 0.35%, range ratio 9.993 to 10.013, whole sequence 0.42%
   * - 40
     - A first operating point with VREF at 0 V and PD high stopped with "timestep too small" at ss, -20 C, 1.32 V, wcs, and at 20 of 324 points of a grid around it.
     - blocks a user's top-level simulation at one corner
     - In that state the boost-target mirror gate ga had no path but leakage. A PMOS (W 1u L 0.3u, gate pd_b) parks it at VDD in power-down, which also turns the mirror fully off.
     - coldstart bench at the five corners at 1.08 and 1.32 V: outputs within 0.56% of VREF/R, settled 1.93 us and 8.00 us after VREF arrives, 63.3 nA at that first operating point; pd_current 62.6 nA at ff_hot. Both read about 165 nA while the trim switch gates of code 0 sat at VDD in power-down. Each gate is now a NOR of its bit and its range's disable, so it sits at VSS in power-down and in the other range (doc/failures.md)

   * - 41
     - At PD rising while awake, the inactive range's floating trim-driver header fell 0.56 V below VSS through 19 fF: 1.88 V on sg13_lv devices.
     - exceeds 1.6 V
     - Pull-down NMOS on each header; fb_bias's vt header removed.
     - duty bench
   * - 42
     - A boost sink's N+ strip lay 25 um from a substrate tie; the kit's deck flags only an area wholly out of reach.
     - breaks LU.b
     - MNCEH drawn in three parts, each after a tie.
     - layout/check_rules.py on every part of N+, in make layout; fault boost_sink_one_strip
