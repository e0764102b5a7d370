# wavetherm die temperature sensor

wavetherm reads the die temperature of a power-management chip on IHP SG13G2 from -40 to
125 C. It is an analog macro in sg13_hv devices for a 3.0 to 3.6 V supply, and a small
synthesisable logic block, wt_digital, that you place in your digital domain. The macro gives
a duty-cycle signal, DOUT, whose high share mu rises with temperature. The logic turns mu into
a 16-bit code and a signed temperature in 1/64 C, and raises two over-temperature flags with
hysteresis, warn and shut, that fail safe. You trim each part either at 27 C alone or at 27
and 125 C.

A relaxation oscillator charges one 3.6 pF cap_cmim from reset to the threshold VTH. In one
phase the charging current is a PTAT current alpha*dVBE/R1, and in the other it is VBE/R2.
DOUT is high during the VBE phase, so

    mu = t_VBE / (t_PTAT + t_VBE) = alpha*dVBE / (VBE + alpha*dVBE)

and the capacitor, the threshold and the sheet resistance of rppd cancel. dVBE comes from
two groups of npn13G2 at a 1:8 current density, and alpha = 8.4 (a mirror ratio of 3 and
R2/R1 = 28/10) makes the second derivative of mu vanish at 27 C.

## Block diagram

    VDD --+---------------+--------------------------+
          |               |                          |
     [wt_startup] --> [wt_core: 2 x 16 npn13G2, R1, R2, both input pairs]
          | READY         |  A, B, R2T                |
          |   [wt_opamp_ptat, wt_opamp_vbe] --> G1, G2 --> [wt_mirror: cascoded copies, bias]
          |                                   | I_P, I_V         | ICMP
          |                            [wt_steer: PH selects]    |
          |                                   | RAMP             |
          +------> [wt_control] <-- CMP -- [wt_comparator] <-- VTH
                      | RST, PH, PHB           ^
                      |                  [wt_ramp: 3.6 pF cap_cmim, reset switch]
                      | DOUT, READY (VDDD)
               clk -> [wt_digital: counter, ratio trims, temperature code, flags]
                        -> mu, temperature, warn, shut, fault

The analog macro is the subcircuit wavetherm in cells/wavetherm.spice, built from the leaf
blocks in cells/. The core wt_core (the bipolar array, R1, R2 and both op-amp input pairs),
the mirror bank wt_mirror and both op-amps, wt_opamp_ptat and wt_opamp_vbe, are drawn
(layout/BLOCK.py), and the other five blocks are schematic.

| Drawn block | Size | Area | Own sign-off (run B) |
|---|---|---|---|
| wt_core | 163.6 x 130.6 um | 21,354 um2 | DRC clean, LVS match, PTAT loop 111.0 to 111.2 deg |
| wt_mirror | 241.6 x 85.6 um | 20,668 um2 | DRC clean, LVS match, VBE-to-current loop 68.1 to 75.7 deg |
| wt_opamp_ptat | 294.8 x 71.7 um | 21,124 um2 | DRC clean, LVS match, PTAT loop 109.2 to 109.6 deg |
| wt_opamp_vbe | 352.6 x 56.9 um | 20,049 um2 | DRC clean, LVS match, VBE-to-current loop 68.2 to 75.6 deg |

The areas are signoff's figures for each block's own configuration, and each loop figure is the
range over tt, ss_cold and ff_hot with that block extracted and the others as schematic. The
drawn blocks add up to 83,195 um2; the oscillator blocks and the top cell are not drawn yet. The logic is rtl/wt_digital.sv, which joins the counter
(rtl/wt_convert.sv with rtl/wt_ratio.sv) and the temperature block (rtl/wt_thermal.sv).

## Pins

Analog macro (wavetherm):

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VSS | ground | 0 V | ground and substrate |
| VDDD | supply | 1.08 to 1.32 V | supply of the DOUT and READY level shifters, the core logic supply |
| VTH | input | 0.8 to 1.1 V | ramp threshold from your reference, through 10 kOhm or less |
| DOUT | output | 0 to VDDD | duty-cycle output, high in the VBE phase, drives 60 fF |
| READY | output | 0 to VDDD | high while the core runs, pulled low by a weak sink when VDD collapses, drives 60 fF |

