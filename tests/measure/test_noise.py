# Reading-noise estimate tests
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from benches.measure import duty, noise

CASE = "tests/cases/noise"
SLOPE = 731.4465

# the case: 1 pA/rtHz on 0.5 and 0.7 uA, and a comparator of gain 1000 up to 1 MHz
# falling 20 dB per decade above, with 100 nV/rtHz at its input
FARAD, THRESHOLD = 3.6e-12, 1.0
PTAT, VBE = 0.5e-6, 0.7e-6
CURRENT_POWER = 1e-24
COMPARATOR_POWER = 1e-14 * (1e6 - 1 + 1e6 * (1 - 1e-3))
RESET_POWER = 1.380649e-23 * 300.15 / FARAD


def phase(current):
    return FARAD * THRESHOLD / current


@pytest.fixture(scope="module")
def figures():
    print(f"estimating the noise of {CASE}")
    return noise.estimate(CASE, 27.0, SLOPE)


def test_current_jitter_of_white_noise(figures):
    # white noise S averaged over t has variance S/(2t)
    for name, current in (("ptat", PTAT), ("vbe", VBE)):
        relative = CURRENT_POWER / current ** 2 / (2 * phase(current))
        assert figures[f"current_jitter_{name}_ns"] == pytest.approx(1e9 * phase(current) * math.sqrt(relative), rel=0.01)
        assert figures[f"current_noise_{name}_pa_rthz"] == pytest.approx(1.0, rel=1e-6)


def test_comparator_and_reset_noise(figures):
    assert figures["comparator_gain_db"] == pytest.approx(60.0, abs=1e-6)
    assert figures["comparator_bandwidth_mhz"] == pytest.approx(1.999, rel=1e-3)
    assert figures["comparator_noise_uv"] == pytest.approx(1e6 * math.sqrt(COMPARATOR_POWER), rel=1e-3)
    assert figures["reset_noise_uv"] == pytest.approx(33.93, rel=1e-3)
    edge = math.sqrt(COMPARATOR_POWER + RESET_POWER)
    assert figures["edge_jitter_ptat_ns"] == pytest.approx(1e9 * edge * phase(PTAT) / THRESHOLD, rel=1e-3)
    assert figures["edge_jitter_vbe_ns"] == pytest.approx(1e9 * edge * phase(VBE) / THRESHOLD, rel=1e-3)


def test_mu_over_one_conversion(figures):
    # white noise over 64 windows, and 64 independent crossings and resets in each phase
    count = noise.PERIODS
    mu = PTAT / (PTAT + VBE)
    currents = sum(CURRENT_POWER / current ** 2 / (2 * count * phase(current)) for current in (PTAT, VBE))
    edges = 2 * (COMPARATOR_POWER + RESET_POWER) / count / THRESHOLD ** 2
    sigma = mu * (1 - mu) * math.sqrt(currents + edges)
    assert figures["mu_sigma_ppm"] == pytest.approx(1e6 * sigma, rel=0.02)
    assert figures["mu_sigma_c"] == pytest.approx(SLOPE * sigma, rel=0.02)
    assert figures["mu_sigma_current_c"] == pytest.approx(SLOPE * mu * (1 - mu) * math.sqrt(currents), rel=0.01)


def test_averaging_over_many_windows():
    frequency = np.logspace(0, 9, 91)
    power = np.full_like(frequency, 4e-12)
    for count in (1, 8, 64):
        variance = noise.averaged_variance(frequency, power, 7.2e-6, 12.3e-6, count)
        assert variance == pytest.approx(4e-12 / (2 * count * 7.2e-6), rel=0.01)


def test_flicker_noise_grows_with_the_window():
    frequency = np.logspace(0, 9, 91)
    flicker = 1e-9 / frequency
    one = noise.averaged_variance(frequency, flicker, 7.2e-6, 12.3e-6, 1)
    many = noise.averaged_variance(frequency, flicker, 7.2e-6, 12.3e-6, 64)
    # from 1 Hz up to about the window's rate, 1e-9 per unit of ln(f)
    assert one == pytest.approx(1e-9 * math.log(1 / (2 * 7.2e-6)), rel=0.1)
    assert many < one


