"""Reading error of the fine temperature sweep at each corner, in each trim mode and untrimmed"""
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

HEADER = ["temperature_c", "untrimmed_c", "trimmed_c", "two_point_c", "model_c", "period_us"]


def load(folder, corner):
    """The sweep of one corner as arrays named by the header, checked"""
    path = Path(folder) / f"{corner}.csv"
    if not path.is_file():
        raise common.PlotError(f"{common.shown(path)} is missing: run make sweep first")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [name.strip() for name in rows[0]] != HEADER:
        raise common.PlotError(f"{common.shown(path)}: the first line must be {','.join(HEADER)}")
    try:
        table = np.array([[float(value) for value in row] for row in rows[1:] if row], dtype=float)
    except ValueError as error:
        raise common.PlotError(f"{common.shown(path)}: unreadable value ({error})") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(HEADER):
        raise common.PlotError(f"{common.shown(path)}: expected rows of {len(HEADER)} numbers, two rows at least")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise common.PlotError(f"{common.shown(path)}: temperatures must rise and every value be a number")
    return dict(zip(HEADER, table.T))


def draw(sweeps, limit, two_point_limit, note, output):
    fig, axes = common.figure(3)
    trimmed, two_point, untrimmed = axes[:, 0]
    for corner, sweep in sweeps.items():
        color = common.COLORS.get(corner, "0.3")
        trimmed.plot(sweep["temperature_c"], sweep["trimmed_c"], color=color, lw=1, label=corner)
        two_point.plot(sweep["temperature_c"], sweep["two_point_c"], color=color, lw=1)
        untrimmed.plot(sweep["temperature_c"], sweep["untrimmed_c"], color=color, lw=1)
    for axis, bound in ((trimmed, limit), (two_point, two_point_limit)):
        for level in (-bound, bound):
            axis.axhline(level, color="tab:red", ls="--", lw=1)
        axis.set_ylim(-1.5 * bound, 1.5 * bound)
    trimmed.set_ylabel("offset trim (C)")
    two_point.set_ylabel("two-point (C)")
    untrimmed.set_ylabel("untrimmed (C)")
    untrimmed.set_xlabel("temperature (C)")
    trimmed.legend(loc="lower left", fontsize=8, ncol=3)
    for axis in (trimmed, two_point, untrimmed):
        axis.axhline(0, color="0.5", lw=0.8)
        axis.grid(alpha=0.3)
    common.finish(fig, f"Reading error over temperature (limits ±{limit:g} C offset trim, ±{two_point_limit:g} C two-point)",
                  note, "fine_sweep.py", output)


def main(argv=None):
    parser = common.parser(__doc__, corners=True)
    parser.add_argument("--folder", default="build/sweep", help="folder with one CSV for each corner")
    parser.add_argument("--source", default="real-number model", help="what made the sweep, for the footnote")
    args = parser.parse_args(argv)
    sweeps = {corner: load(args.folder, corner) for corner in args.corners}
    note = f"Sweep: {common.shown(args.folder)}/CORNER.csv from the {args.source}."
    draw(sweeps, common.spec_limit("reading_trimmed"), common.project_limit("reading_two_point"), note, args.output)
    return 0


if __name__ == "__main__":
    common.command(main)