Logic (wt_digital):

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | system clock, CLOCK_MHZ |
| rst_n | input | 1 | asynchronous assert, release synchronised inside by two flops |
| ready | input | 1 | READY, through a two-flop synchroniser |
| dout | input | 1 | DOUT, through a two-flop synchroniser |
| x_gain, x_offset, offset, warn_set, warn_clear, shut_set, shut_clear | input | 16 each, signed | register inputs, see Registers |
| load | input | 1 | one-cycle strobe that takes the register inputs |
| mu | output | 16 | trimmed code of the last good conversion, mu * 65536 |
| valid | output | 1 | one-cycle pulse when mu updates |
| error | output | 1 | set by a phase time-out, a period outside its window or a fall of READY, cleared by the next published conversion |
| temperature | output | 16, signed | last good reading, LSB 1/64 C |
| temp_update | output | 1 | one-cycle pulse when temperature and the flags update, 19 cycles after valid |
| temp_valid | output | 1 | low from reset until the first reading |
| warn | output | 1 | throttling flag with hysteresis, high from reset |
| shut | output | 1 | shutdown flag with hysteresis, high from reset, also raised by fault |
| fault | output | 1 | a counter error after the first reading, or no reading for 5.632 ms |

| Parameter | Default | Function |
|---|---|---|
| PERIODS | 64 | whole DOUT periods in one conversion |
| CLOCK_MHZ | 200 | your clock in MHz, from which the time-out, the period window and the watchdog are set in cycles |

## Registers

Drive the seven register inputs from your own registers and pulse load for one clock cycle
when all of them hold their new values. load copies them into shadow registers, and they
become active together at the next conversion boundary, the cycle in which the counter takes
a finished conversion into its arithmetic. The reading of that conversion is the first to use
them, for its trims, its offset and its flags. A load in the same cycle as a boundary takes
effect at the boundary after it. Writing the inputs without a load changes nothing.

| Register | LSB | Range | After reset | Function |
|---|---|---|---|---|
| x_gain | 2^-16 | -0.5 to +0.5 | 0 | gain of X = t_PTAT / t_VBE, two-point mode |
| x_offset | 2^-16 | -0.5 to +0.5 | 0 | offset of X, two-point mode |
| offset | 1/64 C | -512 to +512 C | 0 | reading offset, offset mode |
| warn_set, warn_clear | 1/64 C | -512 to +512 C | -512 C | warn's set and clear thresholds |
| shut_set, shut_clear | 1/64 C | -512 to +512 C | -512 C | shut's set and clear thresholds |

With the thresholds at their reset value both flags stay high, so you must load thresholds
before the regulators can run.

## Operating conditions

| Condition | Min | Typical | Max |
|---|---|---|---|
| VDD | 3.0 V | 3.3 V | 3.6 V |
| VDDD | 1.08 V | 1.2 V | 1.32 V |
| Junction temperature | -40 C | 27 C | 125 C |
| VTH | 0.8 V | 1.0 V | 1.1 V |
| Counter clock | | 200 MHz | 200 MHz |

The sign-off corners are tt (3.3 V, 27 C), ss_cold (ss MOS, 3.0 V, -40 C, worst-case rppd,
cap_cmim and npn13G2) and ff_hot (ff MOS, 3.6 V, 125 C, best-case passives). Every
temperature row is also run at -40 and 125 C at each corner.

## Reading the temperature

The logic computes each reading as

    T = A * mu / 65536 + B - offset

in 1/64 C, rounded to the nearest LSB and saturated at -512 and +512 C, with A = 731.4465 C
and B = -278.0635 C from six typical transistor runs of the whole sensor with the drawn core
(benches/readout.txt, made by `make readout`, and rtl/wt_readout_pkg.sv generated from it).
A and B were not made again once the mirror and op-amps were drawn: with them extracted, the
trim bench's untrimmed readings at tt moved by at most 0.005 C at -40, 27 and 125 C (the tt
trim run of run B against a `signoff sim` trim run at tt with them as schematic), under the
0.01 C at which `make readout` is rerun.
mu is the counter's trimmed code

    mu = floor(65536 * n_high / ((1 + x_offset) * n_high + (1 + x_gain) * n_low))

where n_high and n_low are the clock cycles with DOUT high and low over the conversion. With
x_gain and x_offset at zero, mu is the plain duty cycle.

You trim each part in one of two modes. In both, average each trim reading over 8
conversions (about 7 ms at 64 periods), because a period that locks to a whole number of
clock cycles can put up to A/N (0.29 C at typical) into one conversion, and the oscillator's
own jitter dithers that error away only over several conversions (see Quantization).

