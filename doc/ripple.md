# Supply ripple

A PMIC's own switchers put ripple of some tens of millivolts on its supplies, and the reading
must hold under it. `make ripple` runs the whole sensor in transistors at typical, 27 C, on
VDD = 3.3 V with a 50 mV peak sine in series with the supply, and reads each run's DOUT over
one conversion of 64 whole periods, the counter's default. The runs are corners of
benches/ripple/wavetherm_ripple.toml, each its own `signoff sim` run folder under
build/ripple/, so they run in parallel with `make -j2 ripple`. The bench, benches/ripple.py,
is the one that the supply_ripple row runs at 1 MHz over 10 periods, under a bench name of its
own here, so that the row's limit does not judge these runs.

## Reading

Every run settles from 45 us, as the other whole-sensor transients do. From 100 us on the
ripple is added, starting from zero and rising. The first 64 whole periods whose rising edge
comes at or after that start are read from DOUT edge times and pooled, as the counter pools
them, and the average shift is that reading against the settled periods from 45 us to the
ripple's start (four at typical). The worst single period is each period's own reading against
the same settled one. The ripple starts at 100 us so that two settled periods fit before it at
ss_cold and -40 C, where a period is about 17.6 us.

Each run pauses at the ripple's start, takes the settled period from DOUT and then runs on
until the 64th period has closed, so it is about 100 us + 65 periods long whatever the
period. A period that is less than half or more than twice the settled one stops the bench,
because an edge is then missing or extra.

## The oscillator's own frequency

At the oscillator's own frequency the ripple keeps its phase against DOUT, so a conversion's
average is one period's error. That error vanishes at some phase whatever the coupling, so one
run could pass blind. The case is therefore the worst of four runs with the phase stepped by
90 degrees. Each run first simulates the sensor without ripple up to its first rising edge
after 100 us, takes the mean of its settled periods as the ripple's period and that edge as
its reference, and then runs again with the ripple started at the edge plus the phase's
fraction of a period. Both runs are the same up to that time, so the edge is the second run's
too. With phase p, the ripple therefore stands at -50 mV sin(p) at each rising edge as long as
the period stays at its settled value.

## Results

`make -j4 ripple` on the cells of commit f5f207f, whose op-amps drive each gate line as a
current into a diode to VDD, with the benches of commit 7d971d0, gave the figures below, with
the drawn core simulated from its extraction and the other blocks as schematic with estimated
wire loads. The CPU time is that of each run's ngspice as the bench prints it, with the first
run of the own-frequency cases included.

| Run | Ripple | Phase | Periods | Average shift | Worst single period | CPU |
|---|---|---|---|---|---|---|
| tt_10khz | 10 kHz | 0 deg | 64 | +0.0003 C | -0.040 C | 683 s |
| tt_100khz | 100 kHz | 0 deg | 64 | -0.0013 C | -0.080 C | 676 s |
| tt_1mhz | 1 MHz | 0 deg | 64 | +0.0002 C | +0.003 C | 678 s |
| tt_5mhz | 5 MHz | 0 deg | 64 | -0.0022 C | -0.034 C | 868 s |
| tt_own_0deg | 79.29 kHz | 0 deg | 64 | -0.096 C (worst of four) | -0.096 C | 839 s |
| tt_own_90deg | 79.29 kHz | 90 deg | 64 | +0.011 C | +0.013 C | 845 s |
| tt_own_180deg | 79.29 kHz | 180 deg | 64 | +0.095 C | +0.096 C | 816 s |
| tt_own_270deg | 79.29 kHz | 270 deg | 64 | -0.009 C | -0.018 C | 829 s |

Every average holds 0.25 C, and so does every single period. At the oscillator's own frequency
the ripple keeps its phase against DOUT (mean periods 12.609 to 12.616 us against 12.612 us
settled), and the average follows the phase as cos(phase) would, largest at 0 and 180 deg.

With the landed op-amps, whose Miller capacitors ran from first-stage nodes set from VSS to the
gate lines, `make -j2 ripple` on commit 7d971d0 gave these figures from the same benches:

| Run | Ripple | Phase | Periods | Average shift | Worst single period | CPU |
|---|---|---|---|---|---|---|
| tt_10khz | 10 kHz | 0 deg | 64 | -0.060 C | -5.33 C | 676 s |
| tt_100khz | 100 kHz | 0 deg | 64 | +0.272 C | +17.18 C | 686 s |
| tt_1mhz | 1 MHz | 0 deg | 64 | -0.999 C | -2.33 C | 824 s |
| tt_5mhz | 5 MHz | 0 deg | 64 | -0.042 C | -0.13 C | 1082 s |
| tt_own_0deg | 79.28 kHz | 0 deg | 64 | +7.036 C | -18.45 C | 860 s |
| tt_own_90deg | 79.28 kHz | 90 deg | 64 | +3.586 C | -24.44 C | 790 s |
| tt_own_180deg | 79.28 kHz | 180 deg | 64 | +9.735 C (worst of four) | +24.11 C | 781 s |
| tt_own_270deg | 79.28 kHz | 270 deg | 64 | +8.348 C | +8.67 C | 798 s |

There only the averages at 10 kHz and 5 MHz held 0.25 C, the 1 MHz ripple was rectified to
-1.0 C, and at the oscillator's own frequency the mean period under the ripple moved to 12.58
to 12.71 us, so the ripple did not keep its phase against DOUT.

The plot shows the present circuit's runs.

![Reading under supply ripple](ripple.png)

## Running it

The table and the plot come from finished runs:

    make -j2 ripple
    make plot-ripple

`make plot-ripple` prints the table above and draws doc/ripple.png with doc/plots/ripple.py
from build/ripple, or from the folder that RIPPLE_DIR names. One run of the bench alone, for
example at 100 kHz over 16 periods, is

    signoff sim signoff/wavetherm.toml ripple --corner tt --at ripple_hz=1e5 --at ripple_periods=16

and ripple_mv, ripple_phase_deg and ripple_own = 1 (the oscillator's own frequency) are set
the same way.
