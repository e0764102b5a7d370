# Model jitter file tests
import pytest

from model import jitter

LOG = """reading noise spectra in run at 27 C
current_jitter_ptat_ns = 3.347
edge_jitter_ptat_ns = 1.918
jitter_ptat_ns = 3.858
jitter_vbe_ns = 1.483
"""


def test_reads_both_phases_in_order():
    assert jitter.read_jitter(LOG) == (3.858, 1.483)


def test_file_holds_seconds():
    text = jitter.jitter_file("tt", 3.858, 1.483, "a test")
    values = dict(line.split() for line in text.splitlines() if not line.startswith("#") and line)
    assert float(values["jitter_ptat_s"]) == pytest.approx(3.858e-9, rel=1e-3)
    assert float(values["jitter_vbe_s"]) == pytest.approx(1.483e-9, rel=1e-3)


@pytest.mark.parametrize("log", [
    "jitter_ptat_ns = 3.858\n",
    "jitter_ptat_ns = 3.858\njitter_vbe_ns = nan\n",
    "jitter_ptat_ns = 3.858\njitter_vbe_ns = 1.4x\n",
    "jitter_ptat_ns = 3.858\njitter_vbe_ns = -1.0\n",
    "jitter_ptat_ns = 3.858\njitter_vbe_ns = 1.483\njitter_vbe_ns = 1.5\n",
    "",
])
def test_missing_or_garbled_fails(log):
    with pytest.raises(jitter.JitterError):
        jitter.read_jitter(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.main([str(tmp_path / "post.log"), "--corner", "tt", "--out", str(tmp_path / "out.txt")])
