# Self error, attempt 4: array units of twice the gate length

This attempt went after the term that attempts 2 and 3 left, the mismatch of each output unit against the reference unit. Every half of every array unit and dummy went from W 7u L 3.2u to W 7u L 6.4u, and the two taps on gp in fb_bias (MTAP and MTAP2) went to L 6.4u with them, so the tail and boost ratios held. The unit's area doubles and its inversion level doubles, which lowers g_m/I_D in both ranges. It was an exploration run on the schematic at ss_cold, the corner where both rows are worst, against the design as it stands in the same draw of 30 fixed-seed samples.

| Figure at ss_cold (schematic) | Units L 3.2u | Units L 6.4u |
|---|---|---|
| self_error_high, mean plus and minus 3 sigma | -1.99 to 2.37% | -1.51 to 1.31% |
| self_error_low, mean plus and minus 3 sigma | -3.73 to 4.42% | -2.44 to 2.76% |
| C_1 on gp, 5 uA range (model bench) | 2.8 pF | 4.8 pF |
| C_1 on gp, 0.5 uA range (model bench) | 1.2 pF | 2.8 pF |
| DC loop gain, 5 uA range (model bench) | 67.0 dB | 48.4 dB |
| Phase margin, 5 uA and 0.5 uA (model bench) | 80.7, 77.5 deg | 67.7, 68.1 deg |
| wake_high (wake bench) | 1.17 us | 1.62 us |
| wake_low (wake bench) | 7.58 us | 8.79 us |

The longer units meet self_error_high and cut self_error_low by a third, but they are not kept. The wake gets 0.45 us slower in the 5 uA range and 1.2 us slower in the 0.5 uA range, where mean plus 3 sigma over mismatch already stood near the 10 us limit. The loop gain in the 5 uA range falls by 19 dB. The longer unit needs about 60 mV more of V_SG, so gp settles at 0.49 V against 0.54 V at ss_cold and 1.08 V, which leaves the input device on the gp side (gate at 0.6 V) near triode and raises the conductance at gp from 55 nS to 350 nS (model bench). The 0.5 uA row would need about twice this area again.

A trim of the set resistor would correct only what the four outputs share: the OTA offset, the reference unit's own deviation and the resistor's value. It would not correct one output against another. That part is the output-to-output mismatch, about 0.46% sigma for one output against the mean of the outputs in the 5 uA range at ss_cold (mismatch_high reads 0.65% for a pair), so a trimmed 5 uA output would still spread by about 1.4% at 3 sigma, and more in the 0.5 uA range where the units run in weak inversion.
