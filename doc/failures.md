# Design failures

Each entry is a failure met while the blocks were designed, with its cause and the fix that
went into the circuit, bench or tool.

## Start-up injector stayed on
The first start-up circuit used one PMOS of W/L 0.5/40 as its pull-up. It delivered about
2 uA, four times the 0.5 uA VBN sink, so node S stayed near 1 V and the injector kept pulling
G1 down against op-amp 1. V(B) ended 70 mV above V(A) and every mirror unit carried 1.14 uA
instead of 0.5 uA. The pull-up is now three W/L 0.5/50 devices in series, the sink is two
VBN units and the injector has L = 10 um. S then sits at 34 mV and READY is high at every
corner.

## Loop 2 had no phase margin
With the first op-amp (second stage W/L 24/50 at 2 uA, 4 pF Miller capacitor) the
VBE-to-current loop crossed at 261 kHz with -1 deg of margin at typical. An open-loop run
showed the op-amp's own output pole near 200 kHz, set by the 1200 um2 second-stage gate on
the Miller node. The second stage is now W/L 9.6/10 at 4 uA, the Miller capacitor 8 pF and
the zero resistor 60 kOhm. Loop 2 has 73 to 74 deg and loop 1 113 to 120 deg at tt,
ss_cold and ff_hot (schematic, loop_vbe and loop_ptat benches).

## Error budget disagreed with the transistors on alpha
The budget model first scaled IS with temperature using the emission coefficient at
temperature, NF(T). It then put the zero-curvature alpha at 9.41, where a DC sweep of the
transistor core gave 8.42. ngspice's VBIC scales IS with NF at TNOM and applies TNF to the
junction alone. With that form the budget gives 8.40.

## Core could rest at zero current behind its cascodes
At 60 C the operating point of the whole sensor found a state with G1 at 0 V, READY low and
V(A) 140 mV above V(B). The start-up injector held G1 down, but the cascode gate VC sat at
2.81 V because its bias diode is fed from the core itself, so every cascode was off and no
current flowed. The injector pulled only G1 and could not leave that state. A second
injector now pulls VC down while S is high, and the state no longer exists.

## Whole-sensor operating point failed
With the threshold present at DC, the operating point of the whole sensor failed in gmin
and source stepping and returned NaN. A relaxation oscillator has no stable DC state, and
the reset loop through the comparator and the hold capacitor has very high gain. Bringing
VTH up from 0 V after the start helped at 27 C but still failed at some temperatures and
mismatch samples (for example 60 C at tt, and sample 1 at 125 C), with NaN in every node.
The kit's npn13G2 thermal node also returned NaN there ("The temperature limiting function
received NaN"). Three changes were made. Self-heating is off in the npn13G2 units
(selft=0), since a unit dissipates under 0.5 uW. Every node carries 1 TOhm to ground
(rshunt=1e12, 1 pA at 1 V, far below the smallest branch current of 62 nA). The transient
benches start from the operating point with the analog supply at 0 V, which always
converges, and ramp it in 2 us. Readings are taken from 60 us on, when mu has settled to
within 2e-5 at tt and ff_hot and 1e-4 at ss_cold (0.015 and 0.07 C).

## Time steps too large near comparator decisions
Whole-sensor transients stopped with 'timestep too small' at 5 ns and even at 2 ns maximum
steps, each time at a comparator decision. The comparator's internal nodes carry only a few
fF, so their charge changes stay below ngspice's default charge tolerance (1e-14 C) and the
step control never shortens the step as they regenerate. With chgtol=1e-16 the step follows
those nodes, and the runs pass at tt, ss_cold and ff_hot with a 20 ns maximum step. The
period agrees with a 5 ns run within 1e-6.

## Counter in d_cosim could not follow the sensor's time steps
With the counter in the same run as the sensor, the Icarus shim of d_cosim stopped with
'time reversal' whenever ngspice rejected a time step after a clock event. The convert bench
now records DOUT from the sensor's run and replays it into the counter in a second run of
the same bench, which has no rejected steps.

## Schmitt trigger in the reset hold stalled the solver
A Schmitt trigger on the hold ramp stopped the transient at ff, -40 C and 3.0 V with
'timestep too small' as it regenerated. A weaker feedback ran but left only about 100 mV of
hysteresis. The hold is now read by a plain inverter, with the hold capacitor enlarged from
12 to 13.5 um square so that the hold stays at 11 ns or more.

