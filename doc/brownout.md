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
cells, counter and bench of commit f5f207f, one `signoff sim` run folder per case under
build/brownout/. The dips start at 300 us from 3.3 V and have 1 us edges.

| Case | READY | Alone: valid / wrong / worst | Supervised: valid / wrong / worst |
|---|---|---|---|
| tt, 1 ms ramp to 3.3 V | rises at 1.29 V (390 us) | 7 / 1 / +7.61 C | 3 / 0 / 0.003 C |
| tt, 10 us to 1.5 V | stays high | 5 / 2 / -14.41 C | 3 / 0 / 0.003 C |
| tt, 10 us to 0.8 V | falls at 1.26 V, back at 1.30 V | 3 / 0 / 0.014 C | 3 / 0 / 0.014 C |
| tt, 30 us to 0.8 V | falls at 1.26 V, back at 1.30 V | 3 / 0 / 0.003 C | 3 / 0 / 0.003 C |
| tt, 10 us ramp to 3.3 V | rises at 1.29 V, falls once at 2.21 V, back at 2.56 V | 2 / 0 / 0.014 C | 2 / 0 / 0.003 C |
| ss_cold, 10 us ramp to 3.0 V | rises at 1.31 V, falls once at 2.02 V, back at 2.37 V | 1 / 0 / 0.005 C | 1 / 0 / 0.005 C |
| ff_hot, 10 us ramp to 3.6 V | rises at 1.24 V, falls once at 2.56 V, back at 2.88 V | 3 / 0 / 0.010 C | 3 / 0 / 0.010 C |

No supervised reading is wrong after the ramps and the dips. In the dips to 0.8 V READY falls,
so the counter aborts the conversion under way, sets error and discards the first conversion
after READY returns.

READY no longer falls in the 10 us dip to 1.5 V. Each gate line is now a diode to VDD, so it
follows VDD down and the mirrors keep their current, where the landed op-amps held the gate
lines and the bias collapsed. The core runs on without headroom, the periods stay inside the
window, and the counter alone publishes the conversion across the dip 14.4 C low and the next
one 0.76 C high. The supervisor's reset removes both, as the datasheet requires. On every
power-up ramp READY also falls once, for about 1 us, when the start-up's kicks hand over to the
op-amps (at 2.2 V at tt). The counter aborts there and discards the next conversion.

## The supply slewing

In the 1 ms ramp, at 3.3 V/ms, the readings that the counter alone publishes once VDD is above
2.5 V are 0.031 C off the settled reading, against 4.8 to 5.3 C before the gate lines became
diodes to VDD. That slew term came from the op-amps' Miller capacitors, which ran from
first-stage nodes set from VSS to the gate lines, so the lines could follow VDD only with an
input error (1.83 mV in op-amp 1 at -3 V/ms). The one wrong reading of the alone replay, 7.6 C
high at 749 us, is of the conversion from 2.14 to 2.47 V, below the operating range, where the
core has no headroom. In the supervised replay the counter leaves reset at 2.95 V (894 us),
discards the conversion that covers the rest of the ramp, and its first reading is 0.003 C
off. With the default 64 periods the discarded conversion lasts 0.8 ms, so a ramp from 2.95 V
to its final value must end within about that time.

The real-number model takes READY's levels and the low-supply periods from the runs of the
landed op-amps (READY falling at 1.6 V or below), for the logic bench's ramp and dip cases, and
leaves the slew term out. The READY that stays high at 1.5 V and the fall during each power-up
ramp are not in the model yet (signoff/pending).
