# Power-up and brown-out

The counter must never publish a reading taken while the supply was out of range or the
oscillator was recovering. `make brownout` runs the whole sensor in transistors through
supply events (benches/brownout/wavetherm_brownout.toml, benches/brownout.py) and replays
the recorded DOUT and READY into rtl/wt_convert.sv in Icarus (benches/brownout/wt_replay_tb.sv),
twice:

- alone: rst_n is released once, 1 us into the run, and the counter relies on READY and its
  own bounds.
- supervised: rst_n is held low while VDD is under 2.95 V, as the chip's supply supervisor
  holds it for the datasheet's 3.0 V minimum.

Each valid reading is compared with the edge-time reading of the last four settled periods
of the same run, and a reading more than 0.1 C off counts as wrong. The replay counts 8
periods at 1 GHz to keep the transistor runs short (the counter's default is 64 periods at
200 MHz), so its quantization stays near 0.06 C at a locked period. Only the supervised
replay is judged, because that is how the datasheet tells you to connect the counter.

Every figure below is from the drawn core simulated from its extraction, with the other
blocks as schematic with estimated wire loads, made by the benches of `make brownout` with the
cells, counter and bench of commit 88b3913, one `signoff sim` run folder per case under
build/brownout/. The dips start at 300 us from 3.3 V and have 1 us edges.

| Case | READY | Alone: valid / wrong / worst | Supervised: valid / wrong / worst |
|---|---|---|---|
| tt, 1 ms ramp to 3.3 V | rises at 1.29 V (390 us) | 7 / 4 / +5.31 C | 3 / 0 / 0.011 C |
| tt, 10 us to 1.5 V | falls at 1.5 V, toggles once, back at 2.16 V | 3 / 0 / 0.011 C | 3 / 0 / 0.011 C |
| tt, 10 us to 0.8 V | falls at 1.26 V, back at 1.43 V | 3 / 0 / 0.011 C | 3 / 0 / 0.011 C |
| tt, 30 us to 0.8 V | falls at 1.26 V, back at 1.63 V | 3 / 0 / 0.011 C | 3 / 0 / 0.011 C |
| tt, 10 us ramp to 3.3 V | rises at 1.29 V | 2 / 0 / 0.011 C | 2 / 0 / 0.011 C |
| ss_cold, 10 us ramp to 3.0 V | rises at 1.31 V | 1 / 0 / 0.005 C | 1 / 0 / 0.005 C |
| ff_hot, 10 us ramp to 3.6 V | rises at 1.24 V | 3 / 0 / 0.009 C | 3 / 0 / 0.013 C |

No supervised reading is wrong after the ramp and the dips. In every dip READY falls, so the
counter aborts the conversion under way, sets error and discards the first conversion after
READY returns. In the dips to 0.8 V the periods around the dip (16.9 and 6.1 us, and 36.8 us)
also fall outside the period window.

## The supply slewing

In the 1 ms ramp DOUT starts at 1.38 V with a 43 us period and a duty cycle of 0.68, and both
are back near their settled values by about 1.95 V. From there to the end of the ramp the
duty cycle reads 0.0073 high (+5.3 C) with periods of 12.4 us, because VDD still slews at
3.3 V/ms. READY is high and every period is inside the window, so the counter alone publishes
four readings 4.8 to 5.3 C high. That is why the datasheet has the supervisor hold rst_n
while VDD is out of range. In the supervised replay the counter leaves reset at 2.95 V
(894 us), discards the conversion that covers the rest of the ramp, and its first reading is
0.011 C off. With the default 64 periods the discarded conversion lasts 0.8 ms, so a ramp
from 2.95 V to its final value must end within about that time. The cause of the slew term
was not traced (doc/failures.md).

The real-number model takes READY's levels and the low-supply periods from these runs, for
the logic bench's ramp and dip cases, and leaves the slew term out.