## Toggle flop flipped at large time steps
In the control bench, maximum steps of 2 to 5 ns sometimes flipped the toggle flop within
one step while none of its inputs moved. The control bench runs with a 1 ns maximum step. The
whole-sensor benches run at 20 ns with the smaller charge tolerance, and the duty-cycle
measurement fails a run whose periods differ by more than 20 % or that has more than one
falling edge in a period, which is what a wrong toggle would leave.

## Counter testbench problems
The counter passed on its first run, and every failure was in its testbench. The resets
started low, so no falling edge reached the asynchronous reset and the outputs stayed
unknown. Icarus 13's $isunknown returned 1 for a concatenation of known output nets, so each
output is now checked on its own. 'inside' is a SystemVerilog keyword and was renamed. A
reset released while the source was still finishing a long period left dout high, so the
source now reports when it is idle.

## Comparator offset and delay
A plain inverter on the comparator's comparison node tripped about 1 V away from that
node's balance point, which gave 0.65 to 1.15 mV of systematic offset and read as -13 ns of
delay on the slow ramp. A second comparison against a replica branch balances at the same
voltage and leaves under 35 uV. Fast output nodes also coupled back into high-impedance
cross-coupled loads in stage 3 and held them 5 mV off, for a 17 ns rise, so the output
mirrors are cascoded and stage 3 has plain diode loads.

## Comparator mismatch and bias
With small input devices and cross-coupled loads at 0.75 strength, the comparator's offset
sigma was 25 to 30 mV and mismatch could push the loads toward latching. The input pair is
now 8/1 um on long NMOS diode loads and the stage 2 cross-coupled pair is half the diode
width, for an offset sigma of 7.7 mV in 24 samples. The uncascoded bias copy ran 19 % high
(idle 35.5 uA instead of 30 uA), so it was cascoded. A longer hold sink kicked the bias node
and made OUT chatter, which the bench's edge count caught, and that change was reverted.
A wider output mirror (1:8) crushed the mirror node at ss_cold, so the 1:6 ratio stayed.

## pSD gaps in the drawn core
The first layout of wt_core failed 198 pSD.b checks (pSD space 0.31 um). The npn13G2 units at
a 6.8 um pitch left 0.1 um between their pSD rings, and the ptap1 strips of the substrate ring
left 0.24 um of pSD gap at the corners, where the strips are kept 0.3 um apart so that their
contacts do not crowd. pSD now fills the array between the units' own openings, and each
corner gap of a ptap1 ring is covered in pSD.

## PTAT loop operating point on the extracted core
On the extracted core, the operating point of the loop_ptat bench failed at tt and ff_hot
('timestep too small' in the transient operating point, with NaN in every node). At ss_cold
it gave 120.5 deg, but only through ngspice's transient fallback. The schematic converges at
all three corners, though only after gmin stepping. There were three causes. The extracted
npn13G2 lines carry no selft, so self-heating was back on, and at ff_hot the kit's thermal
node returned NaN even from a good starting point. The dummy pMOS of the input quads, with
gate, drain, source and well on one net, stalled the operating point at tt, and so did the
schematic with its pair devices merely split in halves, under ngspice's default SPARSE
solver. A full .nodeset from the schematic's operating point did not help. The netlist that
is simulated now gets selft=0 on every unit and leaves out the devices whose terminals all
sit on one net, which carry no current or charge (make extracted). The decks that need an
operating point of the bias loops solve with KLU (.option klu). loop_ptat then gives 116.7,
120.3 and 113.3 deg at tt, ss_cold and ff_hot on the extracted core.

## Counter error with a period locked to the clock
At 50 MHz a 12.7 us period is 635 clock cycles. A period of a whole number of cycles keeps
DOUT's edges at one phase of the clock, so every period carries the same count of error in
n_high and 64 periods do not average it, which gives up to 1/635 of full scale (1.15 K).
The counter testbench, with periods locked at 1600 and 2540 cycles, finds errors of up to
0.88/N of full scale for N cycles per period, and about 1 LSB with 0.37 cycle more. The
counter now takes its clock as CLOCK_MHZ and defaults to 200 MHz, where the bound is 0.46 K
at the shortest period of 8 us and 0.29 K at 12.7 us.

## Convert bench below a folder with a capital letter
ngspice lowercases the path in the d_cosim sim_args, so the convert bench could not open
the compiled counter ("Unable to open input file") whenever the project sat below a folder
whose name has a capital letter, and it failed with "the counter never gave a valid
reading". The bench now copies the counter into its run folder and names it there without
a path.

