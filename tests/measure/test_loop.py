# Loop-gain measurement tests
import math
import subprocess

import numpy as np
import pytest

from benches.measure import loop

CASE = "tests/cases/tian_two_pole.sp"


def two_pole(gain, first, second):
    frequency = np.logspace(1, 9, 401)
    s = 1j * frequency
    return frequency, gain / ((1 + s / first) * (1 + s / second))


def expected_margin(gain, first, second):
    crossing = next(f for f in np.logspace(1, 9, 200001) if gain / math.hypot(1, f / first) / math.hypot(1, f / second) < 1)
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)), crossing


def test_margin_of_known_loop():
    margin, crossing = loop.margin(*two_pole(500, 1e3, 1e6))
    want, at = expected_margin(500, 1e3, 1e6)
    assert margin == pytest.approx(want, abs=0.2)
    assert crossing == pytest.approx(at, rel=0.01)


def test_factor_of_two_in_gain_moves_margin():
    half, _ = loop.margin(*two_pole(500, 1e3, 1e6))
    double, _ = loop.margin(*two_pole(1000, 1e3, 1e6))
    assert double < half - 10


def test_positive_feedback_is_not_a_margin():
    frequency, gain = two_pole(500, 1e3, 1e6)
    margin, _ = loop.margin(frequency, -gain)
    assert margin < 0 or margin > 180


def test_gain_below_one_fails():
    with pytest.raises(loop.MeasureError):
        loop.margin(*two_pole(0.5, 1e3, 1e6))


def test_tian_probe_deck(tmp_path):
    subprocess.run(["ngspice", "-b", str(__import__("pathlib").Path(CASE).resolve())], cwd=tmp_path, check=True,
                   capture_output=True)
    frequency, gain = loop.tian_gain(loop.read_ac(tmp_path / "voltage.txt"), loop.read_ac(tmp_path / "current.txt"))
    assert abs(gain[0]) == pytest.approx(500, rel=0.01)
    margin, crossing = loop.margin(frequency, gain)
    assert margin == pytest.approx(65.66, abs=0.3)
    assert crossing == pytest.approx(455e3, rel=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(loop.MeasureError, match="missing"):
        loop.read_ac(tmp_path / "voltage.txt")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "voltage.txt").write_text("1 2 3\nfoo bar\n")
    with pytest.raises(loop.MeasureError):
        loop.read_ac(tmp_path / "voltage.txt")
