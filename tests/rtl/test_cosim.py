# Counter in d_cosim against the edge-time duty cycle
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
VVP = ROOT / "build/cosim/wt_convert_cosim.vvp"


def values(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}


def test_cosim_counter_matches_edge_times():
    assert VVP.is_file(), f"{VVP} is missing: run make cosim"
    done = subprocess.run(["ngspice", "-b", "tests/cases/cosim_duty.sp"], cwd=ROOT, capture_output=True, text=True,
                          timeout=600)
    assert done.returncode == 0, done.stdout[-2000:]
    found = values(done.stdout)
    for name in ("mu_counter", "mu_expected", "mu_difference", "mu_limit", "error_max", "t_valid_first",
                 "t_valid_second", "rise_6", "rise_8"):
        assert name in found, f"{name} was not printed"

    # The conversion that reset interrupts is discarded, so the first valid follows the sixth rise
    assert found["rise_6"] < found["t_valid_first"] < found["rise_6"] + 1e-6
    assert found["rise_8"] < found["t_valid_second"] < found["rise_8"] + 1e-6
    assert found["mu_expected"] == pytest.approx(0.4, abs=1e-3)
    assert abs(found["mu_difference"]) <= found["mu_limit"]
    assert found["error_max"] == 0


DRIVER = """
import json
import sys

import numpy as np

sys.path.insert(0, sys.argv[1])
from benches import convert as bench  # noqa: E402

# Seven periods of a 0.4 duty cycle with 10 ns edges, READY high throughout, reset released in
# the first high phase. The counter discards the conversion from the second rise to the fourth,
# so the first valid reading covers the fourth rise to the sixth.
count, period, duty_cycle, edge, vddd = 7, 12.3e-6, 0.4, 10e-9, 1.2
starts = np.arange(count) * period
time = np.sort(np.concatenate([starts, starts + edge, starts + duty_cycle * period,
                               starts + duty_cycle * period + edge, [count * period]]))
voltage = np.append(np.tile([0.0, vddd, vddd, 0.0], count), 0.0)
ready = np.full_like(time, vddd)
table = bench.run_counter(sys.argv[2], time, voltage, ready, vddd, count * period, 1e-6)
counter, edge_mu, measured_period, flag = bench.convert.compare(*table, vddd / 2)
print(json.dumps({"counter": counter, "edges": edge_mu, "period": measured_period, "flag": flag}))
"""


def test_counter_deck_below_a_capitalised_folder(tmp_path):
    assert VVP.is_file(), f"{VVP} is missing: run make cosim"

    # Copy the bench and the counter below a folder with capitals
    project = tmp_path / "WaveTherm"
    shutil.copytree(ROOT / "benches", project / "benches", ignore=shutil.ignore_patterns("__pycache__"))
    (project / "build/cosim").mkdir(parents=True)
    shutil.copyfile(VVP, project / "build/cosim" / VVP.name)
    folder = project / "build/Counter"
    folder.mkdir()

    # Replay a short DOUT through the bench's own counter deck
    print(f"running the counter deck in {folder}")
    done = subprocess.run([sys.executable, "-c", DRIVER, str(project), str(folder)], cwd=folder,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, (done.stdout + done.stderr)[-3000:]
    found = json.loads(done.stdout.strip().splitlines()[-1])
    print(found)

    # Two periods at 500 MHz, each high phase and the window one count off at most
    assert found["edges"] == pytest.approx(0.4, abs=1e-3)
    assert abs(found["counter"] - found["edges"]) <= 3 / (2 * found["period"] * 500e6)
    assert found["flag"] == 0
