# Error budget tests
import math
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np

import pytest

from benches import spread
from budget import collect, inputs, kit
from budget import wavetherm_budget as wb


@pytest.fixture(scope="module")
def parts():
    return kit.npn(), kit.passives(), kit.mos()


def ideal(npn):
    return replace(npn, emission=1.0, emission_tc=0.0)


def test_delta_vbe_is_vt_ln8_at_300k(parts):
    npn, passives, _ = parts
    sensor = wb.Sensor(ideal(npn), passives)
    celsius = 300.15 - wb.KELVIN
    delta = sensor.vbe(8e-6 / 16, celsius) - sensor.vbe(1e-6 / 16, celsius)
    expected = 1.380649e-23 * 300.15 / 1.602176634e-19 * math.log(8)
    assert delta == pytest.approx(expected, rel=1e-4)
    assert delta == pytest.approx(0.05378, abs=2e-5)


def test_alpha_root_has_zero_curvature(parts):
    npn, passives, _ = parts
    alpha = wb.curvature_alpha(npn, passives)
    sensor = wb.Sensor(npn, passives, alpha=alpha)
    second = sensor.point(32.0) - 2 * sensor.point(27.0) + sensor.point(22.0)
    assert abs(second) < 1e-9
    assert 7.0 < alpha < 10.0
    for wrong in (alpha / 2, alpha * 2):
        off = wb.Sensor(npn, passives, alpha=wrong)
        assert abs(off.point(32.0) - 2 * off.point(27.0) + off.point(22.0)) > 1e-6


def test_trimmed_error_of_known_gain_error(parts):
    npn, passives, _ = parts
    sensor = wb.Sensor(npn, passives)
    temperatures = [float(t) for t in range(-40, 126, 5)]
    slope, intercept = wb.readout(sensor, temperatures)
    base = wb.trimmed_error(sensor, wb.Shift(), slope, intercept)
    one = wb.trimmed_error(sensor, wb.Shift(gain=0.01), slope, intercept)
    two = wb.trimmed_error(sensor, wb.Shift(gain=0.02), slope, intercept)
    low, high = one[0] - base[0], one[1] - base[1]
    # a PTAT gain error e moves mu by e*mu*(1-mu), about -17 e K cold and +3 e K hot after trim
    assert low == pytest.approx(-0.17, abs=0.03)
    assert high == pytest.approx(0.03, abs=0.01)
    assert (two[0] - base[0]) / low == pytest.approx(2.0, rel=0.05)
    minus = wb.trimmed_error(sensor, wb.Shift(gain=-0.01), slope, intercept)
    assert (minus[0] - base[0]) == pytest.approx(-low, rel=0.05)


def test_worst_keeps_sign_in_both_orders():
    assert wb.worst([-2.0, 1.0]) == -2.0
    assert wb.worst([1.0, -2.0]) == -2.0
    assert wb.worst([2.0, -1.0]) == 2.0
    assert wb.worst([-1.0, 2.0]) == 2.0


def test_crossed_process_corner_is_worse_than_paired(parts):
    corners = wb.budget(*parts)["corners"]
    assert abs(corners["ss_cold_res_low"]["process"]) > abs(corners["ss_cold"]["process"])
    assert corners["ss_cold"]["process"] == pytest.approx(-1.1, abs=0.15)


def copy_models(tmp_path):
    folder = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models"
    shutil.copytree(kit.model_folder(), folder)
    return folder


def test_missing_parameter_fails(tmp_path):
    folder = copy_models(tmp_path)
    card = folder / "sg13g2_hbt_mod.lib"
    text = card.read_text(errors="replace")
    start = text.index(".subckt npn13G2 c b e bn")
    end = text.index(".ends npn13G2")
    card.write_text(text[:start] + text[start:end].replace("+ xis = 2.30", "") + text[end:])
    with pytest.raises(kit.KitError, match="xis"):
        kit.npn(folder)


def test_garbled_parameter_fails(tmp_path):
    folder = copy_models(tmp_path)
    corners = folder / "cornerRES.lib"
    corners.write_text(corners.read_text().replace(".param rsh_rppd  = 286.0", ".param rsh_rppd  = abc", 1))
    with pytest.raises(kit.KitError, match="rsh_rppd"):
        kit.passives(folder)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError):
        kit.model_folder()


CASES = Path(__file__).resolve().parent.parent / "cases"


def test_trim_figures_of_known_samples():
    found = collect.trim_figures("ss_cold", [CASES / "trim_runs"])
    assert found["trim_error_c"] == pytest.approx(1.2)
    # samples at -40 C 0.5, 2.0, 0.1 and at 125 C -1.0, -1.5, -0.6: the cold end spreads more
    assert found["mismatch_samples"] == 3
    assert found["mismatch_mean_c"] == pytest.approx(2.6 / 3)
    assert found["mismatch_sigma_c"] == pytest.approx(float(np.std([0.5, 2.0, 0.1], ddof=1)))
    assert found["mismatch_3sigma_c"] == pytest.approx(3 * float(np.std([0.5, 2.0, 0.1], ddof=1)))
    assert found["mismatch_worst_c"] == pytest.approx(2.0)
    assert collect.trim_figures("ff_hot", [CASES / "trim_runs"]) == {}


