"""Duty cycle of DOUT from its edge times"""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


def read_table(path, what, columns=None, rows=10):
    """A wrdata table, failing when it is missing, unreadable or of the wrong shape"""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    wrong = table.shape[1] < 2 if columns is None else table.shape[1] != columns
    if wrong or table.shape[0] < rows:
        raise MeasureError(f"{path}: expected {what}, got a table of shape {table.shape}")
    return table


def read_wave(path):
    table = read_table(path, "time and voltage columns")
    time, voltage = table[:, 0], table[:, 1]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(voltage)):
        raise MeasureError(f"{path}: time goes backwards or a voltage is not a number")
    return time, voltage


def edges(time, voltage, threshold):
    """Rising and falling crossing times, interpolated"""
    above = voltage > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    crossing = time[index] + (threshold - voltage[index]) * (time[index + 1] - time[index]) / (voltage[index + 1] - voltage[index])
    rising = above[index + 1]
    return crossing[rising], crossing[~rising]


def duty(time, voltage, threshold, start=0.0, periods=None):
    """mu over whole periods after start, and the mean period

    The first rising edge after start opens the window and the last rising edge that closes
    a whole number of periods (all of them, or the given number) ends it.
    """
    rising, falling = edges(time, voltage, threshold)
    rising = rising[rising >= start]
    if len(rising) < 2:
        raise MeasureError(f"fewer than two rising edges after {start:.3g} s, so no whole period")
    count = len(rising) - 1 if periods is None else periods
    if count > len(rising) - 1:
        raise MeasureError(f"{count} periods asked, only {len(rising) - 1} whole periods after {start:.3g} s")
    first, last = rising[0], rising[count]
    lengths = np.diff(rising[:count + 1])
    if np.max(lengths) > 1.2 * np.min(lengths):
        raise MeasureError(f"periods from {np.min(lengths):.4g} to {np.max(lengths):.4g} s, so an edge is missing or extra")
    high = 0.0
    for rise, following in zip(rising[:count], rising[1:count + 1]):
        fall = falling[(falling > rise) & (falling < following)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling edges between the rising edges at {rise:.6g} and {following:.6g} s")
        high += fall[0] - rise
    return high / (last - first), (last - first) / count


def settled_period(time, voltage, threshold, start, tolerance=1e-3):
    """Rising edges that open and close the first whole period after start, once it matches the period before it"""
    rising, _ = edges(time, voltage, threshold)
    index = int(np.searchsorted(rising, start))
    if index == 0 or index + 1 >= len(rising):
        raise MeasureError(f"no whole period after {start:.3g} s with a rising edge before it")
    before = rising[index] - rising[index - 1]
    period = rising[index + 1] - rising[index]
    if abs(period - before) > tolerance * period:
        raise MeasureError(f"the period moved from {before:.6g} to {period:.6g} s at {start:.3g} s, "
                           "so the oscillator has not settled")
    return rising[index], rising[index + 1]


def settled_duty(time, voltage, threshold, start, tolerance=1e-3):
    """mu and period of the first whole period after start, once it matches the period before it"""
    first, last = settled_period(time, voltage, threshold, start, tolerance)
    mu, _ = duty(time, voltage, threshold, start=first, periods=1)
    return mu, last - first


def mean_between(time, values, first, last):
    """Time average of a sampled wave from first to last, by the trapezoid rule"""
    if not time[0] <= first < last <= time[-1]:
        raise MeasureError(f"the window {first:.6g} to {last:.6g} s is not inside the run")
    inside = (time > first) & (time < last)
    points = np.concatenate(([first], time[inside], [last]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (last - first))


def reading(mu, slope, intercept):
    return slope * mu + intercept


def trimmed_errors(mu_by_temperature, slope, intercept, trim_at=27.0):
    """Reading error at each temperature after trimming the intercept at trim_at"""
    if trim_at not in mu_by_temperature:
        raise MeasureError(f"no reading at the trim temperature {trim_at}")
    offset = reading(mu_by_temperature[trim_at], slope, intercept) - trim_at
    return {temperature: reading(mu, slope, intercept) - offset - temperature for temperature, mu in mu_by_temperature.items()}


# Ratio-domain trims, signed 16-bit counts of 2^-16
TRIM_LSB = 2.0 ** -16
TRIM_COUNTS = (-32768, 32767)


def ratio(mu):
    """X = t_PTAT/t_VBE = 1/mu - 1"""
    if not (math.isfinite(mu) and 0.0 < mu < 1.0):
        raise MeasureError(f"mu of {mu} is not a duty cycle between 0 and 1")
    return 1.0 / mu - 1.0


def ideal_ratio(temperature, slope, intercept):
    """X that a reading on the readout line would have at temperature"""
    return ratio((temperature - intercept) / slope)


def ratio_trims(mu_by_temperature, slope, intercept, points=(27.0, 125.0)):
    """x_gain and x_offset counts that put X' = x_offset + (1 + x_gain)*X on the readout line at both points"""
    missing = [temperature for temperature in points if temperature not in mu_by_temperature]
    if missing:
        raise MeasureError(f"no reading at the trim temperature {missing[0]}")
    measured = [ratio(mu_by_temperature[temperature]) for temperature in points]
    ideal = [ideal_ratio(temperature, slope, intercept) for temperature in points]
    if measured[1] == measured[0]:
        raise MeasureError(f"mu is the same at {points[0]} and {points[1]} C, so no gain can be set")
    gain = (ideal[1] - ideal[0]) / (measured[1] - measured[0]) - 1.0
    offset = ideal[0] - (1.0 + gain) * measured[0]

    # Round to the register's LSB
    counts = []
    for name, value in (("x_gain", gain), ("x_offset", offset)):
        count = math.floor(value / TRIM_LSB + 0.5)
        if not TRIM_COUNTS[0] <= count <= TRIM_COUNTS[1]:
            raise MeasureError(f"{name} of {value:+.6f} is outside its range of -0.5 to +0.5 - 2^-16")
        counts.append(count)
    return tuple(counts)


def ratio_trimmed(mu, trims):
    """mu' that the counter returns with the trim counts (x_gain, x_offset)"""
    gain, offset = (count * TRIM_LSB for count in trims)
    return 1.0 / ((1.0 + offset) + (1.0 + gain) * ratio(mu))


def two_point_error(mu, temperature, trims, slope, intercept):
    """Reading error at temperature after the ratio-domain trims, with the reading offset at zero"""
    return reading(ratio_trimmed(mu, trims), slope, intercept) - temperature


def worst(errors):
    """The error of largest magnitude, sign kept"""
    if not errors:
        raise MeasureError("no errors to compare")
    values = list(errors.values()) if isinstance(errors, dict) else list(errors)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("an error is not a number")
    return max(values, key=abs)


def load_readout(path):
    """Slope A and intercept B of T = A*mu + B from the committed readout file"""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        line = line.split("#")[0].strip()
        if not line:
            continue
        name, _, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: cannot read {line!r}") from None
    if {"slope", "intercept"} - values.keys():
        raise MeasureError(f"{path}: needs slope and intercept")
    return values["slope"], values["intercept"]


def arguments(description, argv=None, **extra):
    """Command line of a measurement: the run folder, signoff's by default"""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    for name, settings in extra.items():
        parser.add_argument(f"--{name.replace('_', '-')}", **settings)
    return parser.parse_args(argv)


def command(main, errors=()):
    """Run main, and on a failure print it and exit 1 so that the run counts as failed"""
    try:
        sys.exit(main())
    except (MeasureError, *errors) as error:
        print(f"error: {error}")
        sys.exit(1)
