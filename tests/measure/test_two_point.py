# Ratio-domain two-point trim tests
import math

import pytest

from benches.measure import duty

SLOPE = 731.4465
INTERCEPT = -278.0635


def readings(gain, offset, temperatures=(-40.0, 27.0, 125.0)):
    """mu of a part whose X is the ideal one scaled by gain and shifted by offset"""
    return {t: 1.0 / (1.0 + offset + gain * duty.ideal_ratio(t, SLOPE, INTERCEPT)) for t in temperatures}


def test_gain_and_offset_errors_are_removed():
    mu = readings(1.03, -0.03)
    trims = duty.ratio_trims(mu, SLOPE, INTERCEPT)
    # 1/1.03 - 1 and 0.03/1.03 are -0.029126 and +0.029126, 1908.8 LSB each
    assert trims == (-1909, 1909)
    for temperature in (-40.0, 27.0, 125.0):
        assert duty.two_point_error(mu[temperature], temperature, trims, SLOPE, INTERCEPT) == pytest.approx(0.0, abs=0.002)


def test_offset_alone_and_its_sign():
    mu = readings(1.0, 0.01)
    trims = duty.ratio_trims(mu, SLOPE, INTERCEPT)
    assert trims == (0, -655)
    assert duty.two_point_error(mu[-40.0], -40.0, trims, SLOPE, INTERCEPT) == pytest.approx(0.0, abs=0.002)
    # untrimmed, the 0.01 in X reads 0.77 C low at -40 C; the opposite sign or twice the trim reads as far off the other way
    assert duty.two_point_error(mu[-40.0], -40.0, (0, 0), SLOPE, INTERCEPT) == pytest.approx(-0.772, abs=0.002)
    assert duty.two_point_error(mu[-40.0], -40.0, (0, 655), SLOPE, INTERCEPT) == pytest.approx(-1.539, abs=0.002)
    assert duty.two_point_error(mu[-40.0], -40.0, (0, -1310), SLOPE, INTERCEPT) == pytest.approx(0.776, abs=0.002)


def test_gain_alone():
    mu = readings(1.05, 0.0)
    assert duty.ratio_trims(mu, SLOPE, INTERCEPT) == (-3121, 0)
    assert duty.ratio_trimmed(mu[27.0], (-3121, 0)) == pytest.approx((27.0 - INTERCEPT) / SLOPE, abs=2e-6)


def test_missing_or_garbled_reading_fails():
    mu = readings(1.0, 0.0)
    del mu[125.0]
    with pytest.raises(duty.MeasureError):
        duty.ratio_trims(mu, SLOPE, INTERCEPT)
    for bad in (math.nan, math.inf, 0.0, 1.0):
        with pytest.raises(duty.MeasureError):
            duty.ratio_trims({27.0: 0.417, 125.0: bad}, SLOPE, INTERCEPT)
        with pytest.raises(duty.MeasureError):
            duty.two_point_error(bad, -40.0, (0, 0), SLOPE, INTERCEPT)
    with pytest.raises(duty.MeasureError):
        duty.ratio_trims({27.0: 0.417, 125.0: 0.417}, SLOPE, INTERCEPT)


def test_trims_out_of_range_fail():
    with pytest.raises(duty.MeasureError, match="x_gain"):
        duty.ratio_trims(readings(2.2, 0.0), SLOPE, INTERCEPT)
    with pytest.raises(duty.MeasureError, match="x_offset"):
        duty.ratio_trims(readings(1.0, -0.6), SLOPE, INTERCEPT)
    # an offset of exactly -0.5 is the lowest count, and +0.5 is one LSB past the highest
    assert duty.ratio_trims(readings(1.0, 0.5), SLOPE, INTERCEPT)[1] == -32768
    with pytest.raises(duty.MeasureError, match="x_offset"):
        duty.ratio_trims(readings(1.0, -0.5), SLOPE, INTERCEPT)
