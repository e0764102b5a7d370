# Slew, ripple and coupling measurement tests
from pathlib import Path

import numpy as np
import pytest

from benches.measure import coupling, duty, periods

CASES = Path(__file__).resolve().parent.parent / "cases" / "supply"
SLOPE = 731.4465
LENGTH = 12.6e-6
THRESHOLD = 0.6


def dout(settings, first=3e-6, step=2e-9, edge=10e-9, tail=4e-6):
    """DOUT with one (length, mu) per period, and each period's opening edge

    Each edge spans several samples, so its interpolated crossing is exact.
    """
    opens, points = [], [(0.0, 0.0)]
    now = first
    for length, mu in settings:
        opens.append(now)
        fall = now + mu * length
        points += [(now, 0.0), (now + edge, 1.2), (fall, 1.2), (fall + edge, 0.0)]
        now += length
    points += [(now, 0.0), (now + edge, 1.2), (now + tail, 1.2)]
    time = np.arange(0.0, now + tail, step)
    return time, np.interp(time, *np.array(points).T), np.array(opens + [now])


def windowed(start, end, inside_mu, count=40, settled_mu=0.4, straddle_mu=0.5, after_mu=0.6):
    """Periods at settled_mu, inside_mu wholly inside the window, straddle_mu across an end, after_mu past it"""
    settings, now = [], 3e-6
    for _ in range(count):
        close = now + LENGTH
        if close <= start:
            mu = settled_mu
        elif now >= start and close <= end:
            mu = inside_mu
        elif now >= end:
            mu = after_mu
        else:
            mu = straddle_mu
        settings.append((LENGTH, mu))
        now = close
    return settings


def test_slew_reads_the_known_shift_inside_the_window_only():
    start, end = 100e-6, 300e-6
    time, wave, opens = dout(windowed(start, end, 0.404))
    reference, during, shifts = periods.slew_shifts(time, wave, THRESHOLD, 45e-6, start, end, SLOPE)
    whole = [(a, b) for a, b in zip(opens[:-1], opens[1:]) if a >= start and b <= end]
    assert len(during) == len(whole) == 15
    assert during.opens[0] == pytest.approx(whole[0][0], abs=10e-9)
    assert shifts == pytest.approx(np.full(15, SLOPE * 0.004), abs=1e-3)
    assert reference.pooled_mu() == pytest.approx(0.4, abs=2e-4)
    assert len(reference) == len([a for a, b in zip(opens[:-1], opens[1:]) if a >= 45e-6 and b <= start])


def test_slew_shift_keeps_its_sign():
    time, wave, _ = dout(windowed(100e-6, 300e-6, 0.397))
    _, _, shifts = periods.slew_shifts(time, wave, THRESHOLD, 45e-6, 100e-6, 300e-6, SLOPE)
    assert duty.worst(list(shifts)) == pytest.approx(-SLOPE * 0.003, abs=1e-3)


def test_ripple_pools_its_periods_and_keeps_the_worst():
    settings = [(LENGTH, 0.4)] * 8 + [(LENGTH, 0.401 + 0.01 * (-1) ** k) for k in range(10)] + [(LENGTH, 0.6)] * 3
    time, wave, opens = dout(settings)
    start = opens[8] - 1e-6
    _, read, average, single = periods.ripple_shift(time, wave, THRESHOLD, 45e-6, start, 10, SLOPE)
    assert len(read) == 10
    assert average == pytest.approx(SLOPE * 0.001, abs=1e-3)
    assert duty.worst(list(single)) == pytest.approx(SLOPE * 0.011, abs=1e-3)


def test_too_few_periods_fail():
    time, wave, opens = dout(windowed(100e-6, 300e-6, 0.404))
    with pytest.raises(duty.MeasureError):
        periods.slew_shifts(time, wave, THRESHOLD, 45e-6, opens[4] + 1e-6, 300e-6, SLOPE)
    with pytest.raises(duty.MeasureError):
        periods.slew_shifts(time, wave, THRESHOLD, 45e-6, 100e-6, 105e-6, SLOPE)
    settings = [(LENGTH, 0.4)] * 8 + [(LENGTH, 0.41)] * 6
    time, wave, opens = dout(settings)
    with pytest.raises(duty.MeasureError):
        periods.ripple_shift(time, wave, THRESHOLD, 45e-6, opens[8], 10, SLOPE)


def test_extra_edge_inside_the_slew_fails():
    time, wave, opens = dout(windowed(100e-6, 300e-6, 0.404))
    glitch = (time > opens[10] + 9e-6) & (time < opens[10] + 9.05e-6)
    with pytest.raises(duty.MeasureError):
        periods.slew_shifts(time, np.where(glitch, 1.2, wave), THRESHOLD, 45e-6, 100e-6, 300e-6, SLOPE)


def test_period_means_of_a_known_step():
    time, wave, opens = dout([(LENGTH, 0.4)] * 6)
    error = np.where(time < opens[3] + 5e-9, 0.002e-3, 1.83e-3)
    found = periods.whole_periods(time, wave, THRESHOLD)
    means = periods.period_means(time, error, found)
    assert means[:3] == pytest.approx([0.002e-3] * 3, abs=1e-7)
    assert means[3:] == pytest.approx([1.83e-3] * 3, abs=1e-7)


def test_missing_or_garbled_tables_fail():
    with pytest.raises(duty.MeasureError):
        periods.read_run(CASES / "none.txt", "time and DOUT", 2)
    with pytest.raises(duty.MeasureError):
        periods.read_run(CASES / "garbled.txt", "time, DOUT and op-amp 1 inputs", 4)
    with pytest.raises(duty.MeasureError):
        periods.read_run(CASES / "three_columns.txt", "time, DOUT and op-amp 1 inputs", 4)


def test_coupling_of_known_currents(tmp_path):
    frequency, found = coupling.capacitances_ff(CASES)
    assert frequency == pytest.approx(1e7)
    assert found["ramp", "ptat"] == pytest.approx(2.394, abs=1e-3)
    assert found["ramp", "vbe"] == pytest.approx(3.0, abs=1e-3)
    assert found["ip", "ptat"] == pytest.approx(5.0, abs=1e-3)
    assert found["iv", "ptat"] == pytest.approx(20.0, abs=1e-3)
    assert found["iv", "vbe"] == pytest.approx(-20.0, abs=1e-3)
    with pytest.raises(duty.MeasureError):
        coupling.read_currents(CASES / "coupling_short.txt")
    with pytest.raises(duty.MeasureError):
        coupling.capacitances_ff(tmp_path)
