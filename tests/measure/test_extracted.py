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


def edited(tmp_path):
    out = tmp_path / "part.spice"
    extracted.main(["tests/cases/extracted_mirror_part.spice", "tests/cases/schematic_mirror_part.spice", str(out)])
    return {line.split()[0]: line for line in out.read_text().splitlines() if line[:1] in "XC"}


def test_names_come_back_from_the_schematic(tmp_path):
    lines = edited(tmp_path)
    # X0 has drain and source swapped, X3 and X4 are halves of XMB1, X2 is a shorted dummy
    assert set(lines) == {"XMA1", "XMA2", "XMB1", "XMB1_2", "X5", "XMCB", "Cw0"}
    assert " NB G1 VDD VDD " in lines["XMB1_2"]


def test_a_device_on_an_unlabelled_net_keeps_its_extracted_name(tmp_path):
    assert "net_12_7" in edited(tmp_path)["X5"]


def test_a_missing_schematic_fails(tmp_path):
    with pytest.raises(SystemExit):
        extracted.main(["tests/cases/extracted_mirror_part.spice", str(tmp_path / "none.spice"),
                        str(tmp_path / "part.spice")])
