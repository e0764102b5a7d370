# Crossings of the specification's ranges

The specification's three corners move the resistor and bipolar corners together with the
MOS corner. `make crossings` runs the block benches once more, outside CI, at two corners
that cross them, and the trim bench at both ends of the threshold range
(benches/crossings/wavetherm_crossings.toml). Every figure below is from the extracted core
with the other blocks as schematic, made by the benches of `make crossings` on this machine
(each through `signoff sim`, one run folder each). The trim, comparator and control runs
were repeated with the present comparator (resistor loads on its first stage, commit
88b3913's cells). The startup, loop and headroom runs are from the earlier run of
`make crossings`, with the earlier comparator, before each op-amp's zero resistor was split
into two rppd halves of the same total length (the headroom runs came after that split).
The two-point rows come from the trim runs with the benches of commit df8d13e, which print
the two-point trim in the ratio domain beside the offset-trim figures and repeat those
exactly. They were made by `signoff sim benches/crossings/wavetherm_crossings.toml trim
--corner CORNER --samples 10` at the process crossings and with `--samples 0` at the ends of
the threshold range.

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
| trim | worst mismatch sample | -2.42 C | +2.60 C | 3 C |
| trim | 10 mismatch samples at -40 C, mean / sigma | +1.04 / 0.33 C | -1.02 / 0.33 C | |
| trim | 10 mismatch samples at 125 C, mean / sigma | -1.93 / 0.32 C | +2.05 / 0.36 C | |
| trim | two-point error at -40 C, no mismatch | +0.08 C | +0.10 C | 0.5 C |
| trim | two-point error, worst mismatch sample | +0.22 C | +0.25 C | 0.5 C |
| trim | two-point error, 10 mismatch samples at -40 C, mean / sigma | +0.03 / 0.13 C | +0.05 / 0.13 C | |
| trim | supply current at -40 / 27 / 125 C, no mismatch | 58.5 / 72.3 / 92.4 uA | 47.9 / 59.2 / 75.5 uA | |
| comparator | dead time (slowest rise plus fall), worse of VTH 0.8 and 1.1 V | 10.05 ns | 8.99 ns | |
| comparator | switching swing, larger of VTH 0.8 and 1.1 V | 31.3 mV | 30.9 mV | 50 mV |
| control | reset hold | 13.96 ns | 15.17 ns | 10 ns or more |
| startup | settled, mu within 0.1 C and period within 2 % (earlier comparator) | 23.2 us | 25.5 us | 100 us |
| loop_ptat | phase margin (earlier comparator) | 85.5 deg | 74.4 deg | 55 deg |
| loop_vbe | phase margin (earlier comparator) | 75.7 deg | 73.2 deg | 55 deg |
| headroom | smallest saturation margin (earlier comparator) | 335 mV | 457 mV | 150 mV |

Every block works at both crossings, and every mismatch sample holds 3 C. The trimmed error
at the crossings is the largest seen in any run, as the error budget predicts, because the
kit's IS and rppd shifts move VBE in proportion to absolute temperature and an offset trim
cannot remove that. The mismatch spread is close to the one at the locked corners.

The two-point trim in the ratio domain removes that shift, which adds a constant to
X = t_PTAT/t_VBE. After that trim the error at -40 C is at most 0.25 C in every sample at both
crossings, against 0.23 to 0.24 C at the locked corners in the same kind of run, and the
samples spread with the same sigma of 0.13 C.

## Ends of the threshold range

| Corner | Period at -40 / 27 / 125 C | Trimmed error, no mismatch | Two-point error at -40 C, no mismatch |
|---|---|---|---|
| ss_cold_vth_high (1.1 V) | 18.6 / 16.6 / 16.3 us | 0.95 C | +0.08 C |
| ff_hot_vth_low (0.8 V) | 9.2 / 8.3 / 8.2 us | 0.70 C | +0.11 C |

With the present comparator the comparator bench at these two corners gives a switching
swing of 26.9 mV and 39.0 mV and a dead time of 11.24 ns and 8.16 ns, and the control
bench a reset hold of 16.59 ns and 12.52 ns. The longest period, 18.6 us, stays inside the
counter's window of 6.5 to 22 us per period, and its longest phase, 0.68 of it, under the
15 us time-out. The trim transient (settled from 45 us, stopped at 85 us) still holds the
wait for a rising edge and one whole period. The shortest, 8.2 us, is the period that the
counter's quantization bound assumes.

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

The trim runs repeated with the present comparator give worst samples of 2.42 C and 2.60 C.
The budget was not rerun with that comparator, whose dead time moved by less than 0.3 ns.

In the second attempt the budget's random total agrees with the samples (1.00 K and 1.03 K
against 3 sigma of 1.18 C and 1.19 C at the crossings, and within 0.02 K at the three locked
corners), and its process term with the trim bench without mismatch (2.22 K against 2.07 C,
1.84 K against 1.92 C). The excess comes from adding the locked-phase counter bound (0.44 K
and 0.35 K) and the other systematic terms linearly on top. A third attempt has not been made. Shrinking the random terms further costs area in the
bipolar array and the op-amp 1 pair, which are drawn now. The error budget's two-point section
(`make budget`) gives 0.55 and 0.56 K at the two crossings from DOUT edge times, almost all of
it op-amp 1's offset at 3 sigma, against worst samples of 0.22 and 0.25 C above.
