# Counter's term of the fine sweep
import numpy as np
import pytest

from model import counter_term

HEADER = "temperature_c,untrimmed_c,trimmed_c,two_point_c,model_c,period_us\n"


def write(path, rows):
    path.write_text(HEADER + "".join(f"{t},{u},0,0,{m},12\n" for t, u, m in rows))
    return path


def test_worst_term_of_each_run_against_the_noiseless_model(tmp_path):
    plain = counter_term.load(write(tmp_path / "tt.csv", [(-40, 0.10, 0.05), (27, 0.02, 0.0), (125, -0.30, -0.10)]))
    jittered = counter_term.load(write(tmp_path / "tt_jitter.csv", [(-40, 0.08, 0.9), (27, 0.0, -0.9), (125, -0.12, 0.5)]))
    result = counter_term.counter_term(plain, jittered)
    assert result["plain"][:2] == pytest.approx((-0.20, 125.0))
    assert result["jitter"][:2] == pytest.approx((0.03, -40.0))


def test_sweeps_of_other_temperatures_fail(tmp_path):
    plain = counter_term.load(write(tmp_path / "a.csv", [(-40, 0, 0), (27, 0, 0)]))
    jittered = counter_term.load(write(tmp_path / "b.csv", [(-40, 0, 0), (28, 0, 0)]))
    with pytest.raises(counter_term.SweepError):
        counter_term.counter_term(plain, jittered)


@pytest.mark.parametrize("text", [
    "temperature_c,untrimmed_c,trimmed_c,period_us\n-40,0,0,12\n27,0,0,12\n",
    HEADER + "-40,0,0,0,nan,12\n27,0,0,0,0,12\n",
    HEADER + "-40,0,0,0,0,12\n",
])
def test_garbled_sweep_fails(tmp_path, text):
    (tmp_path / "tt.csv").write_text(text)
    with pytest.raises(counter_term.SweepError):
        counter_term.load(tmp_path / "tt.csv")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(counter_term.SweepError):
        counter_term.load(tmp_path / "tt.csv")