Offset mode, one trim point. Load every trim at zero, hold the part at a known 27 C, average
8 temperature codes to T27 (in 1/64 C), and load

    offset = T27 - 27 * 64

Two-point mode, in the ratio domain. Load every trim at zero, hold the part at a known 27 C
and average 8 values of mu (as mu / 65536) to mu27, then do the same at 125 C to mu125.
Compute the measured and the ideal ratios and the trims

    X27 = 1 / mu27 - 1,               X125 = 1 / mu125 - 1
    I27 = A / (27 - B) - 1,           I125 = A / (125 - B) - 1
    gain = (I125 - I27) / (X125 - X27)
    x_gain = round(65536 * (gain - 1)),   x_offset = round(65536 * (I27 - gain * X27))

and load them with offset at zero. A gain error of dVBE (the npn13G2 IS mismatch, the mirror
ratio) scales X, and a shift of VBE in proportion to absolute temperature (the kit's IS and
rppd corners) adds a constant to it, so these two trims remove both. A gain and offset of the
linear reading would leave the curvature that they carry into mu. Op-amp 1's offset is what
remains, about +0.5 C per mV at -40 C. Over the trim runs of the three corners, the two crossed corners and
their mismatch samples (53 runs), x_gain lay within -2354 to +1657 LSB and x_offset within -1760 to +1787 LSB,
far inside their range.

## Counter timing

A conversion starts at a rising edge of DOUT after a synchronised low while READY is high,
counts clock cycles with DOUT high and in total over PERIODS whole periods, and forms the
trimmed mu in 35 clock cycles, so valid pulses 39 clock edges after the rising edge that ends
the conversion. Conversions follow back to back,
so valid pulses once every PERIODS periods. The first whole conversion after reset, after an
error and after READY rises is counted but not published.

| Figure | Min | Typical | Max |
|---|---|---|---|
| DOUT period (all corners, 0.8 to 1.1 V VTH) | 8.2 us | 12.6 us | 18.6 us |
| Conversion time, 64 periods | 0.53 ms | 0.81 ms | 1.19 ms |
| Period accepted by the counter, each period | 6.5 us | | 22 us |
| Phase time-out, each phase | | 15 us | |
| Error after READY falls | 2 clock cycles | | 3 clock cycles |
| First valid after READY rises or rst_n is released, 64 periods | 1.06 ms | 1.63 ms | 2.40 ms |

The first valid reading comes at most 2 * PERIODS + 1 periods and about 40 clock cycles after
READY rises or rst_n is released: up to one period to the first rising edge, the discarded
conversion, and the published one. The period window is the datasheet's 8.2 to 18.6 us
widened by about 20 % each way, which also covers 150 C, where the period is a little longer
than at 125 C. The time-out sits 17 % above the longest phase, the PTAT phase at -40 C with
VTH at 1.1 V on the slow corner (12.8 us). A DOUT that stays high or low, toggles far too
fast because VTH is missing, or stretches a period in a supply dip sets error, and no valid
follows until a whole good conversion has been discarded and another counted. A reset
released while DOUT is high never starts a conversion in mid-phase.

## Power-up and brown-out

READY rises once the core runs (near 1.3 V of VDD on a ramp) and falls when VDD collapses
(near 1.26 V on the way down). On a power-up ramp it also falls once, for about 1 us, near
2.2 V at typical, when the start-up hands the bias over to the op-amps. Connect it to the
counter's ready input. Hold rst_n low from your chip's supply supervisor while VDD is outside
3.0 to 3.6 V. This is required, because below the range the core can run on with READY high
and every period normal: a 10 us dip to 1.5 V reads 14.4 C low, and a conversion taken from
2.14 to 2.47 V on a 1 ms ramp reads 7.6 C high. After the supervisor releases rst_n, the
discarded first conversion (0.53 to 1.19 ms at 64 periods) covers the rest of such a ramp, so
the supply must settle within that time of entering its range.

doc/brownout.md gives the transistor runs behind these rules (`make brownout`, outside CI).
With the supervisor, no reading was more than 0.014 C off the settled reading after a 1 ms
ramp, three dips from 3.3 V (10 us to 1.5 V, 10 and 30 us to 0.8 V, 1 us edges) and the
10 us ramps at the three corners. READY fell in both dips to 0.8 V. The counter alone,
released at once, published three wrong readings: two across the dip to 1.5 V and one from
below 2.5 V on the 1 ms ramp.

