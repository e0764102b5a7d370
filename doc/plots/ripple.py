"""Reading shift under 50 mV of supply ripple against its frequency"""
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

CONFIGURATION = common.ROOT / "benches/ripple/wavetherm_ripple.toml"
FIGURES = ("ripple_hz", "ripple_phase_deg", "periods", "shift_signed_c", "worst_period_c", "ngspice_cpu_s")


def cases():
    """Each run of make ripple by name, and whether it is at the oscillator's own frequency"""
    if not CONFIGURATION.is_file():
        raise common.PlotError(f"{common.shown(CONFIGURATION)} is missing")
    corners = tomllib.loads(CONFIGURATION.read_text()).get("corner", [])
    return {corner["name"]: bool(corner.get("params", {}).get("ripple_own", 0)) for corner in corners}


def load(folder, name):
    """The figures of one run of make ripple"""
    path = Path(folder) / name / "spec" / "ripple_sweep" / name / "command.log"
    if not path.is_file():
        raise common.PlotError(f"{common.shown(path)} is missing: run make ripple first")
    return common.figures(path.read_text(), FIGURES)


def shown_frequency(hertz):
    if hertz >= 1e6:
        return f"{hertz / 1e6:.4g} MHz"
    return f"{hertz / 1e3:.4g} kHz"


def table(runs, own):
    """The runs as the rows of a Markdown table, the worst oscillator-frequency phase marked"""
    worst = max((name for name in runs if own[name]), key=lambda name: abs(runs[name]["shift_signed_c"]), default=None)
    lines = ["| Run | Ripple | Phase | Periods | Average shift | Worst single period | CPU |",
             "|---|---|---|---|---|---|---|"]
    for name, run in runs.items():
        frequency = shown_frequency(run["ripple_hz"])
        mark = " (worst of four)" if name == worst else ""
        lines.append(f"| {name} | {frequency} | {run['ripple_phase_deg']:g} deg | {run['periods']:.0f} | "
                     f"{run['shift_signed_c']:+.3f} C{mark} | {run['worst_period_c']:+.2f} C | "
                     f"{run['ngspice_cpu_s']:.0f} s |")
    return "\n".join(lines)


def draw(runs, own, limit, note, output):
    fig, axes = common.figure(2)
    average, single = axes[:, 0]
    for axis, key in ((average, "shift_signed_c"), (single, "worst_period_c")):
        fixed = [(run["ripple_hz"], run[key]) for name, run in runs.items() if not own[name]]
        locked = [(run["ripple_hz"], run[key], run["ripple_phase_deg"]) for name, run in runs.items() if own[name]]
        if fixed:
            axis.semilogx(*zip(*sorted(fixed)), "o-", color="tab:blue", ms=5, lw=1, label="fixed frequency")
        for frequency, value, phase in locked:
            axis.semilogx(frequency, value, "D", color="tab:red", ms=5)
            axis.annotate(f"{phase:g} deg", (frequency, value), textcoords="offset points", xytext=(6, -3),
                          fontsize=7)
        if locked:
            axis.plot([], [], "D", color="tab:red", ms=5, label="own frequency, four phases")
        axis.axhline(0, color="0.5", lw=0.8)
        axis.grid(alpha=0.3, which="both")
    for level in (-limit, limit):
        average.axhline(level, color="tab:red", ls="--", lw=1)
    average.set_ylabel("average shift (C)", fontsize=8)
    single.set_ylabel("worst single period (C)", fontsize=8)
    single.set_xlabel("ripple frequency (Hz)")
    average.legend(loc="lower left", fontsize=7)
    common.finish(fig, f"Reading under 50 mV peak ripple on VDD = 3.3 V, typical, 27 C (row ±{limit:g} C)", note,
                  "ripple.py", output)


def main(argv=None):
    parser = common.parser(__doc__)
    parser.add_argument("--folder", default="build/ripple", help="folder with one signoff run folder for each run")
    args = parser.parse_args(argv)
    own = cases()
    runs = {name: load(args.folder, name) for name in own}
    sources = {common.netlist_source(Path(args.folder) / name) for name in own}
    if len(sources) != 1:
        raise common.PlotError(f"the runs in {common.shown(args.folder)} used different netlists: {sorted(sources)}")
    print(table(runs, own))
    periods = {int(run["periods"]) for run in runs.values()}
    note = (f"Runs of make ripple: {common.shown(args.folder)}/RUN ({sources.pop()}).\n"
            f"Each over {'/'.join(map(str, sorted(periods)))} whole DOUT periods against the settled reading before "
            "the ripple.")
    draw(runs, own, common.project_limit("supply_ripple"), note, args.output)
    return 0


if __name__ == "__main__":
    common.command(main)
