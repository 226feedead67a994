# Self error, attempt 1: first cut's input pair

The OTA's input pair was one W 8u L 0.35u device a side. The selferror bench (30 fixed-seed samples, schematic, tt and ss_cold only) gave an offset sigma of 2.9 mV and these worst figures of mean plus and minus 3 sigma against the -2 to 2% of the rows:

| Row | Worst | Corner |
|---|---|---|
| self_error_high | -2.27% | ss_cold |
| self_error_low | -3.37 to 3.17% | ss_cold |

The offset alone was 0.48% of VREF, so the pair was made larger (attempt 2).
