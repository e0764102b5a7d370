# Counter replay: events, replay log and the judgement of readings
import numpy as np
import pytest

from benches import oscillator
from benches.measure import duty, replay


def wave(points, step=1e-9):
    time = np.arange(0, points[-1][0] + step, step)
    return time, np.interp(time, *np.array(points).T)


def test_events_of_known_edges_in_time_order():
    time, vdd = wave([(0, 0), (10e-6, 3.3), (20e-6, 3.3)])
    dout = np.where((time > 12e-6) & (time < 15e-6), 1.2, 0.0)
    ready = np.where(time > 11e-6, 1.2, 0.0)
    found = replay.events("supervised", time, vdd, dout, ready, 1.2, 1e-6)
    assert [event[0] for event in found] == sorted(event[0] for event in found)
    rises = {name: at for at, name, level in found if level == 1 and at > 0}
    assert rises["rst_n"] == pytest.approx(10e-6 * 2.95 / 3.3 * 1e9, abs=1.0)
    assert rises["ready"] == pytest.approx(11e3, abs=1.0)
    assert rises["dout"] == pytest.approx(12e3, abs=1.0)
    falls = [at for at, name, level in found if name == "dout" and level == 0 and at > 0]
    assert falls == [pytest.approx(15e3, abs=1.0)]


def test_alone_releases_once_and_supervised_follows_a_dip():
    time, vdd = wave([(0, 3.3), (5e-6, 3.3), (6e-6, 1.5), (8e-6, 1.5), (9e-6, 3.3), (12e-6, 3.3)])
    flat = np.zeros_like(time)
    alone = [(at, level) for at, name, level in replay.events("alone", time, vdd, flat, flat, 1.2, 2e-6)
             if name == "rst_n"]
    assert alone == [(0.0, 0), (2000.0, 1)]
    supervised = [(round(at), level) for at, name, level in replay.events("supervised", time, vdd, flat, flat, 1.2,
                                                                           2e-6) if name == "rst_n"]
    assert [level for _, level in supervised] == [1, 0, 1]
    assert supervised[1][0] == pytest.approx(5000 + 1000 * 0.35 / 1.8, abs=2)
    assert supervised[2][0] == pytest.approx(8000 + 1000 * 1.45 / 1.8, abs=2)


def test_bad_inputs_fail():
    time = np.linspace(0, 1e-6, 11)
    flat = np.zeros_like(time)
    with pytest.raises(duty.MeasureError):
        replay.events("sometimes", time, flat, flat, flat, 1.2, 0.0)
    with pytest.raises(duty.MeasureError):
        replay.events("alone", time, flat[:-1], flat, flat, 1.2, 0.0)
    with pytest.raises(duty.MeasureError):
        replay.events("alone", time, flat, np.full_like(time, np.nan), flat, 1.2, 0.0)


def test_replay_log_is_read_whole():
    readings, errors, end = replay.read_log("events 12\nvalid 1500.000 26214\nerror 2500.500\nvalid 9000.000 30000\n"
                                            "end 10000.000\n")
    assert readings == [(pytest.approx(1.5e-6), 26214), (pytest.approx(9e-6), 30000)]
    assert errors == [pytest.approx(2.5005e-6)]
    assert end == pytest.approx(1e-5)
    with pytest.raises(duty.MeasureError):
        replay.read_log("valid 1500.000 26214\n")
    with pytest.raises(duty.MeasureError):
        replay.read_log("valid 1500.000 x\nend 10.000\n")
    with pytest.raises(duty.MeasureError):
        replay.read_log("valid 1500.000 70000\nend 10.000\n")
    with pytest.raises(duty.MeasureError):
        replay.read_log("valid 1500.000 26214\nVVP ERROR: operand width mismatch\nend 10.000\n")


def test_judge_in_both_signs():
    judged = replay.judge([(1e-6, 26214), (2e-6, 26280), (3e-6, 26150)], 26214 / 65536, 700.0, 0.69)
    offsets = [offset for _, _, offset, _ in judged]
    assert offsets[0] == pytest.approx(0.0)
    assert offsets[1] == pytest.approx(700 * 66 / 65536)
    assert offsets[2] == pytest.approx(-700 * 64 / 65536)
    assert [beyond for *_, beyond in judged] == [False, True, False]


def test_supply_current_over_the_settled_period(tmp_path):
    time = np.arange(0, 60e-6, 5e-9)
    phase = (time - 1e-6) % 12.5e-6
    dout = np.where((time > 1e-6) & (phase < 5e-6), 1.2, 0.0)
    analog = np.where(dout > 0.6, -70e-6, -60e-6)
    logic = np.full_like(time, -0.5e-6)
    np.savetxt(tmp_path / "run.txt", np.column_stack((time, dout, analog, logic, np.full_like(time, 1.2))))
    current = oscillator.supply_current(tmp_path, "run", 1.2, start=20e-6)
    assert current == pytest.approx(0.4 * 70e-6 + 0.6 * 60e-6 + 0.5e-6, rel=1e-3)
    np.savetxt(tmp_path / "short.txt", np.column_stack((time, dout, analog)))
    with pytest.raises(duty.MeasureError):
        oscillator.supply_current(tmp_path, "short", 1.2, start=20e-6)
