Design review
=============

The plan was reviewed before any design work by readers who had only the specification and the plan. Each finding below was worked as a concrete case, and the plan was fixed before the first cut. Cases 10 and 11 come from a second reading of the plan, after the first cut existed. No limit was eased for any of them. The last column names the bench or run that covers the case. A bench at three corners means the tt, ss_cold and ff_hot corners of signoff/framebias.limits.toml. The corner crossings that the plan lists have not been run yet.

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
     - wake bench, both ranges, three corners; the ss -20 C 1.08 V bcs crossing is not run yet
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
     - power bench at ff_hot; the ff 85 C 1.32 V wcs crossing is not run yet
   * - 9
     - At ff, 85 C, 1.08 V a long-L input pair lifts the tail node to about 0.5 V and leaves the VREF-side device 0.13 V of V_DS. Loop gain falls to about 200, and the current moves by about 0.5% over the supply.
     - costs margin on line_high and accuracy
     - Input pair at L = 0.35 um (Vth near 0.3 V). The accuracy budget asks for a loop gain above 1000 at every corner and supply.
     - line bench at ff_hot (it sweeps through 1.08 V); loop bench prints the DC loop gain, which the first cut has at 55 to 69 dB (doc/failures.md); the ff 85 C 1.08 V crossing is not run yet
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
     - wake bench, both ranges, three corners; the ss -20 C 1.08 V bcs crossing is not run yet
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
