# Start-up, linearity and counter-comparison measurement tests
import numpy as np
import pytest

from benches.measure import convert, duty, linearity, startup


def test_settle_time_of_known_exponential():
    time = np.linspace(0, 100e-6, 20001)
    value = 0.7 * (1 - np.exp(-time / 5e-6))
    # within 1 mV of 0.7 V after 5 us * ln(700)
    assert startup.settle_time(time, value) == pytest.approx(5e-6 * np.log(700), rel=0.01)
    assert startup.settle_time(time, 2 * value) == pytest.approx(5e-6 * np.log(1400), rel=0.01)


def test_settle_fails_when_still_moving():
    time = np.linspace(0, 100e-6, 2001)
    with pytest.raises(duty.MeasureError):
        startup.settle_time(time, time * 1e3)


def test_first_period_ends_at_second_rise():
    time = np.linspace(0, 60e-6, 60001)
    dout = np.where((time > 20e-6) & (((time - 20e-6) % 13e-6) < 5e-6), 1.2, 0.0)
    assert startup.first_period_end(time, dout, 0.6) == pytest.approx(33e-6, abs=2e-9)
    with pytest.raises(duty.MeasureError):
        startup.first_period_end(time, np.zeros_like(time), 0.6)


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