## VBE units in triode behind a shared cascode gate
The degenerated VBE units shared the cascode gate VC with the G1 units but need about 0.3 V
more drain room. Their sources sit 0.14 to 0.18 V below VDD on the 200 kOhm degeneration,
and at twice the G1 units' current their saturation voltage is 0.36 V against 0.23 V. At
-40 C they lacked 145 to 165 mV of saturation at every corner (headroom bench), so the VBE
copy followed its own cascode's threshold. A VDD-referred VC diode lengthened from 20 to
50 um gave them 144 mV, but it ran in deep strong inversion at a PTAT current and moved VC
by 0.7 V between -40 and 125 C, which left the IP cascode 175 mV at 125 C. VC is now the
VGS of an NMOS diode (about 0.8 V) fed from VBN through a PMOS turn-around, and the smallest
margin is 335 mV over the three corners and both crossings at -40 C, 125 C and the corner's
own temperature. The typical nonlinearity rose from 0.108 to 0.158 C with this fix, because
the old VBE copy ran 0.12 % high at -40 C while in triode.

## Cascode gate fed straight from G1
The first ground-referenced VC came from a PMOS copy on G1 into the NMOS diode. The
operating point of the bias circuit then failed at tt below 27 C with NaN in every node,
and the transient fallback failed too, although a transient from a supply ramp settled
normally. With the diode fed through a turn-around mirror from VBN, VC hangs on the same
bias chain as before, and the operating point converges at every corner from -40 to 125 C.

## Op-amp loads limited by the mirror pole
Loads of 2400 um2 at the old W/L of 0.24 left the PTAT loop 59 deg at tt and 50 deg at
ff_hot with the 8 pF Miller capacitor, and 5400 um2 made it unstable. The tail current
follows G1 through VBN and VBP and pushes about three times more current into both pair
drains than the pair's differential signal does. The mirror cancels it below its pole at
DX, and above that pole the loop gain falls into a notch where its phase wraps. With op-amp
1's tail on a fixed copy of VBP, the same loads gave 64 deg. A lower W/L, which would cut
the loads' gm, raised DX until the pair left saturation at ff_hot. The loads are now
1176 um2 at the old W/L, so the offset sigma of op-amp 1 falls from about 0.41 to 0.32 mV,
and each op-amp has its own zero resistor (234 kOhm for the PTAT loop, 120 kOhm for the VBE
loop) with a 4 pF Miller capacitor.

## Long zero resistor left the operating point singular
With op-amp 1's zero resistor as one rppd of 900 um (234 kOhm), the operating point of the
loop_vbe and linearity benches failed at tt on the extracted core, with 'singular matrix' at
the internal node of that resistor's model. The same benches converged with 460 um. Each
op-amp's zero resistor is now two rppd halves in series, which keeps the same value.

## Operating point from an unsettled transient
The linearity bench gave 4.1 C of nonlinearity at tt, where 0.11 C was expected, because its
-40 C point read 3 % low. Its operating point had failed in Newton, gmin and source stepping
and came from ngspice's transient fallback, which runs 10 us by default. The bias loops take
tens of microseconds to settle, so that point had V(A) 1.9 mV away from V(B). The same sweep
run from 125 C down gave the right value at -40 C. Every deck that needs an operating point of
the bias loops now sets the fallback to 200 us (optran 1 1 1 100n 200u 0).

## Headroom bench loses its operating point at tt and -40 C
The headroom bench takes twelve operating points (three temperatures, both phases, both ends
of the ramp). On the extracted core its four points at -40 C fail at tt, in Newton, gmin and
source stepping and then in the transient fallback ('timestep too small' at a node of the
resistor chain), and ngspice's error voids the run. With KLU instead of SPARSE the tt points
converge but those at ss_cold fail. A supply ramp in the fallback did not help either. The
bench now reaches -40 and 125 C by a DC sweep of temperature from 27 C in 5 C steps, each
step starting from the one before, and takes an operating point afresh only at the corner's
own temperature. It then gives 517, 395 and 509 mV at tt, ss_cold and ff_hot.

