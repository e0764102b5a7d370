# Duty-cycle measurement tests
import numpy as np
import pytest

from benches.measure import duty


def square(high, low, count, start=1.3e-6, step=1e-9, edge=2e-9, level=1.2):
    """A DOUT-like wave with finite edges: low until start, then count periods"""
    time = np.arange(0, start + count * (high + low) + 3e-6, step)
    phase = (time - start) % (high + low)
    voltage = np.where((time >= start) & (phase < high), level, 0.0)
    ramp = np.minimum(phase / edge, 1.0)
    voltage = np.where((time >= start) & (phase < high), level * ramp, voltage)
    return time, voltage


def test_known_duty_and_period():
    time, voltage = square(6.0e-6, 9.0e-6, 4)
    mu, period = duty.duty(time, voltage, 0.6)
    assert mu == pytest.approx(0.4, abs=2e-4)
    assert period == pytest.approx(15e-6, rel=1e-4)


def test_swapped_levels_read_the_complement():
    time, voltage = square(6.0e-6, 9.0e-6, 4)
    mu, _ = duty.duty(time, 1.2 - voltage, 0.6)
    assert mu == pytest.approx(0.6, abs=2e-3)


def test_whole_periods_only():
    time, voltage = square(5.0e-6, 8.0e-6, 3)
    mu, _ = duty.duty(time, voltage, 0.6, start=2e-6, periods=2)
    assert mu == pytest.approx(5 / 13, abs=2e-4)
    with pytest.raises(duty.MeasureError):
        duty.duty(time, voltage, 0.6, periods=5)


def test_no_period_fails():
    time = np.linspace(0, 1e-5, 100)
    with pytest.raises(duty.MeasureError):
        duty.duty(time, np.zeros_like(time), 0.6)


def test_trim_removes_offset_only():
    errors = duty.trimmed_errors({-40.0: 0.30, 27.0: 0.40, 125.0: 0.55}, 700.0, -250.0)
    assert errors[27.0] == pytest.approx(0.0)
    assert errors[-40.0] == pytest.approx(700 * (0.30 - 0.40) + 67)
    assert errors[125.0] == pytest.approx(700 * (0.55 - 0.40) - 98)


def test_worst_in_both_orders():
    assert duty.worst({1: -2.0, 2: 1.5}) == -2.0
    assert duty.worst({1: 1.5, 2: -2.0}) == -2.0
    assert duty.worst([0.5, 2.5]) == 2.5
    assert duty.worst([2.5, 0.5]) == 2.5


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(duty.MeasureError):
        duty.read_wave(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0\n1e-9 x\n")
    with pytest.raises(duty.MeasureError):
        duty.read_wave(bad)
    readout = tmp_path / "readout.txt"
    readout.write_text("slope = 700\n")
    with pytest.raises(duty.MeasureError):
        duty.load_readout(readout)
    with pytest.raises(duty.MeasureError):
        duty.trimmed_errors({-40.0: 0.3}, 700.0, -250.0)


def test_glitch_between_edges_fails():
    time, voltage = square(6.0e-6, 9.0e-6, 4)
    glitch = (time > 1.3e-6 + 10e-6) & (time < 1.3e-6 + 10.05e-6)
    with pytest.raises(duty.MeasureError):
        duty.duty(time, np.where(glitch, 1.2, voltage), 0.6)


def test_settled_period_is_read_after_start():
    time, voltage = square(6.0e-6, 9.0e-6, 5)
    mu, period = duty.settled_duty(time, voltage, 0.6, start=20e-6)
    assert mu == pytest.approx(0.4, abs=2e-4)
    assert period == pytest.approx(15e-6, rel=1e-4)


def test_moving_or_missing_period_fails():
    time, voltage = square(6.0e-6, 9.0e-6, 5)
    with pytest.raises(duty.MeasureError):
        duty.settled_duty(time, voltage, 0.6, start=1e-6)
    stretched = np.where(time < 31.3e-6, time, 31.3e-6 + (time - 31.3e-6) * 1.01)
    with pytest.raises(duty.MeasureError):
        duty.settled_duty(stretched, voltage, 0.6, start=20e-6)


def test_mean_between_known_average():
    time = np.linspace(0, 10e-6, 1001)
    current = np.where(time < 4e-6, 2e-6, 5e-6)
    assert duty.mean_between(time, current, 0.0, 10e-6) == pytest.approx(3.8e-6, rel=2e-3)
    assert duty.mean_between(time, current, 5e-6, 8e-6) == pytest.approx(5e-6, rel=1e-9)
    assert duty.mean_between(time, current, 2e-6, 6e-6) == pytest.approx(3.5e-6, rel=2e-3)


def test_mean_between_outside_the_run_fails():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(duty.MeasureError):
        duty.mean_between(time, np.ones_like(time), 5e-6, 11e-6)
    with pytest.raises(duty.MeasureError):
        duty.mean_between(time, np.ones_like(time), 6e-6, 5e-6)
