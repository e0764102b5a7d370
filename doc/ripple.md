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

`make -j2 ripple` on commit 7d971d0 gave the figures below, with the drawn core simulated from
its extraction and the other blocks as schematic with estimated wire loads. The CPU time is
that of each run's ngspice as the bench prints it, with the first run of the own-frequency
cases included. The eight runs took 56 minutes, two at a time.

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

On the present circuit only the averages at 10 kHz and 5 MHz hold 0.25 C. At 100 kHz the
average is just outside, while single periods read up to 17 C off, and at 1 MHz the ripple is
rectified to -1.0 C (the supply_ripple row's 10 periods give -0.89 C). The settled period was
12.613 us, so the own frequency was 79.28 kHz, and there the worst of the four phases is
+9.7 C at 180 degrees. No phase gives a zero average. The mean period under the ripple was
12.58 to 12.71 us, so the ripple did not keep its phase against DOUT over the conversion.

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