## Logic testbench problems
The counter passed every case of the logic bench on its first run, and the failures were in
the testbench. A trial force on the net that the model's output port drives also froze the
model's own dout, because Icarus merges an output port with the net it drives, and the
model's phase could no longer be read while DOUT was stuck. The counter now takes DOUT
through a continuous assignment, and only that net is forced. Icarus 13 also rejects a
procedural force whose value is an automatic variable, so the level is forced as a constant
in each branch. The first run printed every temperature case without a name: a conditional
operator with $sformatf calls in both arms returned an empty string, and one with two string
literals padded the shorter one with a space. Those strings are now chosen with if and else.

## Noise bench could not hold the comparator at its trip point
The noise bench needs the comparator linearized at its trip point with its real bias. With
the threshold held by a fixed source, the operating point settled at a rail, because the hold
sink makes the comparator bistable within about 1 mV. A servo that set CMP to half the supply
worked at tt in Newton, but at ss_cold the bias loops need the transient fallback, in which
the servo and the hold formed a relaxation loop and never settled. A servo through 1 POhm,
meant to open it for AC, lost its operating point to the 1 TOhm that rshunt puts on every
node. The servo now holds CMP at 0.2 V, below the hold switch's threshold, which is also the
state in which the ramp crosses the threshold. It stays closed in the AC and noise runs, and
the post script divides it out of the measured gain.

At that point the comparator's gain at tt and ss_cold has a narrow peak near 30 MHz (20 dB
at tt) whose phase rises through the peak, so the linearized comparator has a complex pole
pair in the right half-plane. It grows with a time constant of about 150 ns, while the ramp
crosses the comparator's linear range of about 0.3 mV in a few nanoseconds, and the
comparator bench sees no chatter. The comparator is unchanged, and the noise estimate clips
the gain shape at its low-frequency value.

## DC temperature sweeps lagged the circuit
The model's first currents came from `dc temp` in 5 C steps from 25 C, and its reading at
ss_cold missed the transistors by 1.3 C. At -40 C the sweep gave 0.8 % more PTAT current
than a fresh operating point, and the transistor run agreed with the fresh one. Each sweep
point starts from the one before, and the bias loops settle short of it by a share that
grows with the step: 0.09 % of I_P at 1 C steps and 0.006 % at 0.1 C, slow and cold. The
same lag put a step near -40 C into the linearity bench, whose 5 C sweep read 0.49 C of
nonlinearity. Both decks now step by 0.25 C, and the linearity bench keeps the 5 C points
(0.156 C at typical). The model bench sweeps out from the corner's own temperature, because
a fresh operating point at -40 C failed at typical.

## Model gave the reset to the wrong phase
The first model added the reset that follows each comparator edge to the phase that had just
ended, and read mu 2.5 C high at -40 C although its period matched the transistors to 0.01 %.
DOUT changes as the comparator fires, so that reset belongs to the phase that follows, and
it is 60 ns after a PTAT phase and 107 ns after a VBE phase at typical and -40 C. The model
now opens each phase with its reset, and agrees within 0.03 C at every corner.

## Comparator input pair in triode at a low threshold
At ff_hot with VTH at 0.8 V the NMOS diode loads of stage 1 held the PMOS pair's drains above
VTH + |VTP|, so the pair ran in triode. The comparator then took 73 uA and needed about
150 mV of input before its supply current moved. Stage 1 now loads the pair with rppd
resistors, whose drop follows the PTAT bias (0.24 to 0.43 V over the corners), and the pair
keeps at least 0.8 V of saturation margin there. The first resistor loads, with a 2 x 8 um
pair and 290 um of rppd, slowed stage 1 to a 12.3 ns dead time at tt. A smaller pair, a
narrower resistor and a fourth tail unit brought it back to 9.6 ns.

## Stage 3 leaked into the output mirrors
With stage 1 fixed, the off side of stage 3 still carried 0.44 uA at ff_hot, because its
on-side device ran in triode and lifted the tail node. The 1:6 output mirrors multiplied it
about 18 times. A constant sink of about a third of a unit on each stage-3 load now takes
that leak. W/L 0.5 left only 1.8 times margin over it at ff_hot and W/L 1 cost 0.35 ns, so
the sink is W/L 0.7.

## Switching swing could not be read from OUT
The hold that gives the comparator its hysteresis makes OUT snap within 0.2 mV, so OUT's
10 to 90 % input width looked fine even with the pair in triode. The bench reads the
switching swing from the supply current instead: the input below VTH at which the current
first rises 20 % above idle on the slow ramp.

