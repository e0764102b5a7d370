# wavetherm

wavetherm is a die temperature sensor for a power-management chip on IHP SG13G2, built in
sg13_hv devices for a 3.0 to 3.6 V supply. A relaxation oscillator charges one cap_cmim
capacitor from reset to a threshold, with a PTAT current in one half-period and a current
proportional to VBE in the other. DOUT is high during the VBE half, so its duty cycle is

    mu = t_VBE / (t_PTAT + t_VBE) = alpha*dVBE / (VBE + alpha*dVBE)

and the capacitor, the threshold and the sheet resistance of rppd cancel. alpha = 8.4 is set
by a mirror ratio of 3 and R2/R1 = 28/10, so that d2mu/dT2 vanishes at 27 C. A
SystemVerilog counter measures the duty cycle against the system clock and returns a 16-bit
mu. The temperature is T = A*mu + B, with A and B taken once from typical transistor runs
and B trimmed per part at 27 C.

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
               clk -> [wt_convert: synchronisers, counter, divider] -> mu[15:0], valid, error

Each block is one hand-written SPICE subcircuit in cells/. cells/wavetherm.spice holds the
top level and wt_bias, the level at which both op-amp loops are closed. Each op-amp drives its
gate line (G1, G2) as a current into a diode to VDD, so a line follows the supply with no
input error, and every node set from VSS keeps its capacitance to VSS.

## Results

