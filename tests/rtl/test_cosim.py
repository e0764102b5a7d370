# Counter in d_cosim against the edge-time duty cycle
import re
import subprocess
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
    for name in ("mu_counter", "mu_expected", "mu_difference", "mu_limit", "error_max"):
        assert name in found, f"{name} was not printed"
    assert found["mu_expected"] == pytest.approx(0.4, abs=1e-3)
    assert abs(found["mu_difference"]) <= found["mu_limit"]
    assert found["error_max"] == 0
