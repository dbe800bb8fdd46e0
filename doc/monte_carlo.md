# Monte Carlo of the search and trim benches

Written by benches/mc_report.py from `make mc` at commit 529c877.

300 mismatch samples at tt, 27 C and 3.3 V, on the schematic.

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| Code 8 frequency, before trim (MHz) | 19.741 | 1.188 | 16.005 | 23.004 |
| Frequency after the search (MHz) | 20.019 | 0.225 | 19.387 | 20.666 |
| Trim step, all 15 of each sample (%) | 4.057 | 0.677 | -0.004 | 8.453 |

| Code chosen | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Samples | 0 | 0 | 0 | 0 | 1 | 7 | 23 | 49 | 76 | 79 | 43 | 17 | 4 | 1 | 0 | 0 |

| Limit | Samples that miss |
|---|---|
| Frequency after the search, 19 to 21 MHz | 0 |
| Every step at least 0.5% | 2 (samples 248, 269) |
| Every step at most 8% | 2 (samples 251, 253) |

The step with the widest spread is code 7 to 8.
