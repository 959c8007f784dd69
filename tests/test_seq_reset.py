"""Tests of the sequencer reset test's log reader."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import seq_reset  # noqa: E402


def log(name):
    return (CASES / name).read_text()


# known answers

def test_clean_log_has_no_unknown_output():
    result = seq_reset.parse(log("seq_reset_clean.log"))
    assert result["unknown_outputs"] == 0
    assert len(result["cases"]) == 22


def test_unreset_clamp_bits_leave_the_code_unknown():
    # the ten code bits stay unknown in the three power-up cases and in the
    # three conversions reset before the first sum write
    result = seq_reset.parse(log("seq_reset_clamp_unreset.log"))
    assert result["unknown_outputs"] == 60
    counts = [count for _, count in result["cases"]]
    assert counts[:6] == [10] * 6 and sum(counts[6:]) == 0


# bad logs

def test_garbled_case_line_fails():
    with pytest.raises(seq_reset.BadRun, match="not understood"):
        seq_reset.parse(log("seq_reset_garbled.log"))


def test_log_cut_short_fails():
    with pytest.raises(seq_reset.BadRun, match="ends before"):
        seq_reset.parse(log("seq_reset_missing.log"))


def test_empty_log_fails():
    with pytest.raises(seq_reset.BadRun, match="no reset case"):
        seq_reset.parse("")


def test_count_that_disagrees_with_its_bits_fails():
    text = log("seq_reset_clean.log").replace(": 0 unknown outputs 0000", ": 1 unknown outputs 0000", 1)
    with pytest.raises(seq_reset.BadRun, match="against the bits"):
        seq_reset.parse(text)


def test_total_that_is_not_the_sum_fails():
    text = log("seq_reset_clamp_unreset.log").replace("unknown_outputs = 60", "unknown_outputs = 0")
    with pytest.raises(seq_reset.BadRun, match="not the sum"):
        seq_reset.parse(text)


def test_missing_case_fails():
    lines = log("seq_reset_clean.log").splitlines()
    with pytest.raises(seq_reset.BadRun, match="ran 22 cases"):
        seq_reset.parse("\n".join(lines[1:]))
