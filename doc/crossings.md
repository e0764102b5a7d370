# Crossings of the specification's ranges

The specification's three corners move the resistor and bipolar corners together with the
MOS corner. `make crossings` runs the block benches once more, outside CI, at two corners
that cross them, and the trim bench at both ends of the threshold range
(benches/crossings/wavetherm_crossings.toml). Every figure below is from the extracted core
with the other blocks as schematic, made by the benches of `make crossings` on this machine
(each through `signoff sim`, one run folder each). They ran before each op-amp's zero
resistor was split into two rppd halves of the same total length, a change that keeps its
value, and the headroom runs came after it. The comparator figures come from the run of
`make crossings`, before the comparator bench took the longer operating-point fallback, and
a later run of that bench at ss_cold_res_low failed in its operating point.

| Corner | MOS | Supply | Temperature | rppd | hbt | cap | VTH |
|---|---|---|---|---|---|---|---|
| ss_cold_res_low | ss | 3.0 V | -40 C | bcs (-10 %) | wcs (IS -26 %) | wcs | 1.0 V |
| ff_hot_res_high | ff | 3.0 V | 125 C | wcs (+10 %) | bcs (IS +26 %) | bcs | 1.0 V |
| ss_cold_vth_high | ss | 3.0 V | -40 C | wcs | wcs | wcs | 1.1 V |
| ff_hot_vth_low | ff | 3.6 V | 125 C | bcs | bcs | bcs | 0.8 V |

The trim bench always runs at -40, 27 and 125 C. The corner's temperature applies to the
other benches.

## Process crossings

| Bench | Figure | ss_cold_res_low | ff_hot_res_high | Limit |
|---|---|---|---|---|
| trim | trimmed error, no mismatch | 2.07 C (at 125 C) | 1.92 C (at 125 C) | 3 C |
| trim | worst mismatch sample | -2.31 C | +2.70 C | 3 C |
| startup | settled, mu within 0.1 C and period within 2 % | 23.2 us | 25.5 us | 100 us |
| loop_ptat | phase margin | 85.5 deg | 74.4 deg | 55 deg |
| loop_vbe | phase margin | 75.7 deg | 73.2 deg | 55 deg |
| comparator | dead time (slowest rise plus fall), at the bias wt_bias gives | 9.7 ns (1.75 uA) | 9.0 ns (2.45 uA) | |
| trim | 10 mismatch samples at -40 C, mean / sigma | +0.97 / 0.39 C | -1.10 / 0.40 C | |
| trim | 10 mismatch samples at 125 C, mean / sigma | -1.85 / 0.29 C | +2.15 / 0.33 C | |
| control | reset hold | 14.0 ns | 15.2 ns | 10 ns or more |
| headroom | smallest saturation margin | 335 mV | 457 mV | 150 mV |

Every block works at both crossings, and every mismatch sample holds 3 C. The trimmed error
at the crossings is the largest seen in any run, as the error budget predicts, because the
kit's IS and rppd shifts move VBE in proportion to absolute temperature and an offset trim
cannot remove that. The mismatch spread is close to the one at the locked corners.

## Ends of the threshold range

| Corner | Period at -40 / 27 / 125 C | Trimmed error, no mismatch |
|---|---|---|
| ss_cold_vth_high (1.1 V) | 18.6 / 16.7 / 16.4 us | 0.96 C |
| ff_hot_vth_low (0.8 V) | 9.3 / 8.3 / 8.2 us | 0.68 C |

The longest period, 18.6 us, stays inside the counter's window of 5 to 40 us per period, and
the trim transient (settled from 45 us, stopped at 105 us) still holds the wait for a rising
edge and two whole periods. The shortest, 8.2 us, is the period that the counter's
quantization bound assumes.

## Threshold missing

`make missing-threshold` runs the whole sensor with VTH held at 0 V and replays DOUT into
the counter. The comparator then stays high, so the level-sensitive reset holds the ramp and
DOUT stays high (1.2 V) instead of toggling at MHz. After its reset is released the counter
gives no valid pulse and sets error on its time-out, which is the behaviour the counter
testbench also checks with a stuck and a too-fast DOUT.

## Crossed corners against the error budget

The transistors hold 3 C at both crossings in every sample, but the error budget still
totals more than 3 C there, so crossed_corners stays in signoff/pending. The budget adds its
systematic terms linearly and its random terms as 3 sigma on top of the process term, which
alone is 2.17 K at hbt wcs with res bcs.

| Attempt | Change | Budget at the crossings | Transistors at the crossings |
|---|---|---|---|
| 1 | first circuit: 2 x 16 units, 1296 um2 pair, 600 um2 loads, 0.2 % dead-time allowance | 3.77 K and 3.40 K | 2.14 C and 1.85 C, no mismatch |
| 2 | 1176 um2 loads at W/L 0.24, cascodes biased from ground, own compensation per loop, ratios and dead time from block runs, counter bound at 200 MHz | 3.89 K and 3.38 K | worst sample 2.31 C and 2.70 C |

In the second attempt the budget's random total agrees with the samples (1.00 K and 1.03 K
against 3 sigma of 1.18 C and 1.19 C at the crossings, and within 0.02 K at the three locked
corners), and its process term with the trim bench without mismatch (2.22 K against 2.07 C,
1.84 K against 1.92 C). The excess comes from adding the locked-phase counter bound (0.44 K
and 0.35 K) and the other systematic terms linearly on top. A third attempt has not been made. Shrinking the random terms further costs area in the
bipolar array and the op-amp 1 pair, which are drawn now.
