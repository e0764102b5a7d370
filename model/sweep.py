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
TRIM_POINTS = (27.0, 125.0)
TRIM_LSB = 2.0 ** -16


def temperatures(first, last, step):
    count = int(round((last - first) / step)) + 1
    return np.round(first + step * np.arange(count), 6)


def jitter_arguments(jitter, seed):
    """Plusargs for the model's jitter, none without a jitter file"""
    return () if jitter is None else (f"+wt_jitter={jitter}", f"+wt_seed={seed}")


def run_chunks(folder, vvp, parameters, points, workers, jitter=None):
    """Counter readings over the points, split across workers, and the model's seconds in all"""
    chunks = [chunk for chunk in np.array_split(points, workers) if len(chunk)]

    def one(index):
        started = time.monotonic()
        found, _ = model_bench.run_model(folder, vvp, parameters, list(chunks[index]), name=f"sweep_{index}",
                                         extra=jitter_arguments(jitter, 1 + index))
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


def trim_readings(folder, vvp, parameters, conversions, jitter=None):
    """Mean counter mu at each trim point over the given number of conversions

    The conversion that follows the start of each run is dropped, because its first half ran
    before the temperature was set.
    """
    means = {}
    for index, temperature in enumerate(TRIM_POINTS):
        listed, _ = model_bench.run_model(folder, vvp, parameters, [temperature] * (conversions + 1),
                                          name=f"trim_{index}", extra=jitter_arguments(jitter, 101 + index),
                                          repeated=True)
        codes = [point["mu"] for _, point in listed[1:]]
        means[temperature] = float(np.mean(codes)) / 65536
        print(f"trim reading at {temperature:g} C: mean mu {means[temperature]:.6f} over {len(codes)} conversions, "
              f"codes {min(codes)} to {max(codes)}", flush=True)
    return means


def ratio_trims(trim_mu, slope, intercept):
    """x_gain and x_offset, rounded to their LSB, from the two trim readings"""
    ratio = {t: 1 / trim_mu[t] - 1 for t in TRIM_POINTS}
    ideal = {t: slope / (t - intercept) - 1 for t in TRIM_POINTS}
    low, high = TRIM_POINTS
    gain = (ideal[high] - ideal[low]) / (ratio[high] - ratio[low])
    x_gain = round((gain - 1) / TRIM_LSB)
    x_offset = round((ideal[low] - gain * ratio[low]) / TRIM_LSB)
    for name, value in (("x_gain", x_gain), ("x_offset", x_offset)):
        if not -32768 <= value <= 32767:
            raise duty.MeasureError(f"{name} = {value} LSB is outside the 16-bit range")
    return x_gain, x_offset


def ratio_trimmed(mu_code, x_gain, x_offset):
    """Trimmed mu code from an untrimmed one, as the counter's arithmetic gives it within one LSB"""
    if mu_code <= 0:
        raise duty.MeasureError("a counter reading of zero has no ratio")
    ratio = 65536.0 / mu_code - 1
    return min(65535, int(65536.0 / ((1 + x_offset * TRIM_LSB) + (1 + x_gain * TRIM_LSB) * ratio)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the model bench's run folder, with parameters.txt and command.log")
    parser.add_argument("--out", required=True, help="CSV to write")
    parser.add_argument("--step", type=float, default=0.1)
    parser.add_argument("--clock-mhz", type=int, default=200)
    parser.add_argument("--periods", type=int, default=64)
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--jitter", help="the model's phase jitter file; none by default")
    parser.add_argument("--trim-conversions", type=int, default=8,
                        help="conversions averaged at each trim point of the two-point mode")
    args = parser.parse_args(argv)
    if args.jitter is not None and not Path(args.jitter).is_file():
        raise duty.MeasureError(f"{args.jitter} is missing: make model-jitter writes it")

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
    print(f"sweeping {len(points)} points with {args.workers} workers, counter at {args.clock_mhz} MHz "
          f"over {args.periods} periods, " + (f"jitter from {args.jitter}" if args.jitter else "no jitter"), flush=True)
    results, seconds = run_chunks(folder, vvp, parameters, points, args.workers, args.jitter)

    # Trim as the datasheet tells the host, each trim reading averaged
    trim_mu = trim_readings(folder, vvp, parameters, args.trim_conversions, args.jitter)
    untrimmed = np.array([duty.reading(results[t]["mu"] / 65536, slope, intercept) - t for t in points])
    trimmed = untrimmed - (duty.reading(trim_mu[27.0], slope, intercept) - 27.0)
    x_gain, x_offset = ratio_trims(trim_mu, slope, intercept)
    two_point = np.array([duty.reading(ratio_trimmed(results[t]["mu"], x_gain, x_offset) / 65536, slope, intercept) - t
                          for t in points])

    period = np.array([results[t]["period"] for t in points])
    quantisation = np.array([slope * (results[t]["mu"] / 65536 - results[t]["duty"]) for t in points])
    # The model's own duty cycle as a reading, a period's own with jitter
    model = np.array([duty.reading(results[t]["duty"], slope, intercept) - t for t in points])
    lines = ["temperature_c,untrimmed_c,trimmed_c,two_point_c,model_c,period_us"]
    lines += [f"{t:.2f},{u:.5f},{r:.5f},{w:.5f},{m:.5f},{p * 1e6:.5f}"
              for t, u, r, w, m, p in zip(points, untrimmed, trimmed, two_point, model, period)]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")

    worst = np.argmax(np.abs(trimmed))
    locked = np.argmax(np.abs(quantisation))
    print(f"points = {len(points)}")
    print(f"trimmed_worst_c = {trimmed[worst]:.4f} at {points[worst]:.1f} C")
    print(f"untrimmed_worst_c = {untrimmed[np.argmax(np.abs(untrimmed))]:.4f}")
    best = np.argmax(np.abs(two_point))
    print(f"x_gain = {x_gain} LSB, x_offset = {x_offset} LSB, from {args.trim_conversions} conversions at each trim point")
    print(f"two_point_worst_c = {two_point[best]:.4f} at {points[best]:.1f} C")
    print(f"two_point_m40_c = {two_point[0]:.4f}")
    # With jitter the model's duty is that of its last period, which is no reference for a conversion
    if args.jitter:
        print("counter_minus_model: not printed with jitter, because the model's duty is then one period's")
    else:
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
