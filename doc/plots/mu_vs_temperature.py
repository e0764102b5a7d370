"""mu against temperature at the typical corner, with the fitted line"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from benches.measure import linearity  # noqa: E402


def load_readout(run):
    """Temperatures and mu of the readout's oscillator runs, and its slope and intercept"""
    log = common.bench_folder(run, "readout", "tt") / "command.log"
    if not log.is_file():
        raise common.PlotError(f"{common.shown(log)} is missing")
    text = log.read_text()
    points = [(float(temperature), float(mu)) for temperature, mu in re.findall(r"mu at ([+-]?\d+) C = (\S+)", text)]
    if len(points) < 3:
        raise common.PlotError(f"{common.shown(log)} holds {len(points)} mu readings, too few for a line")
    fit = common.figures(text, ["slope", "intercept"])
    temperature, mu = np.array(points).T
    return temperature, mu, fit["slope"], fit["intercept"]


def load_sweep(run):
    """Temperature and mu of the linearity bench's DC sweep"""
    temperature, ptat, vbe = linearity.read_sweep(common.bench_folder(run, "linearity", "tt"))
    ptat, vbe = np.abs(ptat), np.abs(vbe)
    return temperature, ptat / (ptat + vbe)


def draw(readout, sweep, note, output):
    temperature, mu, slope, intercept = readout
    sweep_temperature, sweep_mu = sweep
    fig, axes = common.figure(2)
    top, bottom = axes[0, 0], axes[1, 0]
    line = np.linspace(-40, 125, 2)
    top.plot(line, (line - intercept) / slope, "--", color="0.5", label=f"fitted line, T = {slope:.1f} mu {intercept:+.1f} C")
    top.plot(sweep_temperature, sweep_mu, color="tab:orange", label="DC sweep of the two currents")
    top.plot(temperature, mu, "o", color="tab:blue", label="oscillator runs")
    top.set_ylabel("mu")
    top.legend(loc="upper left", fontsize=8)
    bottom.plot(sweep_temperature, slope * sweep_mu + intercept - sweep_temperature, color="tab:orange")
    bottom.plot(temperature, slope * mu + intercept - temperature, "o", color="tab:blue")
    bottom.axhline(0, color="0.5", lw=0.8)
    bottom.set_ylabel("reading - T (C)")
    bottom.set_xlabel("temperature (C)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    common.finish(fig, "mu against temperature, typical corner", note, "mu_vs_temperature.py", output)


def main(argv=None):
    parser = common.parser(__doc__)
    parser.add_argument("--readout", default="build/signoff/wavetherm.sim.readout", help="run folder of make readout")
    parser.add_argument("--linearity", default=common.SIGNOFF_RUN, help="run folder with the linearity bench")
    args = parser.parse_args(argv)
    readout = load_readout(args.readout)
    sweep = load_sweep(args.linearity)
    note = (f"Oscillator runs: {common.shown(args.readout)} ({common.netlist_source(args.readout)}).\n"
            f"DC sweep: {common.shown(args.linearity)} ({common.netlist_source(args.linearity)}).")
    draw(readout, sweep, note, args.output)
    return 0


if __name__ == "__main__":
    common.command(main)