def test_slow_comparator_noise_leaves_mu():
    frequency = np.logspace(0, 9, 91)
    white = noise.crossing_difference_variance(frequency, np.full_like(frequency, 1e-14), 5e-6, 12e-6, 64)
    assert white == pytest.approx(2 / 64 * 1e-14 * (1e9 - 1), rel=0.02)
    slow = noise.crossing_difference_variance(frequency, np.where(frequency < 100, 1e-6, 1e-30), 5e-6, 12e-6, 64)
    assert slow < 1e-3 * 1e-6 * 100 / 64


def test_servo_is_removed_from_the_gain():
    frequency = np.logspace(0, 9, 181)
    gain = 1e4 / (1 + 1j * frequency / 1e7)
    servo = 0.02 / (1 + 2j * np.pi * frequency * 2e-5)
    closed = gain / (1 + gain * servo)
    assert np.allclose(noise.open_loop_gain(frequency, closed, 0.02, 2e-5), gain, rtol=1e-6)
    shape, low, peak = noise.comparator_shape(frequency, closed, 0.02, 2e-5)
    assert low == pytest.approx(1e4, rel=1e-6)
    assert noise.power_law_integral(frequency, shape) == pytest.approx(math.pi / 2 * 1e7, rel=0.01)


def test_gain_peak_is_clipped():
    frequency = np.logspace(0, 9, 181)
    gain = 1e4 / (1 + 1j * frequency / 1e7) + np.where(np.abs(frequency - 3e7) < 3e6, 5e4, 0)
    shape, _, peak = noise.comparator_shape(frequency, gain, 0.0, 1.0)
    assert np.max(shape) == 1.0
    assert peak > 3


def test_comparator_off_its_trip_point_fails():
    frequency = np.logspace(0, 9, 181)
    with pytest.raises(duty.MeasureError, match="trip point"):
        noise.comparator_shape(frequency, 3 / (1 + 1j * frequency / 1e6), 0.0, 1.0)


def test_gain_that_never_rolls_off_fails():
    frequency = np.logspace(0, 9, 181)
    with pytest.raises(duty.MeasureError, match="bandwidth"):
        noise.comparator_shape(frequency, np.full(len(frequency), 1e4 + 0j), 0.0, 1.0)


@pytest.mark.parametrize("name", ["operating.txt", "ptat_noise.txt", "vbe_noise.txt", "comparator_gain.txt", "comparator_noise.txt"])
def test_missing_spectrum_fails(tmp_path, name):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    (tmp_path / name).unlink()
    with pytest.raises(duty.MeasureError, match="missing"):
        noise.estimate(tmp_path, 27.0, SLOPE)


@pytest.mark.parametrize("text", ["1 2e-12\n3 foo\n", "1 2e-12 3\n" * 20, "".join(f"{10 - k} 1e-12\n" for k in range(10))])
def test_garbled_spectrum_fails(tmp_path, text):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    (tmp_path / "ptat_noise.txt").write_text(text)
    with pytest.raises(duty.MeasureError):
        noise.estimate(tmp_path, 27.0, SLOPE)


def test_spectrum_starting_too_high_fails(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    (tmp_path / "vbe_noise.txt").write_text("".join(f"1e{k} 1e-12\n" for k in range(1, 11)))
    with pytest.raises(duty.MeasureError, match="starts at"):
        noise.estimate(tmp_path, 27.0, SLOPE)


def test_command_prints_figures_and_fails_on_a_missing_run(tmp_path):
    done = subprocess.run([sys.executable, "benches/measure/noise.py", "--folder", CASE, "--temperature", "27"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "mu_sigma_c = " in done.stdout
    done = subprocess.run([sys.executable, "benches/measure/noise.py", "--folder", str(tmp_path), "--temperature", "27"],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "missing" in done.stdout
