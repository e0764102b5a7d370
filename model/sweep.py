"""Fine temperature sweep of the model with its counter"""
import argparse
import os
import re
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import model as model_bench  # noqa: E402
from benches.measure import duty  # noqa: E402

TRANSISTOR_SECONDS = re.compile(r"transistor_seconds_\w+\s*=\s*([0-9.]+)")


def temperatures(first, last, step):
    count = int(round((last - first) / step)) + 1
    return np.round(first + step * np.arange(count), 6)


def run_chunks(folder, vvp, parameters, points, workers):
    """Counter readings over the points, split across workers, and the model's seconds in all"""
    chunks = [chunk for chunk in np.array_split(points, workers) if len(chunk)]

    def one(index):
        started = time.monotonic()
        found, _ = model_bench.run_model(folder, vvp, parameters, list(chunks[index]), name=f"sweep_{index}")
        return found, time.monotonic() - started

    results = {}
    seconds = 0.0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for found, elapsed in pool.map(one, range(len(chunks))):
            results.update(found)
            seconds += elapsed
    if len(results) != len(points):
        raise duty.MeasureError(f"the sweep returned {len(results)} of {len(points)} points")
    return results, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the model bench's run folder, with parameters.txt and command.log")
    parser.add_argument("--out", required=True, help="CSV to write")
    parser.add_argument("--step", type=float, default=0.1)
    parser.add_argument("--clock-mhz", type=int, default=200)
    parser.add_argument("--periods", type=int, default=64)
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    run = Path(args.run)
    parameters = run / "parameters.txt"
    if not parameters.is_file():
        raise duty.MeasureError(f"{parameters} is missing: run the model bench first")
    log = run / "command.log"
    transistor = [float(value) for value in TRANSISTOR_SECONDS.findall(log.read_text())] if log.is_file() else []
    if not transistor:
        raise duty.MeasureError(f"{log} holds no transistor run times")
    slope, intercept = duty.load_readout(ROOT / "benches/readout.txt")

    # Compile the model and the counter at its defaults
    folder = Path(tempfile.mkdtemp(prefix="sweep.", dir=Path(args.out).resolve().parent))
    vvp = model_bench.compile_model(folder, args.clock_mhz, args.periods)
    points = temperatures(-40.0, 125.0, args.step)
    if 27.0 not in points:
        raise duty.MeasureError("the sweep must hold 27 C, the trim point")
    print(f"sweeping {len(points)} points with {args.workers} workers, counter at {args.clock_mhz} MHz "
          f"over {args.periods} periods", flush=True)
    results, seconds = run_chunks(folder, vvp, parameters, points, args.workers)

    # Trim at 27 C, as the host does
    untrimmed = np.array([duty.reading(results[t]["mu"] / 65536, slope, intercept) - t for t in points])
    trimmed = untrimmed - untrimmed[np.flatnonzero(points == 27.0)[0]]
    period = np.array([results[t]["period"] for t in points])
    quantisation = np.array([slope * (results[t]["mu"] / 65536 - results[t]["duty"]) for t in points])
    lines = ["temperature_c,untrimmed_c,trimmed_c,period_us"]
    lines += [f"{t:.2f},{u:.5f},{r:.5f},{p * 1e6:.5f}" for t, u, r, p in zip(points, untrimmed, trimmed, period)]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")

    worst = np.argmax(np.abs(trimmed))
    locked = np.argmax(np.abs(quantisation))
    print(f"points = {len(points)}")
    print(f"trimmed_worst_c = {trimmed[worst]:.4f} at {points[worst]:.1f} C")
    print(f"untrimmed_worst_c = {untrimmed[np.argmax(np.abs(untrimmed))]:.4f}")
    print(f"counter_minus_model_worst_c = {quantisation[locked]:.4f} at {points[locked]:.1f} C, "
          f"period {period[locked] * 1e6:.4f} us = {period[locked] * args.clock_mhz * 1e6:.3f} cycles")
    print(f"model_seconds_per_point = {seconds / len(points):.3f}")
    print(f"transistor_seconds_per_point = {np.mean(transistor):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (duty.MeasureError, model_bench.oscillator.BenchError) as error:
        print(f"error: {error}")
        sys.exit(1)
