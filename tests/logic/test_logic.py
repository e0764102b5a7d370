# Reading of the logic testbench's log
from pathlib import Path

import pytest

from benches import logic
from benches.measure.duty import MeasureError

# Logs of whole runs: one with the discard_reset_only fault, one on a counter whose mu had no reset,
# and one of the flags testbench with the no_hysteresis fault
LOGS = Path(__file__).resolve().parent.parent / "cases/logic"


def read(name):
    return (LOGS / name).read_text()


def test_known_failures():
    assert logic.read_log(read("discard_reset_only.log")) == {"cases": 45, "failures": 14, "reset_unknowns": 0}


def test_known_reset_unknowns():
    assert logic.read_log(read("mu_without_reset.log")) == {"cases": 45, "failures": 2, "reset_unknowns": 652797}


@pytest.mark.parametrize("old, new, reason", [
    ("summary: 45 cases, 14 failures,", "summary: 45 cases, fourteen failures,", "unreadable summary"),
    ("in 44630028 clock edges", "in 44630028 clock", "unreadable summary"),
    ("summary: 45 cases, 14 failures,", "summary: 45 cases, 13 failures,", "the summary gives"),
    ("case temperature_m40: pass, 0 failures, 2 checked, 1 dropped", "case temperature_m40: pass, 0 failures",
     "unreadable case line"),
    ("case stuck_high_release_high: FAIL, 1 failures,", "case stuck_high_release_high: pass, 1 failures,", "says pass"),
])
def test_garbled_log_raises(old, new, reason):
    text = read("discard_reset_only.log")
    assert old in text
    with pytest.raises(MeasureError, match=reason):
        logic.read_log(text.replace(old, new))


def test_missing_summary_raises():
    text = read("discard_reset_only.log")
    kept = "".join(line for line in text.splitlines(keepends=True) if not line.startswith("summary"))
    with pytest.raises(MeasureError, match="no summary"):
        logic.read_log(kept)


def test_repeated_summary_raises():
    text = read("discard_reset_only.log")
    summary = next(line for line in text.splitlines() if line.startswith("summary"))
    with pytest.raises(MeasureError, match="2 summaries"):
        logic.read_log(text + summary + "\n")


def test_fewer_cases_raise():
    text = read("mu_without_reset.log")
    short = text.replace("case reset_short_pulse: pass, 0 failures, 1 checked, 0 dropped\n", "")
    short = short.replace("summary: 45 cases,", "summary: 44 cases,")
    assert short.count("\ncase ") == 44
    with pytest.raises(MeasureError, match="44 cases ran, 45 expected"):
        logic.read_log(short)


def test_repeated_case_raises():
    text = read("mu_without_reset.log")
    line = "case reset_short_pulse: pass, 0 failures, 1 checked, 0 dropped\n"
    with pytest.raises(MeasureError, match="ran twice"):
        logic.read_log(text.replace(line, line + line))


def test_no_clock_edge_checked_raises():
    text = read("mu_without_reset.log").replace("652797 reset unknowns in 48096275", "0 reset unknowns in 0")
    with pytest.raises(MeasureError, match="checked no clock edge"):
        logic.read_log(text)


def test_flags_known_failures():
    result = logic.read_log(read("no_hysteresis_flags.log"), logic.TESTBENCHES["wt_flags_tb"])
    assert result == {"cases": 16, "failures": 6, "reset_unknowns": 0}


def test_flags_log_against_the_counter_count_raises():
    with pytest.raises(MeasureError, match="16 cases ran, 45 expected"):
        logic.read_log(read("no_hysteresis_flags.log"))


def shard_log(cases, failures=0):
    """A shard's log with the named cases, the first of them failing as given"""
    lines = [f"case {name}: {'FAIL' if failures and index == 0 else 'pass'}, "
             f"{failures if index == 0 else 0} failures, 3 checked, 0 dropped" for index, name in enumerate(cases)]
    lines.append(f"summary: {len(cases)} cases, {failures} failures, 0 reset unknowns in 100 clock edges")
    return "\n".join(lines) + "\n"


def test_shards_merge_with_the_power_up_case_once():
    texts = [shard_log(["reset_power_up", "a", "b"], failures=2), shard_log(["reset_power_up_shard1", "c"])]
    assert logic.merge_shards(texts, 4) == {"cases": 4, "failures": 2, "reset_unknowns": 0}


def test_a_case_in_two_shards_fails():
    texts = [shard_log(["reset_power_up", "a"]), shard_log(["reset_power_up_shard1", "a"])]
    with pytest.raises(MeasureError, match="more than one shard"):
        logic.merge_shards(texts, 3)


def test_a_missing_case_fails():
    texts = [shard_log(["reset_power_up", "a"]), shard_log(["reset_power_up_shard1"])]
    with pytest.raises(MeasureError, match="expected"):
        logic.merge_shards(texts, 3)
