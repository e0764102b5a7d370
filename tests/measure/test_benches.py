# Start-up, linearity and counter-comparison measurement tests
import numpy as np
import pytest

from benches.measure import convert, duty, linearity, startup


def settling_wave(count=40, length=13e-6, mu_final=0.4, mu_step=0.05, length_step=0.2, start=12e-6):
    """DOUT whose mu and period settle exponentially, and each period's start"""
    starts, points = [], [(0.0, 0.0)]
    now = start
    for k in range(count):
        period = length * (1 + length_step * np.exp(-k / 3))
        mu = mu_final + mu_step * np.exp(-k / 4)
        starts.append(now)
        fall = now + mu * period
        points += [(now, 0.0), (now + 1e-9, 1.2), (fall, 1.2), (fall + 1e-9, 0.0)]
        now += period
    points += [(now, 0.0), (now + 1e-9, 1.2), (now + 2e-6, 1.2)]
    time, dout = np.array(points).T
    return time, dout, np.array(starts)


def first_within(values, tolerance):
    """Index from which every value lies within tolerance of the last one"""
    inside = np.abs(values - values[-1]) <= tolerance
    return next(k for k in range(len(values)) if inside[k:].all())


def test_startup_of_known_settling():
    time, dout, starts = settling_wave()
    core, oscillator = startup.startup_times(time, dout, 0.6, 730.0)
    mu = 0.4 + 0.05 * np.exp(-np.arange(40) / 4)
    assert core == pytest.approx(starts[first_within(mu, 0.1 / 730.0)], abs=1e-9)
    # a slope twice as large halves the tolerance in mu and settles later
    core_steep, _ = startup.startup_times(time, dout, 0.6, 1460.0)
    assert core_steep == pytest.approx(starts[first_within(mu, 0.05 / 730.0)], abs=1e-9)
    assert core_steep > core


def test_oscillator_waits_for_the_period():
    time, dout, starts = settling_wave(mu_step=0.0, length_step=0.5)
    core, oscillator = startup.startup_times(time, dout, 0.6, 730.0)
    lengths = 13e-6 * (1 + 0.5 * np.exp(-np.arange(40) / 3))
    assert core == pytest.approx(starts[0], abs=1e-9)
    assert oscillator == pytest.approx(starts[first_within(lengths, 0.02 * 13e-6)], abs=1e-9)


def test_startup_fails_when_still_moving_or_stalled():
    time, dout, _ = settling_wave(count=12)
    with pytest.raises(duty.MeasureError):
        startup.startup_times(time, dout, 0.6, 730.0)
    time, dout, _ = settling_wave(count=2)
    with pytest.raises(duty.MeasureError):
        startup.startup_times(time, dout, 0.6, 730.0)
    with pytest.raises(duty.MeasureError):
        startup.startup_times(time, np.zeros_like(time), 0.6, 730.0)


def test_inl_of_known_bow():
    temperature = np.arange(-40.0, 126.0, 5.0)
    straight = 0.3 + 0.0015 * (temperature + 40)
    assert np.max(np.abs(linearity.endpoint_inl(temperature, straight))) == pytest.approx(0.0, abs=1e-9)
    bow = straight + 1e-4 * (1 - ((temperature - 42.5) / 82.5) ** 2)
    inl = linearity.endpoint_inl(temperature, bow)
    # a bow of 1e-4 in mu is 1e-4 / 0.0015 = 0.0667 C at the middle
    assert np.max(np.abs(inl)) == pytest.approx(1e-4 / 0.0015, rel=0.02)
    assert np.max(np.abs(linearity.endpoint_inl(temperature, 1 - bow))) == pytest.approx(np.max(np.abs(inl)), rel=1e-6)
    with pytest.raises(duty.MeasureError):
        linearity.endpoint_inl(temperature[::-1], bow)


def counter_wave(mu_value, high=5e-6, low=8e-6, start=3e-6, valid_at=None):
    time = np.arange(0, 50e-6, 2e-9)
    dout = np.where((time > start) & (((time - start) % (high + low)) < high), 1.2, 0.0)
    valid_at = valid_at if valid_at is not None else start + 3 * (high + low) + 50e-9
    valid = np.where((time >= valid_at) & (time < valid_at + 4e-9), 1.0, 0.0)
    mu = np.where(time >= valid_at, mu_value, 0.0)
    return time, dout, mu, valid, np.zeros_like(time)


def test_counter_against_edges():
    counter, edge_mu, period, flag = convert.compare(*counter_wave(0.3846), 0.6)
    assert counter == pytest.approx(0.3846)
    assert edge_mu == pytest.approx(5 / 13, abs=1e-4)
    assert period == pytest.approx(13e-6, rel=1e-4)
    assert flag == 0.0


def test_counter_without_valid_fails():
    time, dout, mu, valid, error = counter_wave(0.4)
    with pytest.raises(duty.MeasureError):
        convert.compare(time, dout, mu, np.zeros_like(valid), error, 0.6)


def test_counter_valid_before_two_periods_fails():
    with pytest.raises(duty.MeasureError):
        convert.compare(*counter_wave(0.4, valid_at=10e-6), 0.6)


def test_missing_files_fail(tmp_path):
    for reader in (convert.read, startup.read, linearity.read):
        with pytest.raises(duty.MeasureError):
            reader(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 3\n")
    for reader in (convert.read, startup.read, linearity.read):
        with pytest.raises(duty.MeasureError):
            reader(garbled)


def test_grid_keeps_the_5_degree_points_of_a_fine_sweep():
    temperature = np.arange(-40.0, 125.0 + 1e-9, 0.25)
    kept = linearity.on_grid(temperature)
    assert list(temperature[kept][:3]) == [-40.0, -35.0, -30.0]
    assert np.count_nonzero(kept) == 34
    with pytest.raises(duty.MeasureError):
        linearity.on_grid(np.delete(temperature, 20))


def test_linearity_sweeps_join_in_rising_temperature(tmp_path):
    cold = np.arange(27.0, -40.25, -0.25)
    hot = np.arange(27.0, 125.25, 0.25)
    for name, temperature in (("linearity_cold.txt", cold), ("linearity_hot.txt", hot)):
        np.savetxt(tmp_path / name, np.column_stack((temperature, -1e-9 * (temperature + 300), -2e-9 * np.ones_like(temperature))))
    temperature, ptat, vbe = linearity.read_sweep(tmp_path)
    assert temperature[0] == -40.0 and temperature[-1] == 125.0
    assert np.all(np.diff(temperature) == pytest.approx(0.25))
    assert ptat[np.searchsorted(temperature, 27.0)] == pytest.approx(-327e-9)
    assert np.count_nonzero(linearity.on_grid(temperature)) == 34


def test_linearity_sweeps_from_two_starts_fail(tmp_path):
    np.savetxt(tmp_path / "linearity_cold.txt", np.column_stack((np.arange(27.0, 20.0, -0.25), np.ones(28), np.ones(28))))
    np.savetxt(tmp_path / "linearity_hot.txt", np.column_stack((np.arange(30.0, 37.0, 0.25), np.ones(28), np.ones(28))))
    with pytest.raises(duty.MeasureError):
        linearity.read_sweep(tmp_path)
    (tmp_path / "linearity_hot.txt").unlink()
    with pytest.raises(duty.MeasureError):
        linearity.read_sweep(tmp_path)
