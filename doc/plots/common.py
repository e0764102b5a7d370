"""Shared parts of the datasheet plots"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.measure import duty  # noqa: E402

LIMITS = ROOT / "signoff/wavetherm.limits.toml"
PROJECT = ROOT / "signoff/wavetherm.toml"
SIGNOFF_RUN = "build/signoff/wavetherm"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FIGURE_INCHES = (8, 5)
DPI = 100
PALETTE_COLORS = 128


class PlotError(RuntimeError):
    pass


def parser(description, run=None, corners=False):
    """Command line of a plot: its PNG, and the run folder and corners where it reads them"""
    parser = argparse.ArgumentParser(description=description)
    if run:
        parser.add_argument("--run", default=SIGNOFF_RUN, help=f"run folder with the {run}")
    if corners:
        parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("output")
    return parser


def shown(path):
    """A path as the reader would type it from the project's root"""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{shown(folder)} is missing: run the {bench} bench at {corner} into {shown(run)} first")
    return folder


def netlist_source(run):
    """Which blocks a signoff run simulated from their extractions, in words for a footnote"""
    netlists = Path(run) / "netlists"
    extracted = sorted(path.stem for path in netlists.glob("wt_*.spice") if not path.stem.endswith(".schematic"))
    schematic = sorted(path.name.split(".")[0] for path in netlists.glob("wt_*.schematic.spice"))
    if not extracted and not schematic:
        raise PlotError(f"{shown(netlists)} does not show which netlists the run used")
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(extracted)}, other blocks schematic"


def figures(text, names):
    """Values printed as 'name = number' in a log, each name once at least"""
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"no {', '.join(missing)} in the log")
    return {name: found[name] for name in names}


def limits():
    if not LIMITS.is_file():
        raise PlotError(f"{shown(LIMITS)} is missing")
    return tomllib.loads(LIMITS.read_text())


def spec_limit(row):
    for spec in limits().get("spec", []):
        if spec["name"] == row:
            return spec["max"]
    raise PlotError(f"{shown(LIMITS)} has no row {row}")


def project_limit(row):
    """The max of one of the project's own rows, which sit in its configuration"""
    if not PROJECT.is_file():
        raise PlotError(f"{shown(PROJECT)} is missing")
    for spec in tomllib.loads(PROJECT.read_text()).get("spec", []):
        if spec["name"] == row:
            return spec["max"]
    raise PlotError(f"{shown(PROJECT)} has no row {row}")


def corner_parameter(corner, name):
    for entry in limits().get("corner", []):
        if entry["name"] == corner:
            return entry.get("params", {})[name]
    raise PlotError(f"{shown(LIMITS)} has no corner {corner}")


def readout_slope():
    slope, _ = duty.load_readout(ROOT / "benches/readout.txt")
    return slope


def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot.subplots(rows, 1, figsize=FIGURE_INCHES, dpi=DPI, sharex=True, squeeze=False)


def finish(fig, title, note, script, output):
    """Title, a footnote with the data's origin and generator, and the PNG"""
    from matplotlib import pyplot
    from PIL import Image, PngImagePlugin
    fig.suptitle(title, fontsize=11)
    footnote = f"{note}\nDrawn by doc/plots/{script}."
    fig.text(0.01, 0.01, footnote, fontsize=7, color="0.35", va="bottom")
    fig.tight_layout(rect=(0, 0.02 + 0.024 * (footnote.count("\n") + 1), 1, 1))
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(output, dpi=DPI)
    pyplot.close(fig)

    # keep the PNG small with a palette, naming its generator in the file
    image = Image.open(output).convert("RGB").quantize(colors=PALETTE_COLORS)
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", f"doc/plots/{script} with matplotlib")
    image.save(output, optimize=True, pnginfo=text)
    print(f"wrote {shown(output)}, {output.stat().st_size // 1024} kB")


def command(main):
    """Run main, and on a missing or unreadable input print why and exit 1"""
    try:
        sys.exit(main())
    except (PlotError, duty.MeasureError) as error:
        print(f"error: {error}")
        sys.exit(1)
