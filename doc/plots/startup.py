"""Start-up after a 10 us supply ramp at each corner"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from benches.measure import duty, startup  # noqa: E402

WINDOW_US = 80
# departures below this are drawn on it
FLOOR_C = 1e-3


def load(run, corner, slope):
    """Waveforms of one corner's run, the reading's departure per period and both settling times"""
    path = common.bench_folder(run, "startup", corner) / "waveforms.txt"
    if not path.is_file():
        raise common.PlotError(f"{common.shown(path)} is missing: rerun the startup bench, whose deck writes it")
    time, vdd, ramp, dout = duty.read_table(path, "time, VDD, RAMP and DOUT", columns=4).T
    threshold = common.corner_parameter(corner, "vddd") / 2
    starts, _, mu = startup.periods(time, dout, threshold)
    final = float(np.mean(mu[-startup.FINAL_PERIODS:]))
    core, oscillator = startup.startup_times(time, dout, threshold, slope)
    return {"time": time, "vdd": vdd, "ramp": ramp, "starts": starts,
            "departure": np.abs(slope * (mu - final)), "core": core, "oscillator": oscillator}


def draw(runs, note, output):
    fig, axes = common.figure(3)
    supply, ramp, reading = axes[:, 0]
    for corner, run in runs.items():
        color = common.COLORS.get(corner, "0.3")
        time = run["time"] * 1e6
        supply.plot(time, run["vdd"], color=color, lw=1, label=corner)
        ramp.plot(time, run["ramp"], color=color, lw=0.8)
        reading.semilogy(run["starts"] * 1e6, np.maximum(run["departure"], FLOOR_C), "o-", color=color, ms=3, lw=1,
                         label=f"{corner}, settled at {run['oscillator'] * 1e6:.1f} us")
    reading.axhline(startup.MU_TOLERANCE_C, color="0.3", ls="--", lw=1)
    reading.text(WINDOW_US, startup.MU_TOLERANCE_C, f"{startup.MU_TOLERANCE_C:g} C ", ha="right", va="bottom", fontsize=8)
    supply.set_ylabel("VDD (V)", fontsize=8)
    ramp.set_ylabel("RAMP (V)", fontsize=8)
    reading.set_ylabel("|reading - final| (C)", fontsize=8)
    reading.set_xlabel("time (us)")
    reading.set_xlim(0, WINDOW_US)
    reading.set_ylim(FLOOR_C / 2, None)
    supply.legend(loc="lower right", fontsize=7, ncol=3)
    reading.legend(loc="upper right", fontsize=7)
    for axis in axes[:, 0]:
        axis.grid(alpha=0.3)
    common.finish(fig, "Start-up after a 10 us supply ramp", note, "startup.py", output)


def main(argv=None):
    args = common.parser(__doc__, "startup bench", corners=True).parse_args(argv)
    slope = common.readout_slope()
    runs = {corner: load(args.run, corner, slope) for corner in args.corners}
    note = (f"Startup runs: {common.shown(args.run)} ({common.netlist_source(args.run)}).\n"
            f"Each period's mu against the mean of the last three, in C.")
    draw(runs, note, args.output)
    return 0


if __name__ == "__main__":
    common.command(main)