## Over-temperature flags

warn and shut each have a set and a clear threshold. A flag rises at a reading at or above
set and falls at a reading at or below clear, so the band between the two is its hysteresis
and it changes at most once per conversion, at temp_update. A clear at or above set is a
programming error. The channel then has no hysteresis, and it falls at a reading below set,
still only at a reading.

| Figure | Value |
|---|---|
| Latency of a flag after a temperature step | one reading (0.53 to 1.19 ms) after the conversion that straddles the step |
| Flag and code update after valid | 19 clock cycles |
| Hysteresis | set minus clear, from 1/64 C up |
| State after reset | warn and shut high, temp_valid and fault low |
| Watchdog | 4 x PERIODS x 22 us, 5.632 ms at 64 periods (1,126,400 cycles at 200 MHz) |

Both flags reset high, so shut holds your regulators off until the first reading, and a
reset inside a band keeps shut high until a reading at or below clear. After the first
reading since reset, a counter error (a stuck DOUT, a missing VTH, a period outside its
window, READY falling) raises fault and shut at once. Before the first reading a counter
error raises nothing, so a slow power-up cannot latch fault, but the watchdog raises fault and
shut at any time when no reading has come for 5.632 ms. That is four conversions at the
longest accepted period, so the discarded first conversion and a slow start never reach it.
fault falls at the first reading published after it, and shut then follows its rule at that
reading.

The logic reads up to +512 C, and the transistors were run up to 150 C at the three corners
(doc/hot.md). Set shutdown thresholds at or below the highest temperature that doc/hot.md
shows the sensor reading within the stated error.

### Quantization

Each high phase can gain or lose one clock cycle at its edges. When the period is not a
whole number of clock cycles, the edges move against the clock from one period to the next
and the error averages out over the conversion. When the period locks to a whole number of
cycles N (or a simple fraction of one), every period can carry the same error, and mu can be
off by up to 1/N. With the default 200 MHz clock this bound is 0.29 C at the typical 12.6 us
period and 0.45 C at the shortest period of 8.2 us. It grows in inverse proportion to the
clock.

The oscillator's own jitter, 1 to 5 ns RMS a phase by the noise estimate (see Reading noise),
moves the edges against the clock by about a clock cycle in every phase, so the sampling
phase wanders over a conversion even at a locked period and the error averages out across
conversions. That is why each trim reading is an average of 8 conversions. The flags
testbench trims the model, jitter included, at 27 and 125 C with the clock locked to the
period at each point, averaging 8 conversions, and reads -40 C within 0.203 C, on the model,
in the logic bench with its shards (`python3 benches/logic.py` by hand on the present tree).
The jitter's draws depend on what the testbench ran before, so the figure moves with the
shards: run in one process after every other case it read within 0.072 C (0.094 C with the
jitter off, printed only).

## Accuracy by trim mode

The transistor figures come from DOUT edge times, which carry no counter quantization. The
counter's term is the model's: the counter reading, with the oscillator's jitter from the
noise estimate, against the noiseless model's own duty cycle over the fine sweep from -40 to
125 C in 0.1 C steps. Each mode's error with the counter adds the two.

| Figure, worst over the corners named | Offset mode | Two-point mode |
|---|---|---|
| Transistors, tt, ss_cold and ff_hot, no mismatch and 10 samples each | 1.45 C (at -40 and 125 C) | 0.24 C (at -40 C) |
| Transistors, the two crossed corners, 10 samples each | 2.60 C | 0.25 C |
| Counter's term with jitter, one conversion, tt, ss_cold and ff_hot | 0.08 C | 0.08 C |
| The same without jitter, where the period locks to the clock | 0.24 C | 0.24 C |
| With the counter, tt, ss_cold and ff_hot | 1.53 C | 0.32 C |
| With the counter, crossed corners | 2.68 C | 0.33 C |
| Model and counter with jitter, whole sweep, no mismatch | 0.99 C | 0.26 C |

