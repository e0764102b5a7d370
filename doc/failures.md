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

## Whole-sensor operating point failed
With the threshold present at DC, the operating point of the whole sensor failed in gmin
and source stepping and returned NaN. A relaxation oscillator has no stable DC state, and
the reset loop through the comparator and the hold capacitor has very high gain. The
transient benches now bring VTH up from 0 V after the run starts, as a late on-chip
reference would. At DC the ramp is then held in reset with the comparator output high, a
consistent state, and the first rise of VTH checks the recovery that the level-sensitive
reset provides.

## npn13G2 stalled the solver at large time steps
With a 20 ns maximum step the whole-sensor transient stopped with 'timestep too small' in
an npn13G2 unit of group A. With 5 ns it runs, and the duty cycle agrees with 2 ns and 1 ns
runs within 2e-7.

## Schmitt trigger in the reset hold stalled the solver
A Schmitt trigger on the hold ramp stopped the transient at ff, -40 C and 3.0 V with
'timestep too small' as it regenerated. A weaker feedback ran but left only about 100 mV of
hysteresis. The hold is now read by a plain inverter, with the hold capacitor enlarged from
12 to 13.5 um square so that the hold stays at 11 ns or more.

## Toggle flop flipped at large time steps
In the control bench, maximum steps of 2 to 5 ns sometimes flipped the toggle flop within
one step while none of its inputs moved. The control bench runs with a 1 ns maximum step. The
whole-sensor benches run at 5 ns, and the duty-cycle measurement fails a run whose periods
differ by more than 20 % or that has more than one falling edge in a period, which is what
a wrong toggle would leave.

## Counter testbench problems
The counter passed on its first run, and every failure was in its testbench. The resets
started low, so no falling edge reached the asynchronous reset and the outputs stayed
unknown. Icarus 13's $isunknown returned 1 for a concatenation of known output nets, so each
output is now checked on its own. 'inside' is a SystemVerilog keyword and was renamed. A
reset released while the source was still finishing a long period left dout high, so the
source now reports when it is idle.
