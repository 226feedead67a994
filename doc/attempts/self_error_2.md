# Self error, attempt 2: stacked input pair of four times the area

Each side of the input pair became two W 16u L 0.35u devices in series, with the tail and the PMOS load set to the array's current density. The offset sigma fell to 1.7 mV (0.28% of VREF). The selferror bench (30 fixed-seed samples at each of the five corners) gave:

| Row | Worst, schematic | Worst, core extracted | Corner |
|---|---|---|---|
| self_error_high | 2.37% | 2.31% | ss_cold |
| self_error_low | 4.42% | 4.56% | ss_cold |

The rest of the spread is the output-to-reference mismatch of the array units: 0.5 to 0.7% sigma in the 5 uA range and 0.9 to 1.4% in the 0.5 uA range, where the units run in weak inversion. This is the design as it stands.
