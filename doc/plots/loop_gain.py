"""Gain and phase of both bias loops at each corner"""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from benches.measure import loop  # noqa: E402

LOOPS = {"loop_ptat": ("PTAT core loop", "-"), "loop_vbe": ("VBE-to-current loop", "--")}


def load(run, bench, corner):
    """Frequency, loop gain, phase in degrees, phase margin and unity-gain frequency of one run"""
    folder = common.bench_folder(run, bench, corner)
    frequency, gain = loop.tian_gain(loop.read_ac(folder / "voltage.txt"), loop.read_ac(folder / "current.txt"))
    margin, crossing = loop.margin(frequency, gain)
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * round(phase[0] / (2 * np.pi))
    return frequency, gain, np.degrees(phase), margin, crossing


def draw(runs, note, output):
    fig, axes = common.figure(2)
    from matplotlib.ticker import MultipleLocator
    magnitude, phase = axes[:, 0]
    for (bench, corner), (frequency, gain, degrees, margin, crossing) in runs.items():
        name, style = LOOPS[bench]
        color = common.COLORS.get(corner, "0.3")
        label = f"{name}, {corner}: {margin:.0f} deg at {crossing / 1e3:.0f} kHz"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, color=color, lw=1)
        phase.semilogx(frequency, degrees, style, color=color, lw=1, label=label)
    magnitude.axhline(0, color="0.3", lw=0.8)
    phase.axhline(-180, color="0.3", lw=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.yaxis.set_major_locator(MultipleLocator(180))
    phase.legend(loc="lower left", fontsize=7)
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    common.finish(fig, "Bias loop gains, with phase margin and unity-gain frequency", note, "loop_gain.py", output)


def main(argv=None):
    args = common.parser(__doc__, "loop_ptat and loop_vbe benches", corners=True).parse_args(argv)
    runs = {(bench, corner): load(args.run, bench, corner) for bench in LOOPS for corner in args.corners}
    if not all(math.isfinite(run[3]) for run in runs.values()):
        raise common.PlotError("a phase margin is not a number")
    note = f"Loop runs (Tian probe): {common.shown(args.run)} ({common.netlist_source(args.run)})."
    draw(runs, note, args.output)
    return 0


if __name__ == "__main__":
    common.command(main)