The trim readings are averaged over 8 conversions, so their own share of the counter's term
is small. The model's fine sweep shows it: with both trims taken from averaged model readings
the two-point error stays within 0.26 C over the whole range at every corner. The transistor
figures are from the trim runs of run A (see Electrical characteristics) at the three
corners, and from those of `make crossings` at the crossed corners (doc/crossings.md), all
with the drawn core extracted and the other blocks as schematic. With the mirror and op-amps
extracted too, run B's worst two-point error at the three corners is 0.337 C; the other
figures of this table were not recomputed for run B. The counter's term and the
last row are from the model (see Real-number model). The figures add the worst of each part,
which need not fall at the same temperature.

## Supply rejection

Each gate line of the bias follows VDD by itself, as a diode to VDD that its op-amp feeds with
a current, so the reading holds through supply slews and ripple inside 3.0 to 3.6 V. A linear
slew of 3 V/ms moves every period's reading by 0.039 C at most (0.013 C per V/ms), with the
sign of the slew. The table gives the runs at typical, 27 C. The slews and the 10-period 1 MHz
row are from run B (see Electrical characteristics), with the core, the mirror bank and both
op-amps extracted and the other blocks as schematic. The 64-period rows are `make ripple` on
the cells of commit f5f207f with the benches of commit 7d971d0, with only the core extracted
(doc/ripple.md); they were not rerun with the drawn mirror and op-amps.

| Supply event, 50 mV peak for ripple | Periods read | Average shift | Worst single period |
|---|---|---|---|
| Slew 3.6 to 3.0 V at -3 V/ms | 15 | -0.036 C | -0.039 C |
| Slew 3.0 to 3.6 V at +3 V/ms | 15 | +0.036 C | +0.039 C |
| Ripple 1 MHz | 10 | +0.0012 C | +0.051 C |
| Ripple 10 kHz | 64 | +0.000 C | -0.040 C |
| Ripple 100 kHz | 64 | -0.001 C | -0.080 C |
| Ripple 1 MHz | 64 | +0.000 C | +0.003 C |
| Ripple 5 MHz | 64 | -0.002 C | -0.034 C |
| Ripple at the oscillator's own 79.29 kHz, worst of four phases 90 deg apart (0 deg) | 64 | -0.096 C | -0.096 C |
Every node of the charging path keeps its capacitance to VDD small: the coupling bench reads
1.8 fF on RAMP, 2.9 fF on I_P and 6.7 fF on I_V from the schematic's devices and wire
estimates (20 fF or less is the target). The top cell will be checked on its extraction once it
is drawn.

![Reading under supply ripple](ripple.png)

## Electrical characteristics

