# Self error, attempt 3: input pair of eight times the area

An exploration run, not kept in the design, gave each side of the pair two W 32u L 0.35u devices in series (schematic, 30 fixed-seed samples, a different draw order from attempt 2). The offset sigma fell to 1.1 mV, and the worst figures moved only a little:

| Row | Worst | Attempt 2 in the same draw order | Corner |
|---|---|---|---|
| self_error_high | 2.15% | 2.22% | ss_cold |
| self_error_low | 4.14% | 4.18% | ss_cold |

With the OTA's share below 0.2% sigma, the array's output-to-reference error alone puts 3 sigma near 2% in the 5 uA range and at 3 to 4% in the 0.5 uA range. A larger pair cannot close the rows. Larger array units (about twice the area in the 5 uA range, more in the 0.5 uA range) would raise C_1 on gp, which wake_high at ss_cold and the phase margin pay for, and a higher inversion level in the 0.5 uA range would cost the headroom that the 5 uA range needs at ss_cold with an output at 0.7 V. The planned resistor trim is the route to these rows.