def test_measured_inputs_fail_when_missing_or_garbled(tmp_path):
    with pytest.raises(inputs.InputError):
        inputs.load(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[tt\nload_gm_ratio = 1\n")
    with pytest.raises(inputs.InputError):
        inputs.load(garbled)
    partial = tmp_path / "partial.toml"
    partial.write_text("[tt]\nload_gm_ratio = 0.5\nunit_gm_over_id = 5\n")
    values, missing = inputs.load(partial).corner("tt")
    assert values == {"load_gm_ratio": 0.5, "unit_gm_over_id": 5}
    assert missing == ["vbe_unit_gm_over_id", "dead_ns", "skew_ns"]
    with pytest.raises(inputs.InputError):
        inputs.load(partial).corner("ss_cold")


def test_dead_time_and_skew_move_the_reading(parts):
    npn, passives, mos = parts
    sensor = wb.Sensor(npn, passives)
    mu = sensor.point(27.0)
    period = sensor.period(27.0)
    # equal dead time t in both halves gives mu + t*(1 - 2*mu)/T, skew s on the high half s*(1 - mu)/T
    dead = sensor.point(27.0, wb.Shift(dead=20e-9))
    assert dead - mu == pytest.approx(20e-9 * (1 - 2 * mu) / period, rel=0.02)
    skew = sensor.point(27.0, wb.Shift(skew=10e-9))
    assert skew - mu == pytest.approx(10e-9 * (1 - mu) / period, rel=0.02)
    assert sensor.point(27.0, wb.Shift(skew=-10e-9)) - mu == pytest.approx(-(skew - mu), rel=0.02)


def test_spread_of_known_runs(capsys):
    spread.main([str(CASES / "trim_runs")])
    text = capsys.readouterr().out
    # samples at -40 C 0.5, 2.0, 0.1 and at 125 C -1.0, -1.5, -0.6; untrimmed at 27 C 1, 1, 3, 1 over four runs
    cold = f"{np.mean([0.5, 2.0, 0.1]):+.2f} / {np.std([0.5, 2.0, 0.1], ddof=1):.2f} C"
    hot = f"{np.mean([-1.0, -1.5, -0.6]):+.2f} / {np.std([-1.0, -1.5, -0.6], ddof=1):.2f} C"
    assert f"| ss_cold | 3 | {cold} | {hot} | +2.00 C | 1.20 C |" in text
    assert f"| 27 C | +1.50 C | {np.std([1, 1, 3, 1], ddof=1):.2f} C | +3.00 C | 4 |" in text


def test_spread_fails_on_a_failed_run(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt/command.log").write_text("error: ngspice failed\n")
    with pytest.raises(SystemExit):
        spread.main([str(tmp_path)])
    with pytest.raises(SystemExit):
        spread.main([str(tmp_path / "none")])


class LineSensor:
    """mu from the readout line, with a gain and an offset applied to X"""
    def __init__(self, slope, intercept, gain=0.0, offset=0.0):
        self.slope, self.intercept, self.gain, self.offset = slope, intercept, gain, offset

    def point(self, celsius, shift=None):
        ideal = wb.ideal_ratio(celsius, self.slope, self.intercept)
        return 1 / (1 + self.offset + (1 + self.gain) * ideal)


def test_two_point_removes_a_gain_and_an_offset_of_x():
    sensor = LineSensor(731.4, -278.1, gain=0.03, offset=-0.02)
    errors = wb.two_point_error(sensor, None, 731.4, -278.1, at=(-40.0, 60.0, 150.0))
    assert max(abs(value) for value in errors) < 1e-9


def test_two_point_trims_undo_the_distortion():
    sensor = LineSensor(731.4, -278.1, gain=0.03, offset=-0.02)
    x_gain, x_offset = wb.two_point_trims(1 / sensor.point(27.0) - 1, 1 / sensor.point(125.0) - 1, 731.4, -278.1)
    assert 1 + x_gain == pytest.approx(1 / 1.03, rel=1e-9)
    assert x_offset == pytest.approx(0.02 / 1.03, rel=1e-9)


def test_trim_reading_error_weights_at_minus_40():
    # A low 27 C trim reading pulls -40 C the other way and about 1.3 times as far
    sensor = LineSensor(731.4, -278.1)
    low = wb.two_point_error(sensor, None, 731.4, -278.1, trim_error=(0.1, 0.0))[0]
    high = wb.two_point_error(sensor, None, 731.4, -278.1, trim_error=(0.0, 0.1))[0]
    assert -0.15 < low < -0.11
    assert 0.02 < high < 0.06


def test_two_point_offset_one_line_near_half_a_kelvin(parts):
    result = wb.budget()
    for corner in ("tt", "ss_cold", "ff_hot"):
        line = result["corners"][corner]["two_point"]["random"]["op-amp 1 offset"]
        assert 0.3 < abs(line) < 0.7


def test_spread_of_two_point_runs(capsys):
    spread.main([str(CASES / "two_point_runs")])
    text = capsys.readouterr().out
    # samples at -40 C -0.1, +0.3 and +0.04 after the two-point trim, +0.05 without mismatch
    drawn = [-0.1, 0.3, 0.04]
    assert f"| ff_hot | +0.050 C | 3 | {np.mean(drawn):+.3f} / {np.std(drawn, ddof=1):.3f} C | +0.300 C |" in text


def test_spread_fails_on_runs_of_two_benches(tmp_path):
    shutil.copytree(CASES / "two_point_runs", tmp_path / "runs")
    shutil.copytree(CASES / "trim_runs/ss_cold", tmp_path / "runs/ss_cold")
    with pytest.raises(SystemExit):
        spread.main([str(tmp_path / "runs")])
