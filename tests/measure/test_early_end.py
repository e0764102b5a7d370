# Early end of the reading transients
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import oscillator
from benches.measure import duty

CIRCUIT = Path(__file__).resolve().parent.parent / "cases/early_end/pulse.sp"
PERIOD = 12e-6
FIRST_RISE = 1e-6


def run_pulse(folder, lines, circuit=CIRCUIT):
    deck = "\n".join(["* early end", f".include {circuit}", ".control", "set wr_singlescale", *lines, ".endc", ".end"])
    (folder / "run.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not oscillator.ERROR.findall(log), log[-2000:]
    return duty.read_table(folder / "pulse.txt", "time and four vectors", columns=5), log


def test_run_ends_after_the_read_period(tmp_path):
    table, _ = run_pulse(tmp_path, oscillator.transient_lines("pulse"))

    # The second rising edge after SETTLE closes the period that dout_duty reads
    rises = FIRST_RISE + PERIOD * np.arange(10)
    closing = rises[rises > oscillator.SETTLE + oscillator.EDGE_GUARD][1]
    assert closing <= table[-1, 0] < closing + 10e-9
    mu, period = oscillator.dout_duty(tmp_path, "pulse", 1.2)
    assert mu == pytest.approx((4.8e-6 + 1e-9) / PERIOD, abs=1e-6)
    assert period == pytest.approx(PERIOD, rel=1e-6)


def test_given_stop_runs_to_the_end(tmp_path):
    table, _ = run_pulse(tmp_path, oscillator.transient_lines("pulse", 30e-6))
    assert table[-1, 0] == pytest.approx(30e-6, abs=1e-12)


def test_stuck_dout_runs_to_stop_once(tmp_path):
    stuck = tmp_path / "stuck.sp"
    stuck.write_text(CIRCUIT.read_text().replace("PULSE(0 1.2 1u 1n 1n 4.8u 12u)", "0"))
    table, log = run_pulse(tmp_path, oscillator.transient_lines("pulse"), stuck)
    assert table[-1, 0] == pytest.approx(oscillator.STOP, abs=1e-12)
    assert log.count("Doing analysis") == 1
    with pytest.raises(duty.MeasureError):
        oscillator.dout_duty(tmp_path, "pulse", 1.2)
