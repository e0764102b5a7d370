"""Spread of the trim bench's readings over corners and mismatch samples"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
LABELS = {"tm40": "-40 C", "tp27": "27 C", "tp125": "125 C"}


def runs(folder):
    """Figures of every trim run in a signoff run folder, by corner and sample"""
    found = {}
    for log in sorted(Path(folder).glob("*/command.log")):
        name = log.parent.name
        corner, _, sample = name.partition("_sample_")
        values = {key: float(value) for key, value in FIGURE.findall(log.read_text(errors="replace"))}
        if "error_c" not in values:
            raise SystemExit(f"error: {log} has no trimmed error, so that run failed")
        found.setdefault(corner, {})[sample or "nominal"] = values
    if not found:
        raise SystemExit(f"error: no trim runs in {folder}")
    return found


def statistics(values):
    values = np.array(values)
    sigma = float(np.std(values, ddof=1)) if len(values) > 1 else 0.0
    return float(np.mean(values)), sigma, float(values[np.argmax(np.abs(values))])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the trim bench's folder of a run, such as build/signoff/wavetherm/spec/trim")
    args = parser.parse_args(argv)
    found = runs(args.folder)

    print("| Corner | Samples | Trimmed error at -40 C, mean / sigma | at 125 C, mean / sigma | Worst sample | No mismatch |")
    print("|---|---|---|---|---|---|")
    for corner, samples in found.items():
        drawn = [run for key, run in samples.items() if key != "nominal"]
        nominal = samples.get("nominal", {}).get("error_c")
        cells = ["", "", ""]
        if drawn:
            cold = statistics([run["error_m40_c"] for run in drawn])
            hot = statistics([run["error_125_c"] for run in drawn])
            worst = max((run["error_m40_c"] for run in drawn), key=abs), max((run["error_125_c"] for run in drawn), key=abs)
            cells = [f"{cold[0]:+.2f} / {cold[1]:.2f} C", f"{hot[0]:+.2f} / {hot[1]:.2f} C", f"{max(worst, key=abs):+.2f} C"]
        print(f"| {corner} | {len(drawn)} | " + " | ".join(cells) + f" | {'' if nominal is None else f'{nominal:.2f} C'} |")

    print()
    print("| Temperature | Untrimmed error, mean | sigma | worst | Runs |")
    print("|---|---|---|---|---|")
    for label, text in LABELS.items():
        values = [run[f"untrimmed_{label}_c"] for samples in found.values() for run in samples.values()
                  if f"untrimmed_{label}_c" in run]
        if not values:
            raise SystemExit(f"error: no untrimmed reading at {text}")
        mean, sigma, worst = statistics(values)
        print(f"| {text} | {mean:+.2f} C | {sigma:.2f} C | {worst:+.2f} C | {len(values)} |")

    # Two-point figures, where the runs carry them
    carrying = ["two_point_m40_c" in run for samples in found.values() for run in samples.values()]
    if not any(carrying):
        print()
        print("no two-point figures in these runs")
        return 0
    if not all(carrying):
        raise SystemExit("error: only some runs carry a two-point figure, so they come from different benches")
    print()
    print("| Corner | Two-point error at -40 C, no mismatch | Samples | mean / sigma | Worst sample |")
    print("|---|---|---|---|---|")
    for corner, samples in found.items():
        drawn = [run["two_point_m40_c"] for key, run in samples.items() if key != "nominal"]
        nominal = samples.get("nominal", {}).get("two_point_m40_c")
        cells = ["", ""]
        if drawn:
            mean, sigma, worst = statistics(drawn)
            cells = [f"{mean:+.3f} / {sigma:.3f} C", f"{worst:+.3f} C"]
        print(f"| {corner} | {'' if nominal is None else f'{nominal:+.3f} C'} | {len(drawn)} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
