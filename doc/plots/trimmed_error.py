"""Trimmed reading error against temperature for every corner and mismatch sample"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

TEMPERATURES = (-40.0, 27.0, 125.0)
FOLDER = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<sample>\d+))?$")


def load(run):
    """Errors at -40, 27 and 125 C of each trim run, keyed by corner and sample (0 for none)"""
    trim = Path(run) / "spec" / "trim"
    if not trim.is_dir():
        raise common.PlotError(f"{common.shown(trim)} is missing: run the trim bench into {common.shown(run)} first")
    errors = {}
    for folder in sorted(path for path in trim.iterdir() if path.is_dir()):
        log = folder / "command.log"
        if not log.is_file():
            raise common.PlotError(f"{common.shown(log)} is missing")
        try:
            values = common.figures(log.read_text(), ["error_m40_c", "error_125_c"])
        except common.PlotError as error:
            raise common.PlotError(f"{common.shown(log)}: {error}, so that run failed") from None
        match = FOLDER.match(folder.name)
        errors[match["corner"], int(match["sample"] or 0)] = (values["error_m40_c"], 0.0, values["error_125_c"])
    if not errors:
        raise common.PlotError(f"{common.shown(trim)} holds no run")
    return errors


def draw(errors, limit, note, output):
    fig, axes = common.figure()
    axis = axes[0, 0]
    labelled = set()
    for (corner, sample), values in sorted(errors.items()):
        color = common.COLORS.get(corner, "0.3")
        style = {"lw": 2, "marker": "o"} if sample == 0 else {"lw": 0.8, "alpha": 0.5, "marker": "."}
        label = None if corner in labelled else corner
        labelled.add(corner)
        axis.plot(TEMPERATURES, values, color=color, label=label, **style)
    for level in (-limit, limit):
        axis.axhline(level, color="tab:red", ls="--", lw=1)
    axis.text(-40, limit, f" limit ±{limit:g} C", color="tab:red", va="bottom", fontsize=8)
    axis.axhline(0, color="0.5", lw=0.8)
    axis.set_ylim(-1.25 * limit, 1.25 * limit)
    axis.set_xticks(TEMPERATURES)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("error after the 27 C trim (C)")
    axis.grid(alpha=0.3)
    axis.legend(loc="lower left", fontsize=8)
    common.finish(fig, "Trimmed reading error", note, "trimmed_error.py", output)


def main(argv=None):
    args = common.parser(__doc__, "trim bench").parse_args(argv)
    errors = load(args.run)
    samples = sum(1 for _, sample in errors if sample)
    corners = sorted({corner for corner, _ in errors}, key=lambda name: (name not in common.CORNERS, name))
    spread = f"{samples} mismatch samples (thin lines)" if samples else "no mismatch samples"
    note = f"Trim runs: {common.shown(args.run)} ({common.netlist_source(args.run)}), {', '.join(corners)}, {spread}."
    draw(errors, common.spec_limit("reading_trimmed"), note, args.output)
    return 0


if __name__ == "__main__":
    common.command(main)
