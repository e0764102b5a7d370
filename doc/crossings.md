# Crossings of the specification's ranges

The specification's three corners move the resistor and bipolar corners together with the
MOS corner. `make crossings` runs the block benches once more, outside CI, at two corners
that cross them (benches/crossings/wavetherm_crossings.toml). All figures are from the
schematic, made by `make crossings` on this machine, with no mismatch.

| Corner | MOS | Supply | Temperature | rppd | hbt | cap |
|---|---|---|---|---|---|---|
| ss_cold_res_low | ss | 3.0 V | -40 C | bcs (-10 %) | wcs (IS -26 %) | wcs |
| ff_hot_res_high | ff | 3.0 V | 125 C | wcs (+10 %) | bcs (IS +26 %) | bcs |

The trim bench always runs at -40, 27 and 125 C. The corner's temperature applies to the
other benches.

| Bench | Figure | ss_cold_res_low | ff_hot_res_high | Limit |
|---|---|---|---|---|
| trim | worst trimmed error | 2.14 C (at 125 C) | 1.85 C (at 125 C) | 3 C |
| startup | core settled | 40.9 us | 36.3 us | 100 us |
| startup | first full period | 9.9 us | 11.6 us | 100 us |
| loop_ptat | phase margin | 119.2 deg | 113.9 deg | 55 deg |
| loop_vbe | phase margin | 73.5 deg | 74.5 deg | 55 deg |
| comparator | dead time (slowest rise plus fall) | 8.9 ns | 10.4 ns | |
| control | reset hold | 14.0 ns | 15.2 ns | 10 ns or more |

Every block works at both crossings. The trimmed error at the crossings is the largest seen
in any run, as the error budget predicts (2.17 C and 1.80 C for the process term alone). It
stays within 3 C without mismatch. With the budget's random and dead-time allocations on
top, the crossed corners reach 3.8 C and 3.4 C, which is why they stand in signoff/pending.
The trim bench has not been run with mismatch samples at the crossings yet.
