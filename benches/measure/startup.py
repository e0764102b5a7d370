"""Start-up times from the 10 us supply ramp"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from benches.measure import duty  # noqa: E402

MU_TOLERANCE_C = 0.1
PERIOD_TOLERANCE = 0.02
FINAL_PERIODS = 3


def read(path):
    return duty.read_table(path, "time and DOUT columns", columns=2, rows=10).T


def periods(time, dout, threshold):
    """Start, length and mu of every whole period, mu NaN where a period lacks one falling edge"""
    rising, falling = duty.edges(time, dout, threshold)
    if len(rising) < FINAL_PERIODS + 2:
        raise duty.MeasureError(f"DOUT rose {len(rising)} times, too few to show a settled oscillator")
    starts, ends = rising[:-1], rising[1:]
    mu = np.full(len(starts), np.nan)
    for index, (start, end) in enumerate(zip(starts, ends)):
        fall = falling[(falling > start) & (falling < end)]
        if len(fall) == 1:
            mu[index] = (fall[0] - start) / (end - start)
    return starts, ends - starts, mu


def settled_from(starts, values, tolerance):
    """Start of the first period from which every value lies within tolerance of the final one

    The final value is the mean of the last FINAL_PERIODS periods, which must agree within
    half the tolerance, and at least FINAL_PERIODS periods must follow the point found.
    """
    tail = values[-FINAL_PERIODS:]
    if not np.all(np.isfinite(tail)) or np.ptp(tail) > tolerance / 2:
        raise duty.MeasureError(f"the last {FINAL_PERIODS} periods still move by {np.ptp(tail):.3g}")
    final = float(np.mean(tail))
    outside = np.nonzero(~(np.abs(values - final) <= tolerance))[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if first > len(values) - FINAL_PERIODS:
        raise duty.MeasureError("the run ends before enough settled periods follow")
    return float(starts[first])


def startup_times(time, dout, threshold, slope):
    """Times from which mu stays within MU_TOLERANCE_C and the period within PERIOD_TOLERANCE"""
    starts, lengths, mu = periods(time, dout, threshold)
    core = settled_from(starts, mu, MU_TOLERANCE_C / abs(slope))
    final_length = float(np.mean(lengths[-FINAL_PERIODS:]))
    oscillator = max(core, settled_from(starts, lengths, PERIOD_TOLERANCE * final_length))
    return core, oscillator


def main(argv=None):
    args = duty.arguments(__doc__, argv)
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    slope, _ = duty.load_readout(ROOT / "benches/readout.txt")
    time, dout = read(Path(args.folder) / "startup.txt")
    core, oscillator = startup_times(time, dout, vddd / 2, slope)
    print(f"core_us = {core * 1e6:.3f}")
    print(f"oscillator_us = {oscillator * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    duty.command(main)
