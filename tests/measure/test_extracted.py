# Extracted core netlist and the trim bench's probe
import pytest

from benches import oscillator, trim
from layout import extracted

CASE = "tests/cases/extracted_core.spice"


def test_selft_goes_on_every_npn_alone():
    text, count = extracted.selft_off(open(CASE).read())
    assert count == 2
    for line in text.splitlines():
        assert line.endswith("selft=0") == ("npn13g2" in line)


def test_shorted_dummies_are_left_out():
    text, _ = extracted.selft_off(open(CASE).read())
    names = [line.split()[0] for line in text.splitlines() if line.strip()]
    # X4 (pMOS) and X58 (npn) have every terminal on one net, X0 and Cw0 do not
    assert "X4" not in names and "X58" not in names
    assert "X0" in names and "X59" in names and "Cw0" in names


def test_selft_fails_without_npn_or_when_set():
    with pytest.raises(extracted.ExtractedError):
        extracted.selft_off("X0 a b VSS rppd l=21u w=1u b=0\n")
    with pytest.raises(extracted.ExtractedError):
        extracted.selft_off("X1 a a VSS VSS npn13g2 nx=1 selft=1\n")


def test_probe_is_a_working_unit_of_the_core(tmp_path):
    assert trim.probe_unit(CASE) == "@q.xdut.xbias.xcore.x59.qnpn13g2[area]"
    assert trim.probe_unit("cells/wt_core.spice") == "@q.xdut.xbias.xcore.xqa1.qnpn13g2[area]"
    other = tmp_path / "other.spice"
    other.write_text(".subckt wt_mirror a b\nX1 a a b b npn13g2 nx=1\n.ends\n")
    with pytest.raises(oscillator.BenchError):
        trim.probe_unit(other)