Every transistor figure below is from the whole sensor with the drawn core, mirror bank and
both op-amps simulated from their extractions and the other blocks as schematic with
estimated wire loads. All come from one run, `.ci/run` in a clean clone of commit c0190ab
with an empty HOME (run B below), which ran `signoff run` on the four drawn blocks'
configurations, which ended SIGNOFF PASS, and on signoff/wavetherm.toml, which met all 23
rows and caught 5 of its 6 faults (the sixth is judged by its own test since, see the
README's Planted faults). Run A, which some sections below name, is the `.ci/run` of commit
e768c10, with only the core drawn. The op-amps are those that drive each gate line as a
current into a diode to VDD. Min and max are taken over the three corners (and their mismatch samples
where the row has them). Typical is the tt corner.

| Parameter | Min | Typical | Max | Limit | Source |
|---|---|---|---|---|---|
| Untrimmed reading error with the counter, at -40, 27 and 125 C | 0.034 C | 0.034 C | 0.094 C | 3 C | extracted blocks, tt only |
| Reading error after the 27 C trim, at -40 and 125 C | 0.12 C | 0.12 C | 0.97 C | 3 C | extracted blocks |
| The same, 10 mismatch samples at each corner | 0.17 C | 0.54 C | 1.25 C | 3 C | extracted blocks |
| Two-point error at -40 C, no mismatch and 10 samples at each corner | 0.013 C | 0.322 C | 0.337 C | 0.5 C (the project's row) | extracted blocks |
| Endpoint-fit nonlinearity of mu, DC sweep in 5 C steps | | 0.154 C | | 1 C | extracted blocks, tt only |
| Reading change from 3.0 to 3.6 V at 27 C | | 0.0003 C | | 1 C | extracted blocks, tt only |
| PTAT core settled after a 10 us supply ramp | 29.7 us | 38.8 us | 45.4 us | 100 us | extracted blocks |
| Oscillator settled after a 10 us supply ramp | 29.7 us | 38.8 us | 45.4 us | 100 us | extracted blocks |
| Phase margin, PTAT core loop | 109.4 deg | 109.6 deg | 109.7 deg | 55 deg min | extracted blocks |
| Phase margin, VBE-to-current loop | 67.5 deg | 72.3 deg | 75.0 deg | 55 deg min | extracted blocks |
| Supply current over one period, 3.3 V, 27 C | | 72.7 uA | | 150 uA | extracted blocks, tt only |
| Supply current over one period, three corners at -40, 27 and 125 C | 54.5 uA | 72.7 uA | 101.5 uA | | extracted blocks, trim runs |
| The same, 10 mismatch samples at each corner | 50.8 uA | | 105.6 uA | | extracted blocks, trim runs |
| Model against transistors, untrimmed reading at -40 and 125 C | 0.015 C | 0.015 C | 0.022 C | 0.5 C | model with the parameter files made in run B, and extracted blocks |
| Logic bench failures, 61 cases | | 0 | | 0 | model and RTL in Icarus |
| Unknown logic outputs after reset | | 0 | | 0 | RTL in Icarus |
| Routing violations of wt_digital | | 0 | | 0 | stock OpenROAD flow |
| Setup slack, slow corner (1.08 V, 125 C), 5 % derate | | 0.388 ns | | 0 ns min | stock OpenROAD flow |
| Hold slack, slow corner, 5 % derate | | 0.360 ns | | 0 ns min | stock OpenROAD flow |
| Setup slack, fast corner (1.32 V, -40 C), 5 % derate | | 2.821 ns | | 0 ns min | stock OpenROAD flow |
| Hold slack, fast corner, 5 % derate | | 0.124 ns | | 0 ns min | stock OpenROAD flow |
| Smallest saturation margin of mirror, cascodes, tails and gate-line transconductors | 300 mV | 517 mV | 517 mV | 150 mV min | extracted blocks |
| Comparator switching swing, worse of VTH 0.8 and 1.1 V | 26.9 mV | 27.8 mV | 39.0 mV | 50 mV max | schematic comparator, bias from the extracted blocks |
| Comparator mean current at VTH 0.8 V | 23.8 uA | 33.5 uA | 49.8 uA | | schematic comparator, bias from the extracted core (CI run of commit 9cac227, landed op-amps) |
| Reading shift during a 3 V/ms supply slew, worse of down and up | | 0.039 C | | 0.25 C (the project's row) | extracted blocks, tt only |
| Reading shift under 50 mV of 1 MHz supply ripple, 10 periods | | 0.0012 C | | 0.25 C (the project's row) | extracted blocks, tt only |

The trimmed error also meets the stretch goal of 1.5 C at the three corners without
mismatch (worst 0.97 C). The PTAT loop crosses near 40 kHz and the VBE-to-current loop near
100 to 120 kHz. Their gain margins were not read again for the present op-amps. The start-up is
slower than with the landed op-amps (25.0 us typical), which signoff/pending keeps open.

Other figures of run B:

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| DOUT period at -40 / 27 / 125 C | 14.05 / 12.61 / 12.41 us | 16.89 / 15.14 / 14.82 us | 11.46 / 10.30 / 10.16 us |
| Untrimmed reading error at -40 / 27 / 125 C, no mismatch | +0.04 / -0.00 / +0.11 C | -0.87 / -1.48 / -2.45 C | +0.61 / +0.91 / +1.72 C |
| Supply current at -40 / 27 / 125 C, no mismatch | 60.3 / 72.7 / 90.7 uA | 54.5 / 65.8 / 82.1 uA | 67.5 / 81.4 / 101.5 uA |
| PTAT / VBE charging current at -40 C (CI run of commit 9cac227, landed op-amps) | 390 / 811 nA | 355 / 742 nA | 433 / 896 nA |

Before trim, the reading of the 33 runs (three corners and their samples) spreads with a
sigma of 2.9 C at -40 C, 3.3 C at 27 C and 3.5 C at 125 C, and the worst run is 8.8 C off
at 125 C. Most of it is the kit's 10 % IS draw of each npn13G2 instance, which the offset
trim removes. After trim, the samples' sigma is 0.34 to 0.35 C at -40 C and 0.23 to 0.24 C at 125 C at every corner.

With VTH at 1.1 V (slow and cold) the period grows to 18.6 us, and with VTH at 0.8 V (fast
and hot) it falls to 8.2 us, both inside the counter's window. Those runs and the crossed
corners are in doc/crossings.md (run outside CI, before the later changes that it lists).

## Reading noise

ngspice's devices make no noise in a transient run, so these figures are estimates from
small-signal noise analyses (`make noise`, benches/noise.sp and benches/measure/noise.py,
extracted core with the other blocks as schematic). Each current's noise is averaged over
its own charge time, the comparator's input noise and the reset's kT/C become edge jitter
through the ramp slope, and the jitter of 64 periods gives the noise of one conversion.
Flicker noise is counted from 1 Hz, and slower drift is left out.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| RMS jitter of the PTAT phase | 3.86 ns | 5.20 ns | 2.81 ns |
| RMS jitter of the VBE phase | 1.48 ns | 1.14 ns | 2.05 ns |
| RMS noise of one conversion, as a reading | 0.020 C | 0.018 C | 0.021 C |

These come from `make noise` on commit 576a61e, whose circuit is the present one. The PTAT
current's own noise is the largest part. The jitter is close to one period of the 200 MHz
clock, which dithers the locked-phase quantization error. The model takes each phase's jitter
from this estimate (model/parameters/CORNER_jitter.txt, written by `make model-jitter`), and
the figures that take credit for the dither say so.

## Real-number model

model/wt_oscillator.sv is the oscillator in real numbers for your chip-level simulation. It
times each phase as its reset, the charge of the ramp capacitance to VTH by the phase's
current, and the comparator's delay at the ramp's slope, and toggles DOUT with the control
block's delay. It reads its parameters from a file given as +wt_parameters=FILE, one file per
corner in model/parameters/ (made by `make model-parameters` from block runs: a DC sweep of
the two steered currents over temperature, and a timing run of the steering, ramp,
comparator and control blocks fed with those currents). Set `temperature_c` in the instance
to move the die temperature. The model holds no mismatch. With +wt_jitter=FILE it adds to each
phase a Gaussian draw of that phase's RMS jitter from the noise estimate, seeded by
+wt_seed=N, and without it the model is noiseless. Each draw is independent, so the model's
noise is white from phase to phase, where the estimate's flicker part is correlated over
periods. It runs with the counter of rtl/ in Icarus (model/wt_model_run.sv).

The model bench (benches/model.py) makes the parameter file in its own run folder at each
corner, runs the model with the counter (at 1 GHz, so that quantization stays below 0.1 C),
runs the whole sensor in transistors at -40 and 125 C, and compares the two untrimmed
readings with the same A and B. In run B the largest difference was 0.015 C at tt,
0.022 C at ss_cold and 0.017 C at ff_hot. These figures are for the files that the bench makes
in its run. The shipped ss_cold file, from commit 7d988d2, holds a PTAT current slightly low
above -40 C, so with it the model's mu is 0.0002 low at 125 C (about 0.15 C). That figure is
from a comparison made outside the project's benches, of the model with the shipped file
against the whole sensor at ss_cold with the drawn blocks extracted.

`make sweep` runs the model bench and then the model with the counter at its defaults
(200 MHz, 64 periods) from -40 to 125 C in 0.1 C steps at each corner, once noiseless and
once with the jitter of the noise estimate, and writes build/sweep/CORNER.csv and
CORNER_jitter.csv (model/sweep.py). At each corner it also averages 8 conversions at 27 C and
at 125 C, trims the offset mode from the 27 C average and the two-point mode from both, and
then model/counter_term.py prints the counter's term. The figures below come from the model
bench runs of `make sweep` on this machine (circuit of commit 576a61e) followed by
model/sweep.py of commit 9cac227 on their run folders, run by hand into build/sweep8.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Offset mode, worst over the sweep, noiseless / with jitter | -0.17 / -0.12 C | -0.96 / -0.99 C | +0.77 / +0.77 C |
| Two-point mode, worst over the sweep, noiseless / with jitter | -0.22 / -0.16 C | +0.28 / +0.26 C | -0.22 / -0.17 C |
| Two-point mode at -40 C, noiseless / with jitter | +0.08 / +0.06 C | +0.27 / +0.25 C | +0.09 / +0.06 C |
| Counter's term, noiseless, worst, and where | -0.14 C at 77.0 C | +0.16 C at 104.9 C | -0.24 C at 16.3 C |
| Counter's term with jitter, worst / sigma | -0.08 / 0.020 C | -0.07 / 0.019 C | -0.08 / 0.023 C |
| x_gain / x_offset from the trim readings, with jitter | -51 / +64 LSB | -139 / -666 LSB | -40 / +518 LSB |
| Model time per point (one 64-period conversion), noiseless / with jitter | 1.27 / 1.20 s | 1.50 / 1.28 s | 0.88 / 1.06 s |

The machine's load changed between these runs. The noiseless counter's worst errors sit where the period is a whole number of clock cycles
(2452.995 cycles at 77.0 C at tt), and the narrow spikes of the noiseless sweep are those
windows. With jitter they are gone. The model's two-point error at ss_cold rises to 0.27 C
towards -40 C, against 0.08 C in the transistor trim run there, which was not traced further.

## Plots

Each plot is made by a make target from a finished run, with its generator in doc/plots/
(`make plots SIGNOFF_RUN=...`). Each footnote names its run folder and its netlists.

| Plot | Target | Data |
|---|---|---|
| doc/mu_vs_temperature.png | plot-mu | oscillator runs of `make readout` and the DC sweep of the CI run of commit 82df8d2, with the earlier comparator, tt, extracted core |
| doc/trimmed_error.png | plot-trim | trim runs of run B, every corner and sample, extracted blocks |
| doc/fine_sweep.png | plot-sweep | the sweeps with jitter of build/sweep8 (see Real-number model), drawn with SWEEP_DIR holding them as CORNER.csv, model |
| doc/startup.png | plot-startup | startup runs of run B after a 10 us ramp, extracted blocks |
| doc/loop_gain.png | plot-loop | loop runs of run B, extracted blocks |
| doc/wt_core.png | layout-png | the drawn core, from `make layout` |
| doc/wt_mirror.png | layout-png | the drawn mirror bank, from `make layout` |
| doc/wt_opamp.png | layout-png | the drawn op-amps, op-amp 1 above op-amp 2, from `make layout` |

![mu against temperature](mu_vs_temperature.png)
![trimmed error](trimmed_error.png)
![fine sweep on the model](fine_sweep.png)
![start-up](startup.png)
![loop gains](loop_gain.png)
![drawn core](wt_core.png)
![drawn mirror bank](wt_mirror.png)
![drawn op-amps](wt_opamp.png)

## What was not run

- Noise is an estimate from .noise, not a transient figure. The transient runs are noiseless.
- The model holds no mismatch, and it was compared with the transistors only at -40 and
  125 C at the three corners.
- The crossed corners and the ends of the VTH range were run outside CI (doc/crossings.md).
  The trim, comparator and control runs there were repeated with the present comparator, and
  every mismatch sample held 3 C (worst 2.60 C). The startup, loop and headroom runs there
  predate it. The error budget totals 3.89 and 3.38 K at the crossings, which stays open in
  signoff/pending after two recorded attempts.
- The supply sensitivity was run at 27 C and typical only, as specified.
- The earlier comparator, linearized at its trip point, had a narrow gain peak near 30 MHz
  at tt and ss_cold (doc/failures.md). The present comparator was not linearized, and its
  bench sees no chatter at either threshold at any corner.
- The logic's layout from the flow was checked by the router and OpenSTA only, not by the
  kit's DRC and LVS decks.
- Supply ramps of 10 us and 1 ms and three dips were simulated at typical, and the 10 us
  ramps at every corner (doc/brownout.md, with the counter at 8 periods and 1 GHz). No slow
  power-down, no ramp at the other corners, no dip at the other corners and no ESD event was
  simulated.
- The error budget's measured inputs (budget/measured.toml) were not rerun with the present
  comparator, whose dead time moved by less than 0.3 ns at every corner, nor with the present
  op-amps, and they hold no
  two-point figure, so the budget's two-point section prints no transistor line. The
  two-point figures of the trim runs are given beside it in this datasheet.
- The two-point figure is read from DOUT edge times at -40 C only. Between the trim points and
  above 125 C it comes from the model's fine sweep and from make hot (no mismatch, no crossed
  corner).
- The model's jitter is white from phase to phase, while the noise estimate's flicker part is
  correlated over periods. The dither that the figures with jitter take credit for was not
  checked against noise of that shape.
- The over-temperature logic was run on the model in Icarus and through the stock flow, not
  with the transistors: no transistor run drives wt_digital.
