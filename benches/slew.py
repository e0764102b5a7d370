"""Reading of every period during a supply slew inside 3.0 to 3.6 V"""
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import oscillator  # noqa: E402
from benches.measure import duty, periods  # noqa: E402

LOW = 3.0
HIGH = 3.6
# Two settled periods from the settle at 45 us need the slew at 100 us or later at ss_cold, -40 C,
# where a period is about 17.6 us.
START = 100e-6
AFTER = 1e-6
OPAMP1 = ("v(xdut.xbias.a)", "v(xdut.xbias.b)")


def supply(rate):
    """The VDD source for a slew of rate V/ms, its start and end, and the run's stop"""
    if not np.isfinite(rate) or rate == 0:
        raise oscillator.BenchError(f"a slew of {rate} V/ms does not move the supply")
    begin, finish = (HIGH, LOW) if rate < 0 else (LOW, HIGH)
    end = START + (HIGH - LOW) / abs(rate) * 1e-3
    source = f"VDD VDD 0 PWL(0 0 2u {begin} {START:.6e} {begin} {end:.6e} {finish})"
    return source, end, end + AFTER


def body(source, stop):
    vectors = " ".join(("v(dout)", *OPAMP1))
    return "\n".join([oscillator.circuit(supply=source), ".control", "set wr_singlescale", f"save {vectors}",
                      f"tran 10n {stop:.6e} 0 20n", f"wrdata slew.txt {vectors}", ".endc"])


def main(argv=None):
    args = duty.arguments(__doc__, argv, measure_only={"action": "store_true",
                                                       "help": "read the run already in the folder"})
    rate = float(os.environ.get("SIGNOFF_SLEW_V_PER_MS", "-3"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    slope, _ = duty.load_readout(oscillator.ROOT / "benches/readout.txt")
    folder = Path(args.folder)

    # Run the sensor through the slew
    source, end, stop = supply(rate)
    print(f"supply: {source}", flush=True)
    if not args.measure_only:
        header, netlist = oscillator.environment_files()
        oscillator.run(folder, oscillator.deck(header, netlist, body(source, stop), "sensor through a supply slew"),
                       "slew")
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"ngspice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")

    # Read every period inside the slew against the settled ones before it
    time, dout, node_a, node_b = periods.read_run(folder / "slew.txt", "time, DOUT and op-amp 1 input columns", 4)
    reference, during, shifts = periods.slew_shifts(time, dout, vddd / 2, oscillator.SETTLE, START, end, slope)
    for opening, length, shift in zip(during.opens, during.lengths, shifts):
        print(f"  period from {opening * 1e6:8.3f} us, {length * 1e6:.4f} us: {shift:+.4f} C")
    worst = duty.worst(list(shifts))
    print(f"slew_v_per_ms = {rate:g}")
    print(f"settled_mu = {reference.pooled_mu():.6f}")
    print(f"settled_periods = {len(reference)}")
    print(f"settled_period_us = {np.mean(reference.lengths) * 1e6:.4f}")
    print(f"periods = {len(during)}")
    print(f"shift_mean_c = {np.mean(shifts):+.4f}")
    print(f"shift_signed_c = {worst:+.4f}")
    print(f"shift_c = {abs(worst):.4f}")

    # Op-amp 1's input error against its settled value
    error = node_a - node_b
    settled = periods.span_mean(time, error, reference)
    moved = periods.period_means(time, error, during) - settled
    print(f"opamp1_settled_mv = {settled * 1e3:+.4f}")
    print(f"opamp1_error_mv = {(periods.span_mean(time, error, during) - settled) * 1e3:+.4f}")
    print(f"opamp1_error_worst_mv = {duty.worst(list(moved)) * 1e3:+.4f}")
    return 0


if __name__ == "__main__":
    duty.command(main, (oscillator.BenchError,))
