"""The counter's term in the fine sweep, without and with the model's jitter"""
import argparse
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("temperature_c", "untrimmed_c", "model_c")


class SweepError(RuntimeError):
    pass


def load(path):
    """The columns that the counter's term needs from one sweep CSV"""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing: run make sweep first")
    try:
        table = np.genfromtxt(path, delimiter=",", names=True)
    except ValueError as error:
        raise SweepError(f"{path}: unreadable ({error})") from None
    if table.dtype.names is None or any(name not in table.dtype.names for name in COLUMNS):
        raise SweepError(f"{path}: lacks one of {', '.join(COLUMNS)}")
    if table.size < 2 or not all(np.all(np.isfinite(table[name])) for name in COLUMNS):
        raise SweepError(f"{path}: fewer than two rows, or a value that is not a number")
    return {name: table[name] for name in COLUMNS}


def counter_term(plain, jittered):
    """Counter reading less the noiseless model's own duty, worst with its temperature, for both runs

    The noiseless run's model_c is the model's exact duty cycle, and it is the reference for both.
    """
    if plain["temperature_c"].shape != jittered["temperature_c"].shape \
            or not np.allclose(plain["temperature_c"], jittered["temperature_c"]):
        raise SweepError("the two sweeps do not share their temperatures")
    result = {}
    for name, sweep in (("plain", plain), ("jitter", jittered)):
        term = sweep["untrimmed_c"] - plain["model_c"]
        worst = int(np.argmax(np.abs(term)))
        result[name] = (float(term[worst]), float(plain["temperature_c"][worst]), float(np.std(term)))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder with CORNER.csv and CORNER_jitter.csv")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    args = parser.parse_args(argv)
    for corner in args.corners:
        folder = Path(args.folder)
        result = counter_term(load(folder / f"{corner}.csv"), load(folder / f"{corner}_jitter.csv"))
        for name, (worst, at, spread) in result.items():
            print(f"counter_term_{name}_{corner}_c = {worst:.4f} at {at:.1f} C, sigma {spread:.4f} C")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        print(f"model/counter_term.py: {error}", file=sys.stderr)
        sys.exit(1)