Every transistor figure below is from the whole sensor with the drawn core, mirror bank and
both op-amps simulated from their extractions, and the other blocks (wt_startup, wt_steer,
wt_ramp, wt_comparator, wt_control) as schematic with estimated wire loads on the nets between
blocks. They were made by `.ci/run` in a clean clone of commit c0190ab with an empty HOME,
which ran `signoff run` on the four drawn blocks' configurations and on
signoff/wavetherm.toml. The four blocks ended SIGNOFF PASS, and wavetherm met 23 of 23 spec
rows and caught 5 of its 6 faults. The sixth, extraction_without_names, was judged by the
headroom row, whose runs stopped with an ngspice error, which signoff counts as no catch; it is
now judged by the extraction edit's own test (see Planted faults). doc/datasheet.md is the
user guide, with min, typical and max of every row from the same run.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Untrimmed reading with the counter, -40/27/125 C | 3 C | 0.056 / 0.034 / 0.094 C | | | convert |
| Trimmed reading error, no mismatch | 3 C | 0.12 C | 0.97 C | 0.81 C | trim |
| Trimmed reading error, worst of 10 mismatch samples | 3 C | 0.54 C | 1.25 C | 1.23 C | trim |
| Two-point reading error at -40 C, worst of no mismatch and 10 samples (the project's own row) | 0.5 C | 0.322 C | 0.323 C | 0.337 C | trim |
| Endpoint-fit nonlinearity | 1 C | 0.154 C | | | linearity |
| Reading change, 3.0 to 3.6 V | 1 C | 0.0003 C | | | supply |
| Core settled, mu within 0.1 C, after a 10 us ramp | 100 us | 38.8 us | 45.4 us | 29.7 us | startup |
| Oscillator settled, period within 2 %, after a 10 us ramp | 100 us | 38.8 us | 45.4 us | 29.7 us | startup |
| Phase margin, PTAT loop (also in the wt_core and wt_opamp_ptat configurations) | 55 deg | 109.6 deg | 109.4 deg | 109.7 deg | loop_ptat |
| Phase margin, VBE-to-current loop (also in the wt_mirror and wt_opamp_vbe configurations) | 55 deg | 72.3 deg | 75.0 deg | 67.5 deg | loop_vbe |
| Supply current over one period | 150 uA | 72.7 uA | | | current |
| Model against transistors, untrimmed at -40 and 125 C | 0.5 C | 0.015 C | 0.022 C | 0.017 C | model bench, with the parameter files made in the run of c0190ab, and extracted blocks |
| Logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | logic |
| Logic routing violations | 0 | 0 | | | flow |
| Setup / hold slack, slow corner, 5 % derate | 0 ns | 0.388 / 0.360 ns | | | flow |
| Setup / hold slack, fast corner, 5 % derate | 0 ns | 2.821 / 0.124 ns | | | flow |
| Reading during a 3 V/ms supply slew, worse of down and up (the project's own row) | 0.25 C | 0.039 C | | | slew |
| Reading under 50 mV of 1 MHz supply ripple, 10 periods (the project's own row) | 0.25 C | 0.0012 C | | | ripple |
| Smallest saturation margin, with the gate-line transconductors (the project's own row) | 150 mV | 517 mV | 300 mV | 509 mV | headroom |
| Comparator switching swing, worse of VTH 0.8 and 1.1 V (the project's own row) | 50 mV | 27.8 mV | 26.9 mV | 39.0 mV | comparator |

The supply current of the whole sensor, averaged over a settled period of each trim run,
ranges from 54.5 uA (ss_cold, -40 C) through 72.7 uA (tt, 27 C) to 101.5 uA (ff_hot, 125 C),
7 to 8 uA more than with the landed op-amps, mostly op-amp 1's diode and bias feed. The comparator alone takes 33.5, 23.8
and 49.8 uA on average at tt, ss_cold and ff_hot with VTH at 0.8 V (74 uA at ff_hot before its
first stage got resistor loads).

The model, logic and flow rows are judged once, at tt, because the logic bench and the flow
have no process corner and print their own slow and fast figures. The mismatch rows in
detail, from the same run (benches/spread.py on its trim runs):

| Corner | Trimmed error at -40 C, mean / sigma | at 125 C, mean / sigma | Worst sample |
|---|---|---|---|
| tt | -0.04 / 0.35 C | +0.16 / 0.24 C | +0.54 C |
| ss_cold | +0.53 / 0.35 C | -0.93 / 0.23 C | -1.25 C |
| ff_hot | -0.39 / 0.34 C | +0.84 / 0.24 C | +1.23 C |

Before trim, the reading spreads as follows over all 33 runs of the three corners and their
samples (same run). The spread is mostly the kit's 10 % IS draw of each npn13G2 instance and
the process corners, which the 27 C offset trim removes.

| Temperature | Untrimmed error, mean | sigma | worst |
|---|---|---|---|
| -40 C | +0.36 C | 2.89 C | -7.14 C |
| 27 C | +0.32 C | 3.26 C | -8.20 C |
| 125 C | +0.33 C | 3.46 C | -8.79 C |

At typical the period is 12.6 us, with 0.5 uA of PTAT current and 0.7 uA of VBE current
into 3.6 pF and a 1.0 V threshold. The trimmed error is largest at the slow and fast corners,
where the kit's IS and rppd shifts move VBE in proportion to absolute temperature, as the
error budget predicts. doc/crossings.md gives the runs at the crossed corners and the ends of
the threshold range, where every mismatch sample also holds 3 C. The stretch goal of 1.5 C
holds at the three corners without mismatch (worst 0.97 C) and was missed at the crossings,
whose runs predate the present op-amps.

`make budget` prints the error budget after trim at each corner and crossing, with the
operating-point ratios and dead times that budget/measured.toml holds from the block benches,
and the transistor figures beside it. budget/measured.toml was made again with the drawn
blocks extracted (`make budget-inputs`, with the trim runs of the CI run named under Results
copied into build/signoff). The totals are 1.50, 2.58 and 2.24 K at tt, ss_cold and ff_hot,
and 3.75 and 3.30 K at the crossings, where the transistors' worst samples were 2.42 and
2.60 C in the earlier `make crossings` runs with only the core drawn (not rerun since). That
excess stays open as crossed_corners in signoff/pending, after two attempts recorded in
doc/crossings.md. The budget's random total (1.02, 1.00 and 1.03 K, of which op-amp 1's offset
is 0.76 to 0.81 K and the mirror's ratios 0.30 to 0.34 K) agrees with 3 sigma of the mismatch
samples (1.04, 1.05 and 1.03 K) within 0.05 K at the three corners. The counter's locked-phase bound at 200 MHz (0.35 to
0.44 K) is one of its lines.

Its two-point section gives the error at -40 C after the ratio-domain trims at 27 and 125 C.
From DOUT edge times it totals 0.54 to 0.58 K at the corners and crossings, of which op-amp 1's
offset at 3 sigma is 0.49 to 0.52 K, above the row's 0.5 C, while the worst of the 30 mismatch
samples at the three corners is 0.34 C (their sigma, 0.11 C, is under the budget's 0.17 K). Its counter lines add the trim readings' error at 0.05 K each, weighted by -1.32 and
+0.40 at -40 C, and the reading's own locked-phase bound of 0.35 to 0.44 K, which takes no
credit for the jitter's dither.

### Model and fine sweep

model/wt_oscillator.sv models the oscillator in real numbers, from a parameter file per
corner that block runs make (model/parameters/, `make model-parameters`). The model bench
(benches/model.py) makes that file afresh in its own run folder, runs the model with the
counter and the whole sensor in transistors at -40 and 125 C, and prints the larger
difference of the untrimmed readings. `make sweep` then runs the model with the counter at its defaults from -40 to 125 C in 0.1 C
steps at each corner, noiseless and with the noise estimate's jitter, trims both modes from
8 averaged conversions at each trim point, and prints the counter's term against the
noiseless model (model/counter_term.py). On the model bench runs of `make sweep` with
model/sweep.py of commit 9cac227, the worst offset-mode error with jitter was -0.12, -0.99 and
+0.77 C at tt, ss_cold and ff_hot, the worst two-point error -0.16, +0.26 and -0.17 C, and the
counter's term at most 0.08 C with jitter and 0.24 C without it, where the period locks to the
clock. One point took 0.9 to 1.5 s on the model against 60 to 72 s for a transistor run of the
model bench. doc/datasheet.md gives the figures per corner and each mode's error with the
counter's term.

### Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/small_miller_cap.patch | Miller capacitor of op-amp 2 entered and drawn at 1 pF in place of 4 pF | phase_margin_vbe (43.9, 49.0 and 36.5 deg) |
| tests/faults/miller_to_gate_line.patch | op-amp 1 compensated, in its schematic and drawing, by a 4 pF Miller capacitor from DY, set from VSS, to the gate line G1, with XMS at a quarter of its area | supply_slew (6.12 and 5.62 C) |
| tests/faults/double_ptat_copy.patch | steered PTAT copy given two mirror units in place of one, in the schematic and the drawn array | nonlinearity (6.38 C) |
| tests/faults/discard_reset_only.patch | the discard of the first conversion armed by reset alone, not by an error or READY rising | logic_bench (12 failures) |
| tests/faults/no_hysteresis.patch | each flag falls at its set threshold instead of its clear threshold | logic_bench (6 failures) |
| tests/faults/extraction_without_names.patch | the extraction edit keeps extraction's numbered instance names | the extraction edit's own test (test_names_come_back_from_the_schematic) |
| tests/faults/unjoined_npn_column.patch | one npn column of the drawn core left unjoined | LVS of wt_core |
| tests/faults/mirror_b_unit_on_a.patch | one B unit of the drawn mirror strapped to the A track, 17:1 in place of 8:1 | LVS of wt_mirror |

The figures are from the CI run named under Results, in which the first five were caught. The
circuit faults on the drawn blocks make their slip in the schematic and the layout script
alike, so the patched block still matches in LVS, and their build reruns `make extracted`
before the row. In op-amp 1 the Miller fault needs XMS at a quarter of its area (w=50.4u
l=30u): at a sixteenth the loop kept too little phase margin at ff_hot (52.6 deg) and the slew
runs stopped with an unsettled oscillator at 45 us instead of giving a figure. With the
extraction edit's names lost, every headroom run stops with "no such device", which voids the
run. signoff counts a voided run as no catch, so in that CI run the fault failed, and it is now
judged by the edit's own test (`signoff run` with that fault alone: caught).

The doubled PTAT copy moves the model too, because the model's currents come from the same
mirror. With the schematic patch alone, before the mirror was drawn, the model's DC-sweep mu
at -40 C rose from 0.325 to 0.491 (`signoff sim signoff/wavetherm.toml model_parameters
--corner tt` on a patched copy), and with the present patch the linearity bench's mu at -40 C
rose from 0.325 to 0.491 on the drawn mirror (`signoff sim` at tt on a patched copy).

The first logic fault was a DOUT synchroniser reset to 0 until the counter began to discard
the first conversion after reset. That conversion is never published now, so the slip no
longer gives a wrong reading, and the fault was replaced by the discard armed by reset alone
(`python3 benches/logic.py` on a patched copy: 12 failures in 11 of the counter testbench's
45 cases, 14 before the trims lengthened the arithmetic). The missing hysteresis gave 6
failures in 2 of the flags testbench's 16 cases on a patched copy: the ramp case saw warn and
shut fall inside their bands, and the reset case saw shut fall at a first reading inside its
band.

### CI time

The `.ci/run` of commit e768c10 named under Results, in a clean clone with an empty HOME,
took 2208 s on 8 cores (2615 s for commit 9cac227 before it), with the rows in 1610 s and the
faults in 592 s. The slowest benches were trim (33 runs, 6422 s in all against 8706 s before,
longest 229 s) and model (3 runs, 683 s, longest 231 s), as `.ci/run` prints them. The rows are
started in the order of the locked limits, so the logic bench (about 12 minutes) started once
the trim runs were done and was the last row to end, and the faults phase waited on its two
logic faults, each a whole logic bench. The logic bench now runs each testbench in three shards
at once (benches/logic.py), each shard with the power-up case and about a third of the others,
the temperature cases together in one. By hand beside that CI run's faults it took 3 minutes
54 s, with 61 cases and no failure. The drawn core's sign-off now runs beside the whole
sensor's. With both, the `.ci/run` of commit 7e76c1f in a clean clone with an empty HOME took
1930 s (rows 1435 s, faults 486 s; trim 6285 s in 33 runs, longest 290 s), and both
configurations ended SIGNOFF PASS. The project's CI took 1684 s for commit b629d10, which
changed only documents after 7e76c1f.

With the mirror and both op-amps extracted, the `.ci/run` of commit c0190ab named under
Results took 1936 s in a clean clone here, with the rows in 1394 s and the faults in 530 s.
The extracted blocks cost little: a trim run at tt took 153 s with the mirror and op-amps as
schematic and 163 s with the mirror and op-amp 1 extracted, run side by side by hand, and the
rows took 1378 s of wall time against 1435 s for commit 7e76c1f. The slowest benches were trim
(33 runs, 6514 s in all, longest 268 s), model (3 runs, 853 s, longest 294 s) and slew (2 runs,
643 s, longest 334 s). The faults phase waits on the Miller-to-gate-line fault, whose two slew
runs ran one after the other (279 and 221 s). The four drawn blocks' sign-offs run beside the
whole sensor's and take under a minute each. The `.ci/run` of commit cc2e32a, which judges the
extraction-names fault by its own test and changes documents and budget/measured.toml, exited
0 in a clean clone here with an empty HOME after 1898 s (rows 1347 s, faults 540 s; trim
6085 s in 33 runs, longest 229 s; model 819 s; slew 684 s, longest 360 s). All four drawn
blocks and wavetherm ended SIGNOFF PASS (23 of 23 rows, 6 of 6 faults), and 175 tests and both
RTL testbenches passed. Its three circuit faults on the drawn blocks rebuilt the layouts at the
same time and could race on a temporary file of the kit's PCell library (doc/failures.md). The
run of commit 3df36b9 failed that way, and commit d61a7c7 gives each drawing its own
temporary folder. The `.ci/run` of commit d61a7c7, in a clean clone here with an empty HOME,
exited 0 after 2162 s (rows 1588 s, faults 562 s; trim 7164 s in 33 runs, longest 286 s;
model 985 s; slew 775 s, longest 419 s), with all five configurations SIGNOFF PASS (23 of 23
rows, 6 of 6 faults) and 175 tests and both RTL testbenches passing. The same work has taken
1898 to 2162 s here from run to run. This machine's clean-clone runs have been about 250 s
slower than the project's CI on the same work (1930 s against 1684 s), and the 30-minute aim
stays open as review_ci_time in signoff/pending until a CI run shows it with the drawn blocks.

The transients that read one settled period (trim, model, supply, readout and hot) now end as
soon as the first whole period after 45 us has closed, and run on to 85 us only when DOUT does
not get there. Every whole-sensor transient saves only the vectors that it writes. Every figure
of the trim runs at tt, ss_cold and ff_hot with 3 mismatch samples each, and of the convert,
supply and model runs at tt, on the landed op-amps came out exactly as on commit db3cbfe (the model bench's run
times aside). The simulator options, the 20 ns largest step and the 45 us settle are
unchanged. Looser tolerances (chgtol, reltol, trtol, abstol) or a 400 ns step stopped runs with
timestep too small. Steps of 50 to 200 ns moved readings by up to 1.7e-4 C, and at 50 ns that
was enough to move x_gain by one count at ss_cold and the two-point error there from 0.0845 to
0.0869 C. At ff_hot the reading at -40 C still moves by 5e-4 C between the periods that start
near 42 and 54 us. Most time points fall in the few nanoseconds around each DOUT edge, where
the comparator's output and the control's request, reset and flop switch at 20 to 35 V/ns in
steps of 2 to 10 ps, while the ramp phases run at the largest step.

To measure the gain, run `make cpu-ratio`. It writes the trim bench's deck at tt, runs it with
the settings of commit db3cbfe and then with the present ones, checks that mu agrees within
1e-6 at each temperature, and prints the CPU seconds of both runs and their ratio. On commit
8526fed it gave cpu_before_s = 214.7, cpu_after_s = 167.3 and cpu_ratio = 1.28, with mu the
same to 6 digits at -40, 27 and 125 C, on the landed op-amps.

## Reading noise

ngspice's devices make no noise in a transient run, so the reading noise is an estimate from
small-signal noise analyses (benches/noise.sp, with benches/measure/noise.py). The bench
holds both steered currents at half the threshold and reads the noise of each, and it
linearizes the comparator at its rising trip point with its bias from ICMP. The script
averages each current's noise over its own charge time, turns the comparator's input noise
(weighted by its own gain shape) and the reset's kT/C into edge jitter through the ramp
slope, and combines them into the noise of mu over one 64-period conversion. Flicker noise is
counted from 1 Hz, the two currents are taken as uncorrelated, and the comparator's slow
noise, which moves both crossings of a period alike, drops out of mu. `make noise` gave the figures below on commit 576a61e, whose circuit is the present one,
and `make model-jitter` writes each corner's two phase jitters into model/parameters for the
model.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| PTAT current noise at 1 kHz | 1.02 pA/rtHz | 0.85 pA/rtHz | 1.29 pA/rtHz |
| VBE current noise at 1 kHz | 0.29 pA/rtHz | 0.25 pA/rtHz | 0.33 pA/rtHz |
| Comparator input noise over its bandwidth | 266 uV in 41 MHz | 214 uV in 26 MHz | 306 uV in 45 MHz |
| Reset kT/C on 3.6 pF | 34 uV | 30 uV | 39 uV |
| RMS jitter of the PTAT phase | 3.86 ns | 5.20 ns | 2.81 ns |
| RMS jitter of the VBE phase | 1.48 ns | 1.14 ns | 2.05 ns |
| RMS noise of mu over one conversion | 27 ppm | 25 ppm | 29 ppm |
| The same as a reading | 0.020 C | 0.018 C | 0.021 C |

The PTAT current's own noise sets most of it. doc/failures.md describes a narrow gain peak
of the comparator near 30 MHz, which the estimate leaves out.

## Supply rejection

Every PMOS gate line (G1, G2, VBP and the comparator's bias) follows VDD by itself, so that no
op-amp needs an input error to move it. Op-amp 1 (wt_opamp_ptat) is one gain stage whose
transconductor, at seven loads' current and the loads' W/L, feeds a diode to VDD that is the
gate line G1. Its own 6000 um2 gate is the dominant pole, at DY and to VSS. Four VBP units into
G1 stiffen the line against the tail current, which follows G1 and reaches DY uncancelled above
the mirror pole. Op-amp 2 (wt_opamp_vbe) keeps its Miller stage between two nodes set from VSS
and feeds a degenerated replica of six VBE units that is G2. The start-up kicks both op-amps on
while it injects current. The landed op-amps ran their Miller capacitors from the first stage,
set from VSS, to the gate lines, so a slew of 3 V/ms drew 12 nA through op-amp 1's first stage
and moved the reading by about 1.7 C per V/ms (doc/failures.md).

Three benches measure this on the whole sensor, and `make rejection` runs them at typical,
27 C, into build/signoff/rejection.

- The slew bench (benches/slew.py) ramps VDD linearly by 0.6 V at 3 V/ms from 100 us on,
  from 3.6 to 3.0 V or from 3.0 to 3.6 V (parameter slew_v_per_ms, -3 or 3). Each direction is
  an at-value of the supply_slew row, so the two are separate runs. Every whole DOUT period
  inside the slew is read from its edge times against the settled periods from 45 us to the
  slew's start, and op-amp 1's input error, v(xdut.xbias.a) - v(xdut.xbias.b), is averaged
  over the same periods against its settled value. The slew starts at 100 us so that two
  settled periods fit before it at ss_cold and -40 C, where a period is about 17.6 us.
- The ripple bench (benches/ripple.py) puts a sine in series with the 3.3 V source from 100 us
  on and averages the first whole periods under it against the settled periods before it, as
  the counter would. ripple_hz, ripple_mv, ripple_periods and ripple_phase_deg set it (1 MHz,
  50 mV, 10 and 0 for the supply_ripple row). With ripple_own = 1 it takes the frequency from
  its own settled period, as doc/ripple.md describes for `make ripple`.
- The coupling bench (benches/coupling.sp, with benches/measure/coupling.py) holds RAMP at half
  the threshold, both phase lines at their levels and I_P and I_V at their operating points,
  puts AC 1 on VDD and reads the capacitance from VDD to each node from the imaginary part of
  its holding source's current at 10 MHz, above the loops, in both phases. The other two nodes
  are held meanwhile, so each figure is that node's own. The target is 20 fF or less each, and
  no row judges it.

The same benches gave the figures below at typical. With the drawn core extracted and the other
blocks as schematic: with the landed op-amps, `make rejection` on commit 6fe6e63, and with the
present ones, `signoff sim` of each bench on commit f5f207f's cells with 7d971d0's benches.
The last column is the CI run named under Results, with the core, the mirror bank and both
op-amps extracted, except its capacitances, which are `signoff sim` of the coupling bench at tt
on the same cells. The CPU time is that of each run's ngspice, as the bench prints it.

| Case | Figure | Limit | Landed op-amps | Present | CPU, present | Drawn blocks |
|---|---|---|---|---|---|---|
| Slew 3.6 to 3.0 V, -3 V/ms (supply_slew) | worst and mean of 15 periods | 0.25 C | -5.176 and -5.169 C | -0.044 and -0.040 C | 270 s | -0.039 and -0.036 C |
| Slew 3.0 to 3.6 V, +3 V/ms (supply_slew) | worst and mean of 15 periods | 0.25 C | +4.834 and +4.829 C | +0.043 and +0.040 C | 268 s | +0.039 and +0.036 C |
| Op-amp 1's input error, slew down and up | mean over the slew | | +1.831 and -1.762 mV | +0.018 and -0.018 mV | | +0.018 and -0.018 mV |
| 1 MHz ripple, 50 mV (supply_ripple) | average of 10 periods, worst period | 0.25 C | -0.890 C, -2.33 C | +0.0003 C, 0.0032 C | 222 s | +0.0012 C, +0.051 C |
| Capacitance from VDD, worse phase | RAMP / I_P / I_V | 20 fF each | 2.42 / 2.68 / 8.04 fF | 1.81 / 2.91 / 6.74 fF | | 2.22 / 4.00 / 8.52 fF |

The slew now moves the reading by 0.013 to 0.015 C per V/ms, and op-amp 1's input error during a slew
is 0.018 mV, which the error budget's supply section puts down to the transconductor's
gate-drain overlap from DY to G1 (0.049 K at 3 V/ms). The planted fault
tests/faults/miller_to_gate_line.patch returns op-amp 1 to a Miller capacitor from DY to G1
with a smaller transconductor, in its schematic and its drawing. Its PTAT loop stays stable
(72.9, 74.7 and 70.4 deg at tt, ss_cold and ff_hot, `signoff run` of signoff/wt_opamp_ptat.toml
on a patched copy), and in the CI run named under Results the slew bench read 6.12 and 5.62 C
on the patched copy, so supply_slew catches it. The rows add about 760 s of CPU to CI
in three runs of up to 270 s each, which run in parallel.

## Datasheet plots

The scripts in doc/plots/ draw the datasheet's plots with matplotlib (`pip install
matplotlib`), each from finished runs, and `make plots` draws all of them. Each footnote names
the run folder, the netlists (the extracted blocks with the other blocks as schematic, schematic,
or model) and the script. A script whose input is missing stops with a message and draws
nothing. The make variables choose the run folders, and `SIGNOFF_RUN` (build/signoff/wavetherm,
as `make signoff` leaves it) is the default for all but two of them.

| PNG | Target | Variable and default | Committed from |
|---|---|---|---|
| doc/mu_vs_temperature.png | plot-mu | READOUT_RUN (build/signoff/wavetherm.sim.readout, from `make readout`) and LINEARITY_RUN | build/signoff/wavetherm.sim.readout and the linearity run of the CI run of commit 82df8d2, with the earlier comparator |
| doc/trimmed_error.png | plot-trim | TRIM_RUN | the trim runs of that CI run, every corner and sample |
| doc/startup.png | plot-startup | STARTUP_RUN | the startup runs of that CI run |
| doc/loop_gain.png | plot-loop | LOOP_RUN | the loop runs of that CI run |
| doc/fine_sweep.png | plot-sweep | SWEEP_DIR (build/sweep, from `make sweep`) | the sweeps with jitter of model/sweep.py of commit 9cac227, copied as CORNER.csv into build/sweep8_jitter |
| doc/ripple.png | plot-ripple | RIPPLE_DIR (build/ripple, from `make ripple`) | the runs of `make -j4 ripple` on the cells of commit f5f207f with the benches of commit 7d971d0 |

The folder of the CI run of commit 313a6e3, whose analog figures the CI run named under
Results repeats exactly, was copied to build/signoff/ci_313a6e3 before the trim, startup and
loop plots were drawn with `make plot-trim plot-startup plot-loop
SIGNOFF_RUN=build/signoff/ci_313a6e3`, so their footnotes name that folder. The fine sweep was
drawn by doc/plots/fine_sweep.py with --folder build/sweep8_jitter and a --source that names the
sweep, and mu_vs_temperature.png was not
redrawn.

For example, after your own `signoff sim` runs:

    make plot-startup STARTUP_RUN=build/signoff/stability

![mu against temperature](doc/mu_vs_temperature.png)
![start-up](doc/startup.png)
![loop gains](doc/loop_gain.png)
![trimmed error](doc/trimmed_error.png)

## Running it

You need the tools of this machine: ngspice 45, Icarus Verilog 13, KLayout 0.30 with its
Python module ($PYTHON_EXE), Magic, Python 3 with numpy, pytest and matplotlib, the IHP SG13G2 kit under
$PDK_ROOT, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS
from `signoff run` is a sign-off. A last line of SIGNOFF OPEN means that everything that
failed is listed in signoff/pending.

Run the tests (error budget, measurement scripts, netlist edits, the counter and thermal
testbenches and the counter's d_cosim build):

    make test

Draw the core, the mirror and both op-amps and make the netlists that every simulation uses,
then run the sensor at typical and print its readings at -40, 27 and 125 C:

    make extracted
    make typical

CI runs `.ci/run`, which installs what the checks use, starts `make test` in the background,
draws and extracts the four drawn blocks, runs `signoff run` whole on each drawn block's
configuration (signoff/wt_core.toml, wt_mirror.toml, wt_opamp_ptat.toml, wt_opamp_vbe.toml)
beside signoff/wavetherm.toml, and then prints their logs and the tests' log, and fails if any
of them failed.

Other targets:

| Target | What it does |
|---|---|
| make layout | draws the core, the mirror and both op-amps with KLayout into build/gds, with the Python that PYTHON_EXE names |
| make extracted | signoff's extraction of each drawn block, with selft=0, without shorted dummies and with the schematic's instance names, in build/own |
| make layout-png | draws doc/wt_core.png, doc/wt_mirror.png and doc/wt_opamp.png from the built blocks |
| make budget | prints the error budget with the measured inputs in budget/measured.toml |
| make budget-inputs | reruns the block benches at every corner and rewrites budget/measured.toml |
| make readout | reruns the typical transistor runs and rewrites benches/readout.txt (A and B) |
| make noise | the reading noise estimate at each corner, into build/signoff/noise_CORNER |
| make plots | the datasheet's plots in doc/ from finished runs, see Datasheet plots |
| make comparator | comparator delays at both ramp slopes, its bias and its current, at each corner |
| make control | reset hold, toggles, DOUT skew and phase overlap of the control block, at each corner |
| make crossings | trim with 10 mismatch samples, start-up, loop, comparator, control and headroom benches at the crossed corners, and trim at both ends of the threshold range, outside CI |
| make logic | both self-checking logic testbenches on the oscillator model at typical, with the reset test, in build/logic |
| make readout-package | rtl/wt_readout_pkg.sv, A and B for the temperature code, from benches/readout.txt |
| make model-jitter | the noise estimate at each corner and the model's phase jitter files, model/parameters/CORNER_jitter.txt |
| make hot | the whole sensor at 27, 125, 140 and 150 C at each corner, with both trims, into build/hot, outside CI (doc/hot.md) |
| make missing-threshold | the whole sensor with VTH at 0 V, its DOUT replayed into the counter, outside CI |
| make rejection | both supply slews, the 1 MHz ripple row and the coupling to VDD at typical, into build/signoff/rejection |
| make ripple | 50 mV of supply ripple at 10 kHz to 5 MHz and at the oscillator's own frequency in four phases, one 64-period conversion each, outside CI (run it with -j2), into build/ripple (doc/ripple.md) |
| make brownout | the whole sensor through a 1 ms ramp, three supply dips and the 10 us ramps, DOUT and READY replayed into the counter, outside CI (run it with -j7), into build/brownout (doc/brownout.md) |
| make flow | wt_digital through the stock OpenROAD flow into build/flow, with its routing violations and its slacks at the slow and fast corners |
| make model-parameters | the model's parameter files of the three corners from block runs, into model/parameters |
| make sweep | the model bench and then the model's fine sweep at each corner, without and with jitter, in both trim modes, into build/sweep |
| make signoff | the sign-off of the whole sensor, as CI runs it |

## Drawn blocks

The bipolar core, the mirror bank and both op-amps are drawn. Each has its own short script
under layout/ that places the kit's PCells and draws its own straight wires, with the few
primitives they share (rectangles, vias, contacts, labels, tap rings and a MOS with its gate
contacted beyond one edge) in layout/draw.py. `make layout` draws them all into build/gds.
Every port is labelled on metal, and so is every inner net that a device touches, so that the
extraction keeps the schematic's net names.

| Block | Size | Area | Layout |
|---|---|---|---|
| wt_core | 163.6 x 130.6 um | 21,354 um2 | 32 npn13G2 in an 8 x 4 checkerboard of A and B units ringed by 28 dummies, R1 and R2 as 38 rppd segments mirrored about one centre, both input pairs as cross-coupled quads |
| wt_mirror | 241.6 x 85.6 um | 20,668 um2 | the 20 G1 units in one common-centroid array with a dummy ring, the 7 VBE units over their bent degeneration resistors in a second array, cascodes beside their units, bias devices apart |
| wt_opamp_ptat | 294.8 x 71.7 um | 21,124 um2 | the loads as a cross-coupled quad with dummies, XMS in three parts, the diode and the VBP units in their own well |
| wt_opamp_vbe | 352.6 x 56.9 um | 20,049 um2 | the loads as a cross-coupled quad with dummies, the VBP units as one matched row, the Miller capacitor beside XMS, the resistors folded under the devices |

In wt_mirror the G1 array reads, top to bottom, D D D D D D D / D A A B A A D / D A A P A A D /
D A A N A A D / D A A B A A D / D D D D D D D. A fills four whole columns and the B pair sits at
both ends of the middle column, so the A group and the B pair share the array's centre, and
the P and N copies sit half a row from it. The VBE row is D 1 2 3 C 4 5 6 D with the steered
copy C in the middle. Each 200 kOhm degeneration resistor is bent into 29 legs of 12.575 um,
which the rppd model gives the length of 385 um straight (cells/wt_mirror.spice). Each op-amp's
two loads are split into halves in rows D X Y D over D Y X D, as the core's input pairs are.
In op-amp 2, DY, CZ and DRV stay off the VDD wiring, because DY and DRV are set from VSS. Its
extraction still gives DRV 2.8 fF to VDD, from the short drain wires of XMP1 to XMP4 that leave
their well, beside the 4 pF Miller path; the slew and ripple rows run with it.

![wt_mirror](doc/wt_mirror.png)

![wt_opamp_ptat above wt_opamp_vbe](doc/wt_opamp.png)

![wt_core](doc/wt_core.png)

Each drawn block has its own configuration of kind analog, signoff/BLOCK.toml, which checks
that block alone: DRC, LVS and one loop's phase margin through the extracted block with the
other blocks as schematic (the PTAT loop for wt_core and wt_opamp_ptat, the VBE-to-current loop
for wt_mirror and wt_opamp_vbe). In the CI run named under Results each
of the four ended SIGNOFF PASS with no DRC marker and an LVS match after the shorted dummies
were dropped. The phase margins there were 111.0 to 111.2 deg through the extracted core,
109.2 to 109.6 deg through the extracted op-amp 1, 68.1 to 75.7 deg through the extracted
mirror and 68.2 to 75.6 deg through the extracted op-amp 2, over the three corners, with the
other blocks as schematic. Magic's wiring capacitance is 737 fF in the core, 895 fF in the
mirror, 1043 fF in op-amp 1 (most of it on DY and DX to VSS, under the large gates) and 527 fF
in op-amp 2. Two layout faults are caught by LVS there: one npn column of the core left
unjoined, and one B unit of the mirror strapped to the A track.

In signoff/wavetherm.toml each drawn block has its layout key, so every transistor figure of
the whole sensor comes from the four extracted blocks, with the other blocks as schematic with
estimated wire loads on the nets between blocks. The netlist that is simulated is signoff's
extraction with three edits, made by `make extracted` (layout/extracted.py). Every npn13G2
gets selft=0, as in the schematic. The dummies whose terminals all sit on one net are left out,
because they carry no current or charge and they stall ngspice's operating point. Each device
takes back the instance name of the schematic device with its model, nets and size (a device
drawn as k equal parts in parallel gives NAME and NAME_2 to NAME_k), because the headroom
bench and the budget read device quantities by instance name, which extraction numbers anew.
A probe that finds no device is an ngspice error, which voids the run, so a lost name fails
the bench rather than passing it.

## Logic

rtl/wt_digital.sv is the logic you place in your VDDD domain. It joins the counter,
rtl/wt_convert.sv, and the temperature block, rtl/wt_thermal.sv, and it is the module that
the logic bench, the reset test and the stock flow run.

The counter counts system-clock cycles with DOUT high and in total over PERIODS whole periods.
Two trims of the ratio X = n_low/n_high = t_PTAT/t_VBE, each with an LSB of 2^-16, make it return
mu = floor(65536*n_high / ((1 + x_offset)*n_high + (1 + x_gain)*n_low)), saturated at 65535.
With both at zero mu is the plain ratio floor(65536*n_high/n_total), bit for bit.
rtl/wt_ratio.sv forms the products and the quotient in 35 clock cycles, so valid follows the
rising edge that ends a conversion by 39 clock edges.

wt_thermal turns each mu into a signed temperature code
T = A*mu/65536 + B - offset with an LSB of 1/64 C, rounded to the nearest LSB and saturated
at both ends of 16 bits. A and B come from benches/readout.txt through the generated package
rtl/wt_readout_pkg.sv (rtl/readout_package.py, `make readout-package`, which `make readout`
runs after it rewrites the readout file). The code updates 19 clock edges after valid, with a
one-cycle temp_update.

| Parameter | Default | Function |
|---|---|---|
| PERIODS | 64 | whole DOUT periods in one conversion |
| CLOCK_MHZ | 200 | system clock in MHz, from which the time-out, the period window and the watchdog are set in cycles |

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | system clock |
| rst_n | input | 1 | asynchronous assert, release synchronised inside by two flops |
| ready | input | 1 | READY of the macro, through a two-flop synchroniser that resets to 0 |
| dout | input | 1 | DOUT, through a two-flop synchroniser that resets to 1 |
| x_gain, x_offset | input | 16, signed | ratio-domain trims, LSB 2^-16 |
| offset | input | 16, signed | reading offset, LSB 1/64 C |
| warn_set, warn_clear, shut_set, shut_clear | input | 16, signed | flag thresholds, LSB 1/64 C |
| load | input | 1 | takes all seven register inputs into shadow registers |
| mu | output | 16 | trimmed reading of the last good conversion |
| valid | output | 1 | one-cycle pulse when mu updates |
| error | output | 1 | set by a time-out, a period outside its window or a fall of READY |
| temperature | output | 16, signed | code of the last good reading, LSB 1/64 C |
| temp_update | output | 1 | one-cycle pulse when temperature and the flags update |
| temp_valid | output | 1 | high from the first reading after reset on |
| warn, shut | output | 1 | over-temperature flags with hysteresis, high from reset |
| fault | output | 1 | a counter error after the first reading, or no reading for four conversion times |

A load pulse copies the seven register inputs into shadow registers. They become active
together when the counter next takes a published conversion into its arithmetic (its boundary
pulse), so no conversion mixes old and new trims, and the code and flags of a reading use
the values active at its own boundary. A load in the same cycle as a boundary waits for the
next one. After reset the trims and the offset are zero and every threshold is -32768, so
both flags stay high until you load thresholds.

Each channel's flag rises at a reading at or above set and falls at a reading at or below
clear, so it changes at most once per conversion and the band between the thresholds is its
hysteresis. A clear at or above set is a programming error, and the channel then has no
hysteresis: it falls at a reading below set. Both flags reset high, so a reset inside a band
keeps shut high until a reading at or below clear, and shut holds the regulators off until
the first reading. After the first valid reading since reset a counter error raises fault
and shut at once. A watchdog raises them at any time when no reading has come for four
conversion times at the longest accepted period, 4 x 64 x 22 us = 5.632 ms, so a dead sensor
shuts the chip down, while a slow power-up with its discarded first conversion never raises
fault. fault clears at the first reading published after it.

A conversion starts only at a rising edge after a synchronised low, so a reset released
while DOUT is high never starts mid-phase. Nothing is counted while READY is low. Every
phase and every period is bounded, and the first whole conversion after reset, after an
error and after READY rises is counted but never published, because it may have begun while
the supply or the oscillator was still coming up.

| Rule | Value | At 200 MHz | Reason |
|---|---|---|---|
| Phase time-out | 15 us | 3000 cycles | the longest phase is the PTAT half at -40 C with VTH at 1.1 V at the slow corner, 0.69 of 18.6 us, 12.8 us |
| Shortest period | 6.5 us | 1300 cycles | 8.2 us (VTH 0.8 V, fast, 125 C) less about 20 % |
| Longest period | 22 us | 4400 cycles | 18.6 us (VTH 1.1 V, slow, -40 C) plus about 20 % |
| READY falls | abort, error | 2 to 3 cycles | the sensor stopped under a conversion |
| Discard | first conversion after reset, error or READY rising | | it may have begun during power-up or recovery |

The period window also covers 150 C, where the period is a little longer than at 125 C,
because the VBE current falls faster there than the PTAT current rises. A stuck DOUT, a DOUT
that toggles far too fast because VTH is missing, a supply dip and a stalled core all set
error, and none gives a valid reading. Counts saturate instead of wrapping. Every bound is set
in cycles from CLOCK_MHZ, so it holds at whatever clock you give.

Each high phase can gain or lose one count of n_high at its edges. With N clock cycles per
period, a period that is not a whole number of cycles moves its edges against the clock from
one period to the next, and the error in mu averages to about 1/(N*PERIODS). A period locked
to a whole number of cycles keeps its phase, so every period can carry the same count of
error and mu can be off by up to 1/N however many periods are counted. With the 200 MHz
default this is 731.45/1640 = 0.45 K for the shortest period of 8.2 us (VTH at 0.8 V, fast
corner, 125 C) and 0.29 K at the typical 12.7 us. The bound grows in inverse proportion to
the clock, so at 50 MHz it is 1.15 K at 12.7 us.

The convert bench runs the counter through rtl/wt_convert_cosim.sv at 500 MHz over two
periods, to keep its transistor run short, and releases its reset at 20 us so that the
discarded conversion covers the settling before 45 us. make brownout replays DOUT and READY
into the counter at 1 GHz with PERIODS at 8 for the same reason. These are bench settings
and differ from the defaults above.

The logic bench (benches/logic.py, `make logic`) runs two testbenches at once in Icarus on the
oscillator model with the typical corner's parameters (model/parameters/tt.txt), each at the
logic's defaults. benches/logic/wt_logic_tb.sv runs the counter with the model noiseless, and
every valid mu must lie within one clock cycle per period plus one LSB of the model's duty
cycle. It steps through six temperatures from -40 to 125 C, releases reset at 13 points of a
DOUT high phase and its edges, and resets the counter while it counts, divides and flags an
error. It also holds DOUT high and low and runs the oscillator far too fast (VTH missing) and
too slow, where error must be set within its limit, no reading may follow, and the first
whole conversion after recovery must be right. It checks each rule of the counter on the
model: READY falling mid-conversion and low from reset, a phase and a period made too long by
a low supply, periods just inside and outside both bounds, a 1 ms supply ramp with the
counter out of reset and with rst_n held until 3.0 V, and the three dips of make brownout.
The model's supply response comes from the typical transistor runs of make brownout, without
the slew term that doc/brownout.md describes.

benches/logic/wt_flags_tb.sv runs wt_digital with the model's phase jitter from the noise
estimate (model/parameters/tt_jitter.txt, seed 7), which gives the reading its noise. A monitor
judges every reading: the code must follow mu with the active offset within one LSB, each
flag must follow its rule from its value before the reading with the active thresholds, and no
flag may move between readings except shut as fault rises. The bench mirrors the shadow and
active registers itself from load and the counter's boundary. Separately, each reading in
the cases below is held against the model's temperature within the fit residual (0.1 C), the
model's agreement (0.02 C), three sigma of the noise (0.06 C) and A/N. Its 16 cases: the reset
state, a ramp from 92 to 114 C and back through warn (100/96 C) and shut (110/104 C) with one
edge each way, thresholds written one at a time in both orders, a clear at set and above it,
trims and thresholds rewritten while shut is high in mid-conversion and just after a boundary,
a reset inside the band with shut high, DOUT starting 60 and 100 us after reset, DOUT stuck
before the first reading, DOUT stuck and VTH missing after a reading, periods of 18.6 and
21.8 us with the discarded conversion after reset, a sensor that never starts, and the
two-point trim read through the counter on a clock locked to the period at each trim point
(printed without jitter, judged with it against 0.5 C at -40 C).

Any unknown output at a clock edge from the first reset on counts as a reset unknown in both.
The bench runs 61 cases and prints failures and reset_unknowns, which the logic_bench and
logic_reset rows judge. It took 9 minutes alone on this machine and 12 minutes (716 s) inside the CI run named under Results, the flags' testbench being the longer.

The counter testbench (tests/rtl/wt_convert_tb.sv, in `make test`) checks the arithmetic of
rtl/wt_ratio.sv against a 64-bit reference written apart from it: duty 0 to 1, each trim
alone and both over their full range in both signs, the largest counts the counter can
publish, quotients that saturate, and 6,000 random vectors, then trimmed readings through
DOUT. The thermal testbench (tests/rtl/wt_thermal_tb.sv) checks the code for every mu at both
ends of the offset against a wide-integer reference (at most 0.501 LSB from the readout line),
every flag rule, the load and boundary, the reset values, the fault and the watchdog.

### Implementation

flow/run.py takes wt_digital through the stock OpenROAD-flow-scripts for ihp-sg13g2
(flow/config.mk and flow/wt_digital.sdc) on 2 cores with a fixed seed, into build/flow or
signoff's run folder. It then times the routed netlist with its extracted SPEF in OpenSTA,
once with the slow Liberty (1.08 V, 125 C) and once with the fast one (1.32 V, -40 C), each
with 5 % derates on cell and net delays. The flow bench of signoff/wavetherm.toml runs it.

The SDC clocks clk at 5 ns, the CLOCK_MHZ default, with 1 ns of input and output delay, a
sg13g2_buf_4 driver and a 10 fF load. dout, ready and rst_n are false paths, because dout
and ready feed only the first flop of their synchronisers and rst_n only the clears of the
reset synchronisers. The register inputs and load are timed as ordinary synchronous inputs.

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack | 0.388 ns | 2.821 ns |
| Worst hold slack | 0.360 ns | 0.124 ns |

The router ended with no violation. These figures come from the flow bench of the CI run of
commit 9cac227 named under Results, in which the flow placed 4,150 standard cells in 368 s
(72,777 um2 of cells in a 150,276 um2 core, from `python3 flow/run.py` on commit 855dd5f with
the same figures). The worst setup path is one step of the divider in wt_ratio. The counter
alone took 1,210 cells before the trims.

## Documents

doc/design_review.rst holds the design review table and the test or run that covers each
finding. doc/crossings.md and doc/hot.md record the runs outside CI at the crossed corners
and at 140 and 150 C, doc/brownout.md those through supply events, and doc/ripple.md those
under supply ripple. doc/failures.md keeps the design failures met so far with their causes and fixes.
The reference for the technique is the MSc thesis "Integrating a Temperature Sensor into a
CMOS Image Sensor" (J. Markenhof, 2015), sections 5.3 to 5.5.