## A 1.5 V dip passed the first counter rules on the model
The first model of a falling supply kept READY high down to 1.39 V, so a 10 us dip to 1.5 V
stretched one period to 17 to 21.7 us, inside the 22 us bound, and a reading 4.7 C high was
published. The transistor runs of make brownout show READY falling in that dip (within 1 us
at 1.5 V, again at 1.26 V on the way to 0.8 V). The model now takes its supply levels from
those runs, and the case passes. The two cases that drove the model to a long phase and a
long period by a low supply moved from 2.0 and 2.42 V to 1.65 and 1.75 V, where the new model
gives those phases.

## The synchroniser fault became harmless
The planted fault that reset the DOUT synchroniser to 0 started the first conversion after
reset in mid-phase. Once the counter discards the first conversion after reset, that
conversion is never published, so the logic bench no longer saw the fault. It was replaced by
a discard that only reset arms, which publishes the first conversion after an error or a rise
of READY and fails 11 cases of the logic bench.

## Replay testbench compared strings in a case statement
Icarus 13 compiled a case statement on a string read by $fscanf, then stopped on every event
with an operand width error and still exited 0, so the first replay published nothing. The
testbench reads the signal name into a 64-bit vector and compares with if, and the replay's
reader fails on any line it does not know.

## Reading moves while VDD slews
In the 1 ms ramp at typical, DOUT's duty cycle read 0.0073 high (+5.3 C) for as long as VDD
slewed at 3.3 V/ms, with READY high and every period near 12.4 us. A linear slew of -3 V/ms
inside 3.0 to 3.6 V read -5.17 C in every period, and +2 V/ms read +3.25 C. The cause was the
op-amps' Miller capacitors. Each ran from the first stage's output, which an NMOS mirror sets
one VGS above VSS, to a gate line that must follow VDD, so a slew drew C*dVDD/dt (12.2 nA at
3 V/ms) from the first stage, an input error of 1.83 mV in op-amp 1. Returning the capacitor
to VDD would have left the same current on the same node. Each op-amp now drives its gate
line as a current into a diode to VDD (wt_opamp_ptat, wt_opamp_vbe), so the line follows VDD
with no input error, and every node set from VSS keeps its capacitance to VSS. The slew bench
reads -0.044 and +0.043 C at -3 and +3 V/ms with 0.018 mV of input error, and the rerun of
make brownout reads 0.031 C during the 1 ms ramp (doc/brownout.md). The datasheet still has
the supervisor hold the counter in reset until VDD is in range, because below it the core has
no headroom and READY now stays high in a 10 us dip to 1.5 V.

