"""Reading under a sine on the supply, averaged over whole periods"""
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import oscillator  # noqa: E402
from benches.measure import duty, periods  # noqa: E402

# Two settled periods from the settle at 45 us need the ripple at 100 us or later at ss_cold, -40 C
START = 100e-6
# The counter's longest accepted period, which bounds each run's length
LONGEST = 22e-6
STEP = 20e-9
STEPS_PER_CYCLE = 20
# The search for the edge that closes the last period fails until the run has reached it
SEARCH = re.compile(r"^\s*error: measure\s+closed\b.*$", re.I | re.M)


def settings():
    """Ripple frequency, amplitude, period count, phase and whether the frequency is the oscillator's own"""
    values = {name: float(os.environ.get(f"SIGNOFF_{name.upper()}", default))
              for name, default in (("ripple_hz", "1e6"), ("ripple_mv", "50"), ("ripple_periods", "10"),
                                    ("ripple_phase_deg", "0"), ("ripple_own", "0"))}
    if not all(math.isfinite(value) for value in values.values()):
        raise oscillator.BenchError(f"a ripple setting is not a number: {values}")
    if values["ripple_periods"] < 1 or values["ripple_periods"] != int(values["ripple_periods"]):
        raise oscillator.BenchError(f"ripple_periods of {values['ripple_periods']} is not a whole number of periods")
    if not values["ripple_own"] and values["ripple_hz"] <= 0:
        raise oscillator.BenchError(f"ripple_hz of {values['ripple_hz']} is not a frequency")
    return values


def supply(vdd, amplitude, frequency, delay):
    """The VDD source with a sine in series that starts from zero at delay"""
    if amplitude == 0:
        return f"VDD VDD 0 PWL(0 0 2u {vdd})"
    return f"VDD VDDDC 0 PWL(0 0 2u {vdd})\nVRIPPLE VDD VDDDC SIN(0 {amplitude:.6e} {frequency:.9e} {delay:.9e} 0 0)"


def body(source, start, count, threshold, step):
    """A transient that pauses at start, takes the settled period and stops after count whole periods more

    The pause and resume lets the run end a period and a half after the last period it needs,
    whatever the oscillator's period, in place of a stop set for the longest period.
    """
    bound = start + 2 * (count + 2) * LONGEST
    control = [
        "set wr_singlescale",
        "save v(dout)",
        f"stop when time > {start:.9e}",
        f"tran 10n {bound:.6e} 0 {step:.3e}",
        f"meas tran settled trig v(dout) val={threshold} rise=1 td={oscillator.SETTLE:.3e} "
        f"targ v(dout) val={threshold} rise=2 td={oscillator.SETTLE:.3e}",
        "let period = settled",
        f"let target = {start:.9e} + {count + 1.5} * period",
        "let closed = 0",
        f"while closed < {start:.9e}",
        "  delete all",
        "  stop when time > $&target",
        "  resume",
        f"  meas tran closed when v(dout)={threshold} rise={count + 1} td={start:.9e}",
        f"  if target > {bound:.6e}",
        "    break",
        "  end",
        "  let target = target + 2 * period",
        "end",
        "wrdata ripple.txt v(dout)",
    ]
    return "\n".join([oscillator.circuit(supply=source), ".control", *control, ".endc"])


def simulate(folder, header, netlist, source, start, count, threshold, step, name):
    oscillator.run(folder, oscillator.deck(header, netlist, body(source, start, count, threshold, step), f"sensor, {name}"),
                   name, expected=SEARCH)
    time, dout = periods.read_run(Path(folder) / "ripple.txt", "time and DOUT columns", 2)
    (Path(folder) / "ripple.txt").rename(Path(folder) / f"{name}.txt")
    return time, dout


def main(argv=None):
    args = duty.arguments(__doc__, argv)
    values = settings()
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    threshold = float(os.environ.get("SIGNOFF_VDDD", "1.2")) / 2
    slope, _ = duty.load_readout(oscillator.ROOT / "benches/readout.txt")
    header, netlist = oscillator.environment_files()
    folder = Path(args.folder)
    amplitude = values["ripple_mv"] * 1e-3
    count = int(values["ripple_periods"])
    turn = values["ripple_phase_deg"] / 360

    # Take the ripple's frequency and start from a first run without it, at the oscillator's own frequency
    # The run before the ripple starts is the same in both, so its rising edge is the second run's too.
    if values["ripple_own"]:
        time, dout = simulate(folder, header, netlist, supply(vdd, 0, 0, 0), START, 0, threshold, STEP, "settle")
        edge = periods.whole_periods(time, dout, threshold).closes
        edge = edge[edge >= START][0]
        settled = periods.settled_reference(time, dout, threshold, oscillator.SETTLE, edge)
        frequency = 1 / np.mean(settled.lengths)
        delay = edge + turn / frequency
        print(f"own frequency from the settled period: {frequency:.1f} Hz, rising edge at {edge * 1e6:.4f} us")
    else:
        frequency = values["ripple_hz"]
        delay = START + turn / frequency

    # Run the sensor under the ripple
    step = min(STEP, 1 / (STEPS_PER_CYCLE * frequency))
    source = supply(vdd, amplitude, frequency, delay)
    print(f"supply: {' / '.join(source.splitlines())}", flush=True)
    time, dout = simulate(folder, header, netlist, source, delay, count, threshold, step, "ripple")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")

    # Read the periods under the ripple against the settled ones before it
    reference, read, average, single = periods.ripple_shift(time, dout, threshold, oscillator.SETTLE, delay, count,
                                                            slope)
    for opening, length, shift in zip(read.opens, read.lengths, single):
        print(f"  period from {opening * 1e6:8.3f} us, {length * 1e6:.4f} us: {shift:+.4f} C")
    worst = duty.worst(list(single))
    print(f"ripple_hz = {frequency:.1f}")
    print(f"ripple_mv = {values['ripple_mv']:g}")
    print(f"ripple_phase_deg = {values['ripple_phase_deg']:g}")
    print(f"ripple_start_us = {delay * 1e6:.4f}")
    print(f"settled_mu = {reference.pooled_mu():.6f}")
    print(f"settled_periods = {len(reference)}")
    print(f"settled_period_us = {np.mean(reference.lengths) * 1e6:.4f}")
    print(f"periods = {len(read)}")
    print(f"period_us = {np.mean(read.lengths) * 1e6:.4f}")
    print(f"worst_period_c = {worst:+.4f}")
    print(f"shift_signed_c = {average:+.4f}")
    print(f"shift_c = {abs(average):.4f}")
    return 0


if __name__ == "__main__":
    duty.command(main, (oscillator.BenchError,))
