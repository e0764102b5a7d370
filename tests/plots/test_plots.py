# Datasheet plot tests
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path("doc/plots").resolve()))
import common  # noqa: E402
import fine_sweep  # noqa: E402
import ripple  # noqa: E402
import trimmed_error  # noqa: E402

SWEEP = "tests/cases/plots"
TRIM_RUNS = "tests/cases/trim_runs"
RIPPLE_RUNS = "tests/cases/ripple_runs"


def trim_run(tmp_path):
    """A run folder laid out as signoff leaves it, holding the trim logs of the case"""
    shutil.copytree(TRIM_RUNS, tmp_path / "spec" / "trim")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "wt_core.spice").write_text("* extracted\n")
    return tmp_path


def test_sweep_reads_every_corner():
    for corner in common.CORNERS:
        sweep = fine_sweep.load(SWEEP, corner)
        print(f"{corner}: {len(sweep['temperature_c'])} points")
        assert sweep["temperature_c"][0] == -40.0 and sweep["temperature_c"][-1] == 125.0
        assert sweep["trimmed_c"][2] == 0.0


def test_sweep_missing_fails(tmp_path):
    with pytest.raises(common.PlotError, match="missing"):
        fine_sweep.load(tmp_path, "tt")


@pytest.mark.parametrize("text", [
    "temperature,untrimmed,trimmed,two_point,period\n-40,0,0,0,14\n27,0,0,0,13\n",
    "temperature_c,untrimmed_c,trimmed_c,two_point_c,period_us\n-40,0,0,0,14\n27,0,0,0,13\n",
    "temperature_c,untrimmed_c,trimmed_c,two_point_c,model_c,period_us\n-40,0,0,0,0,14\n27,zero,0,0,0,13\n",
    "temperature_c,untrimmed_c,trimmed_c,two_point_c,model_c,period_us\n-40,0,0,0,0,14\n27,0,0,0,13\n",
    "temperature_c,untrimmed_c,trimmed_c,two_point_c,model_c,period_us\n27,0,0,0,0,14\n-40,0,0,0,0,13\n",
    "temperature_c,untrimmed_c,trimmed_c,two_point_c,model_c,period_us\n-40,0,0,0,0,14\n",
])
def test_sweep_garbled_fails(tmp_path, text):
    (tmp_path / "tt.csv").write_text(text)
    with pytest.raises(common.PlotError):
        fine_sweep.load(tmp_path, "tt")


def test_trim_runs_by_corner_and_sample(tmp_path):
    errors = trimmed_error.load(trim_run(tmp_path))
    assert sorted(errors) == [("ss_cold", 0), ("ss_cold", 1), ("ss_cold", 2), ("ss_cold", 3)]
    assert errors["ss_cold", 0] == (0.4, 0.0, -1.2)
    assert errors["ss_cold", 1] == (0.5, 0.0, -1.0)
    assert common.netlist_source(tmp_path) == "extracted wt_core, other blocks schematic"


def test_trim_run_without_errors_fails(tmp_path):
    run = trim_run(tmp_path)
    (run / "spec" / "trim" / "ss_cold_sample_2" / "command.log").write_text("running trim.sp\nerror: ngspice failed\n")
    with pytest.raises(common.PlotError, match="error_m40_c"):
        trimmed_error.load(run)


def test_trim_missing_run_fails(tmp_path):
    with pytest.raises(common.PlotError, match="missing"):
        trimmed_error.load(tmp_path)


def test_unknown_netlist_fails(tmp_path):
    with pytest.raises(common.PlotError, match="netlist"):
        common.netlist_source(tmp_path)


def test_limit_from_the_specification():
    assert common.spec_limit("reading_trimmed") == 3.0
    assert common.corner_parameter("ss_cold", "vddd") == 1.08


def test_sweep_plot_is_drawn(tmp_path):
    from PIL import Image
    output = tmp_path / "fine_sweep.png"
    done = subprocess.run([sys.executable, "doc/plots/fine_sweep.py", "--folder", SWEEP, str(output)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    width, height = Image.open(output).size
    assert width <= 800 and height <= 500
    assert output.stat().st_size < 100 * 1024


def test_plot_of_a_missing_run_fails_and_draws_nothing(tmp_path):
    output = tmp_path / "trimmed_error.png"
    done = subprocess.run([sys.executable, "doc/plots/trimmed_error.py", "--run", str(tmp_path / "none"), str(output)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "missing" in done.stdout
    assert not output.exists()


def test_ripple_runs_and_the_worst_phase():
    own = {"tt_1mhz": False, "tt_own_0deg": True, "tt_own_90deg": True}
    runs = {name: ripple.load(RIPPLE_RUNS, name) for name in own}
    assert runs["tt_1mhz"]["shift_signed_c"] == -0.8899
    rows = ripple.table(runs, own).splitlines()
    print("\n".join(rows))
    assert "+2.500 C (worst of four)" in rows[4]
    assert "worst" not in rows[3] and "worst" not in rows[2]
    with pytest.raises(common.PlotError, match="missing"):
        ripple.load(RIPPLE_RUNS, "tt_5mhz")


def test_ripple_log_without_a_figure_fails(tmp_path):
    log = tmp_path / "tt_1mhz" / "spec" / "ripple_sweep" / "tt_1mhz" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("ripple_hz = 1e6\nshift_signed_c = -0.9\n")
    with pytest.raises(common.PlotError):
        ripple.load(tmp_path, "tt_1mhz")


def test_netlist_source_names_every_extracted_block(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for name in ("wt_core.spice", "wt_mirror.spice", "wt_ramp.schematic.spice"):
        (netlists / name).write_text("* netlist\n")
    assert common.netlist_source(tmp_path) == "extracted wt_core, wt_mirror, other blocks schematic"
    (netlists / "wt_core.spice").unlink()
    (netlists / "wt_mirror.spice").unlink()
    assert common.netlist_source(tmp_path) == "schematic"