## Linearity sweep lost its operating point at -40 C
With the comparator's new resistor loads on ICMP, the linearity bench's DC sweep from -40 C
could not find its first operating point (gmin and source stepping failed, then the
transient fallback stopped with timestep too small, singular at op-amp 1's zero resistor).
The model bench, which sweeps out from the corner's temperature, still converged. The
linearity bench now sweeps from 27 C down to -40 C and from 27 C up to 125 C, so only the
first point is solved from scratch, and the same 5 C points are kept.

## Model agreement grew at ss_cold
With the present comparator the model agrees with the transistors within 0.15 C at ss_cold
(0.027 C before), from 125 C, where the model's mu is 0.0002 low. The comparator's delay is
modelled as linear in the logarithm of the ramp slope between the two slopes that the timing
run measures, and the new comparator's delay may follow that less closely. This was not
traced, and the row's 0.5 C still holds.

## Ratio arithmetic left valid known before the first reset
The first wt_ratio held its multiply and divide steps in an enumerated state whose default
branch assigned a state, and Icarus ran that assignment before the first reset, so valid
became known at power-up. The logic bench's power-up case, which requires every output to be
unknown until the first reset, caught it. The arithmetic now keeps two plain flags, cleared
only by the reset.

## The counter's quick-conversion case counted on the old divider
The counter testbench expected one reading about every 18 clock cycles when a conversion is
shorter than the arithmetic. With the trims the products and the quotient take 35 cycles,
so the case now expects one reading about every 36 cycles (it saw 34), and the testbench's
latency monitor waits the exact 39 edges from the closing rise to valid.

## Model sweep compared a conversion with one jittered period
With the noise estimate's jitter, model/sweep.py first printed the counter's reading against
the model's duty cycle, which is that of the model's last period, and reported -0.41 C at tt.
That is one period's jitter, not the counter's error. The sweep now prints that comparison
only without jitter, and judges the jittered runs by their reading errors alone.

## A single gain stage lost its phase to the tail current
The first op-amp 1 of the supply-rejection redesign was its first stage alone, with a
transconductor ratioed to the loads feeding the G1 diode, compensated by that
transconductor's gate. Its PTAT loop crossed at 36 kHz with 42 deg at typical. The tail
current follows G1 through VBN and VBP, and above the mirror pole at DX (near 144 kHz) its
share on the DY side is no longer cancelled. That path is about 2.7 times the signal path and
feeds back positively. With an ideal tail current the same loop had 70 deg. Four VBP units now
feed G1. They follow G1 the other way, stiffen the line by about 1.3 times the diode's gm up
to the VBP pole, and give 111 deg at 40 kHz. A smaller transconductor gate (40 um long in
place of 60 um) raised the crossing to 58 kHz but rang on start-up. A low-pass filter on the
tail's gate, tried next, left the core stuck or drifting for tens of microseconds after the
start-up released it. Current sinks that take most of the pair current would cut the tail's
share, but they add as much offset as the loads carry now. These figures come from design
decks of the bias circuit with its steered currents held, at typical, outside the project.

## Diode gate lines slowed start-up
Each gate line is now a diode that sits off until its op-amp drives current into it, where
the landed op-amps' outputs started low and turned the mirrors fully on. Without help the
bias loops crawled up from a starved bias, and the core settled to 0.1 C near 48 to 58 us
(design decks, 2 us ramp). The start-up now charges op-amp 1's DY and op-amp 2's second-stage
output while S is high. Shorting each op-amp's DX to DY during start-up in place of the kicks
gave 57 us, and stronger kicks gave no gain. The startup bench reads 38.7, 45.0 and 29.5 us at
tt, ss_cold and ff_hot after a 10 us ramp (25.3, 25.4 and 31.3 us before), inside the 100 us
rows but slower at tt and ss_cold. The loop's bandwidth, set by the mirror pole at DX, limits
the last part of the settling. With the trim benches' 2 us ramp every period that starts after
45 us is within 0.002 C of the final reading at every corner and temperature, so their read
point stays at 45 us.

## Op-amp 2's transconductor left saturation at ss_cold
The degenerated transconductor of op-amp 2 first had W/L 2/4 and 250 kOhm. The headroom bench,
which now also reads both gate-line transconductors, gave -36 mV at ss_cold, because the
source drop grows with the VBE current in the cold and the kit's high rppd corner. At W/L 8/2
and 220 kOhm it has 300 mV at ss_cold, and the VBE loop keeps 68 deg at ff_hot.

## Op-amp 1's load quad reached VSS only through the substrate
The first drawing of wt_opamp_ptat put its load quad in a ptap ring that joined VSS nowhere
but through the substrate, so LVS found the loads' sources open from the block's VSS. The
quad's VSS tracks now run on to the outer ptap ring, which carries the VSS label.

## Circuit faults stopped reaching drawn blocks
Once the mirror and both op-amps had their layout keys, the whole sensor simulated their
extractions, and the planted faults that patched only their schematics (small_miller_cap,
double_ptat_copy, miller_to_gate_line) no longer changed what was simulated. Each patch now
makes its slip in the schematic and in the layout script alike, the patched block still
matches in LVS, and the fault's build reruns `make extracted` before its row.

## A planted fault was caught only by an error
The first fault for lost instance names was judged by the headroom row. With the names lost,
every headroom run stopped with "no such device", and signoff counts a voided run as no catch,
so the fault failed in CI. The bench is right to stop there, so the fault is now judged by the
extraction edit's own test, which fails on the patched copy and names the case.

## The gate-line Miller fault stopped the slew bench
The Miller fault in the drawn op-amp 1 first shrank XMS to a sixteenth of its area, as the
schematic fault had. With the extraction's capacitances the PTAT loop kept 52.6 deg at ff_hot
and rang for about 19 us after the start-up kick, so at 45 us the slew bench found the
oscillator unsettled and gave no figure. XMS at a quarter of its area keeps 70 deg or more and
the bench reads 6.12 and 5.62 C.

## Fault builds raced on the kit's PCell library
Two planted faults whose builds ran `make layout` at the same time failed to build in CI: the
kit's PCell library writes a preprocessed module into the temporary folder on import and
removes it, and the second drawing found the file gone. layout/draw.py now gives each drawing
a temporary folder of its own. Four `make layout` runs in four copies at once then all passed
with GDS equal to the single run's.
