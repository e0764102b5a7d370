"""Start-up times from the 10 us supply ramp"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from benches.measure import duty  # noqa: E402

TOLERANCE = 1e-3


def read(path):
    return duty.read_table(path, "time, DOUT, V(B) and V(A) columns", columns=4, rows=10).T


def settle_time(time, value, tolerance=TOLERANCE, final_window=5e-6):
    """Last time the value was outside tolerance of its final mean"""
    tail = time >= time[-1] - final_window
    final = float(np.mean(value[tail]))
    if np.ptp(value[tail]) > tolerance:
        raise duty.MeasureError(f"still moving by {np.ptp(value[tail]) * 1e3:.2f} mV at the end of the run")
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    return 0.0 if len(outside) == 0 else float(time[min(outside[-1] + 1, len(time) - 1)])


def first_period_end(time, dout, threshold):
    rising, _ = duty.edges(time, dout, threshold)
    if len(rising) < 2:
        raise duty.MeasureError(f"DOUT rose {len(rising)} times, so no full period was completed")
    return float(rising[1])


def main(argv=None):
    args = duty.arguments(__doc__, argv)
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    time, dout, node_b, node_a = read(Path(args.folder) / "startup.txt")
    core = max(settle_time(time, node_b), settle_time(time, node_b - node_a))
    print(f"core_us = {core * 1e6:.3f}")
    print(f"oscillator_us = {first_period_end(time, dout, vddd / 2) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    duty.command(main)
