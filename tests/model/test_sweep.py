# Two-point trim of the model's fine sweep
import pytest

from benches.measure import duty
from model import sweep

SLOPE, INTERCEPT = 731.4465, -278.0635


def mu_at(temperature, gain=0.0, offset=0.0):
    """mu of a sensor whose X carries a gain and an offset error"""
    ideal = SLOPE / (temperature - INTERCEPT) - 1
    return 1 / (1 + offset + (1 + gain) * ideal)


def code_at(temperature, gain=0.0, offset=0.0):
    return int(65536 * mu_at(temperature, gain, offset))


def test_trims_remove_a_gain_and_an_offset():
    trim_mu = {t: mu_at(t, 0.02, -0.015) for t in sweep.TRIM_POINTS}
    x_gain, x_offset = sweep.ratio_trims(trim_mu, SLOPE, INTERCEPT)
    assert x_gain == pytest.approx(-0.02 / 1.02 * 65536, abs=1)
    assert x_offset == pytest.approx(0.015 / 1.02 * 65536, abs=1)
    for temperature in (-40.0, 27.0, 60.0, 125.0):
        trimmed = sweep.ratio_trimmed(code_at(temperature, 0.02, -0.015), x_gain, x_offset)
        assert duty.reading(trimmed / 65536, SLOPE, INTERCEPT) == pytest.approx(temperature, abs=0.03)


def test_untrimmed_sensor_gets_zero_trims():
    trim_mu = {t: mu_at(t) for t in sweep.TRIM_POINTS}
    assert sweep.ratio_trims(trim_mu, SLOPE, INTERCEPT) == (0, 0)
    assert sweep.ratio_trimmed(30000, 0, 0) == 30000


def test_trims_out_of_range_fail():
    trim_mu = {27.0: code_at(27.0, 1.5) / 65536, 125.0: code_at(125.0, 1.5) / 65536}
    with pytest.raises(duty.MeasureError):
        sweep.ratio_trims(trim_mu, SLOPE, INTERCEPT)


def test_zero_code_fails():
    with pytest.raises(duty.MeasureError):
        sweep.ratio_trimmed(0, 0, 0)
