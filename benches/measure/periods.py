"""Single DOUT periods around a supply event"""
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from benches.measure import duty  # noqa: E402


@dataclass
class Periods:
    """Opening rising edge, falling edge and closing rising edge of each whole period"""
    opens: np.ndarray
    falls: np.ndarray
    closes: np.ndarray

    def __len__(self):
        return len(self.opens)

    @property
    def mu(self):
        return (self.falls - self.opens) / (self.closes - self.opens)

    @property
    def lengths(self):
        return self.closes - self.opens

    def pooled_mu(self):
        """mu of the periods taken together, as a counter over them reads it"""
        if not len(self):
            raise duty.MeasureError("no whole period to read")
        return float(np.sum(self.falls - self.opens) / np.sum(self.lengths))

    def select(self, keep):
        return Periods(self.opens[keep], self.falls[keep], self.closes[keep])


def read_run(path, what, columns):
    """A wrdata table with time first, rows of repeated time dropped"""
    table = duty.read_table(path, what, columns=columns)
    if not np.all(np.isfinite(table)):
        raise duty.MeasureError(f"{path}: a value is not a number")
    if np.any(np.diff(table[:, 0]) < 0):
        raise duty.MeasureError(f"{path}: time goes backwards")
    keep = np.concatenate(([True], np.diff(table[:, 0]) > 0))
    return table[keep].T


def whole_periods(time, voltage, threshold):
    """Every whole period of DOUT, failing on a period without exactly one falling edge"""
    rising, falling = duty.edges(time, voltage, threshold)
    if len(rising) < 2:
        raise duty.MeasureError("fewer than two rising edges, so no whole period")
    falls = []
    for rise, following in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > rise) & (falling < following)]
        if len(fall) != 1:
            raise duty.MeasureError(f"{len(fall)} falling edges between the rising edges at {rise:.6g} and "
                                    f"{following:.6g} s")
        falls.append(fall[0])
    return Periods(rising[:-1], np.array(falls), rising[1:])


def inside(periods, first, last):
    """The whole periods that open at or after first and close at or before last"""
    return periods.select((periods.opens >= first) & (periods.closes <= last))


def settled_reference(time, voltage, threshold, settle, event, minimum=2):
    """Whole periods from settle to event, once the period at settle matches the one before it"""
    duty.settled_period(time, voltage, threshold, settle)
    reference = inside(whole_periods(time, voltage, threshold), settle, event)
    if len(reference) < minimum:
        raise duty.MeasureError(f"{len(reference)} settled periods between {settle:.3g} and {event:.6g} s, "
                                f"{minimum} needed before the supply event")
    return reference


def check_lengths(read, reference, spread=2.0):
    """Fail on a period far from the settled one, which an extra or a missing edge leaves"""
    settled = float(np.mean(reference.lengths))
    odd = read.lengths[(read.lengths < settled / spread) | (read.lengths > settled * spread)]
    if len(odd):
        raise duty.MeasureError(f"a period of {odd[0]:.4g} s against {settled:.4g} s settled, so an edge is missing "
                                "or extra")


def slew_shifts(time, voltage, threshold, settle, start, end, slope):
    """Settled periods, the periods inside the slew from start to end, and each one's reading shift in C"""
    if not settle < start < end:
        raise duty.MeasureError(f"the slew from {start:.6g} to {end:.6g} s must follow the settle at {settle:.3g} s")
    reference = settled_reference(time, voltage, threshold, settle, start)
    during = inside(whole_periods(time, voltage, threshold), start, end)
    if not len(during):
        raise duty.MeasureError(f"no whole period inside the slew from {start:.6g} to {end:.6g} s")
    check_lengths(during, reference)
    shifts = slope * (during.mu - reference.pooled_mu())
    return reference, during, shifts


def ripple_shift(time, voltage, threshold, settle, start, count, slope):
    """Settled periods, the count whole periods from the first rising edge at or after start, and the shift in C
    of their pooled reading and of each period"""
    reference = settled_reference(time, voltage, threshold, settle, start)
    periods = whole_periods(time, voltage, threshold)
    after = periods.select(periods.opens >= start)
    if count < 1 or len(after) < count:
        raise duty.MeasureError(f"{len(after)} whole periods after the ripple starts at {start:.6g} s, {count} asked")
    read = after.select(slice(0, count))
    check_lengths(read, reference)
    settled = reference.pooled_mu()
    return reference, read, slope * (read.pooled_mu() - settled), slope * (read.mu - settled)


def period_means(time, values, periods):
    """Time average of a wave over each period"""
    return np.array([duty.mean_between(time, values, first, last) for first, last in zip(periods.opens,
                                                                                           periods.closes)])


def span_mean(time, values, periods):
    """Time average of a wave from the first period's opening to the last one's closing"""
    return duty.mean_between(time, values, periods.opens[0], periods.closes[-1])


def capacitance(frequency, current):
    """Capacitance that carries a current of given imaginary part for 1 V at frequency"""
    if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(current)):
        raise duty.MeasureError(f"cannot turn {current} A at {frequency} Hz into a capacitance")
    return current / (2 * math.pi * frequency)
