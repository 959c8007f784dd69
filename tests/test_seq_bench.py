"""Tests of the sequencer bench's log reader and runner."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import seq_bench  # noqa: E402

# seq_bench_clean.log is the log of `signoff sim signoff/cisar.toml seq_bench
# --corner tt` on the present RTL, and seq_bench_clamp_removed.log the same
# run with tests/faults/seq_clamp_high_removed.patch applied. The cut log is
# the clean one stopped at line 600, and the garbled one its first 200 lines
# with an Icarus runtime error put in at line 120.


def log(name):
    return (CASES / name).read_text()


# known answers

def test_clean_log_has_no_failure():
    result = seq_bench.parse(log("seq_bench_clean.log"))
    assert result["failures"] == 0
    assert result["checks"] == 24707
    assert len(result["cases"]) == 3089
    assert sum(case["group"] == "every code, signal in the middle of each code" for case in result["cases"]) == 1024


def test_removed_clamp_fails_the_two_signals_above_full_scale():
    result = seq_bench.parse(log("seq_bench_clamp_removed.log"))
    assert result["failures"] == 2
    failed = [case for case in result["cases"] if case["failed"]]
    assert [case["name"] for case in failed] == ["signal 640 mV", "signal 700 mV"]
    assert failed[0]["misses"] == ["code: cycle 78: code 0, expected 1023"]
    assert failed[1]["result"] == "code 64, done in cycle 78"


def test_count_is_read_from_each_case():
    text = log("seq_bench_clean.log").replace(
        "case signal 5.50 LSB: 8 checks, 0 failed",
        "  miss done: cycle 77: done 1, expected high in cycle 78 only\n"
        "  miss code: cycle 78: code 4, expected 5\n"
        "case signal 5.50 LSB: 8 checks, 2 failed", 1)
    text = text.replace("failures = 0", "failures = 2")
    result = seq_bench.parse(text)
    assert result["failures"] == 2
    assert [case["failed"] for case in result["cases"]].count(2) == 1


# bad logs

def test_log_cut_short_fails():
    with pytest.raises(seq_bench.BadRun, match="ends before the totals"):
        seq_bench.parse(log("seq_bench_cut.log"))


def test_garbled_line_fails():
    with pytest.raises(seq_bench.BadRun, match="line 120 is not understood"):
        seq_bench.parse(log("seq_bench_garbled.log"))


def test_empty_log_fails():
    with pytest.raises(seq_bench.BadRun, match="no case"):
        seq_bench.parse("")


def test_log_of_groups_only_fails():
    with pytest.raises(seq_bench.BadRun, match="no case"):
        seq_bench.parse("group reset\ngroup every code, signal in the middle of each code\n")


def test_total_that_is_not_the_sum_fails():
    text = log("seq_bench_clamp_removed.log").replace("failures = 2", "failures = 0")
    with pytest.raises(seq_bench.BadRun, match="failures total 0 is not the sum"):
        seq_bench.parse(text)


def test_failed_count_without_its_misses_fails():
    text = log("seq_bench_clamp_removed.log").replace("  miss code: cycle 78: code 0, expected 1023\n", "")
    with pytest.raises(seq_bench.BadRun, match="1 failed checks against 0 misses"):
        seq_bench.parse(text)


def test_missing_case_fails():
    text = log("seq_bench_clean.log").replace(
        "case signal 5.50 LSB: 8 checks, 0 failed (code 5, done in cycle 78)\n", "")
    with pytest.raises(seq_bench.BadRun, match="ran 3089 cases"):
        seq_bench.parse(text)


def test_second_total_fails():
    text = log("seq_bench_clean.log").replace("checks run: 24707", "checks run: 24707\nchecks run: 24707")
    with pytest.raises(seq_bench.BadRun, match="second checks total"):
        seq_bench.parse(text)


def test_line_after_the_final_count_fails():
    text = log("seq_bench_clean.log") + "sequencer bench timed out\n"
    with pytest.raises(seq_bench.BadRun, match="follows the final count"):
        seq_bench.parse(text)


# runs that stop

def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(seq_bench.shutil, "which", lambda tool: None if tool == "vvp" else "/usr/bin/" + tool)
    with pytest.raises(seq_bench.BadRun, match="vvp is not on the path"):
        seq_bench.run(tmp_path)


def test_missing_source_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(seq_bench, "SOURCES", ["rtl/tb/nofile_tb.sv", "rtl/cisar_seq.sv"])
    with pytest.raises(seq_bench.BadRun, match="nofile_tb.sv is missing"):
        seq_bench.run(tmp_path)


def fake_tools(monkeypatch, vvp):
    monkeypatch.setattr(seq_bench.shutil, "which", lambda tool: "/usr/bin/" + tool)
    monkeypatch.setattr(seq_bench.Path, "is_file", lambda path: True)

    def run(command, **options):
        if command[0] == "iverilog":
            return subprocess.CompletedProcess(command, 0, "", "")
        return vvp(command, **options)

    monkeypatch.setattr(seq_bench.subprocess, "run", run)


def test_compile_error_fails(monkeypatch, tmp_path):
    fake_tools(monkeypatch, None)
    monkeypatch.setattr(seq_bench.subprocess, "run",
                        lambda command, **options: subprocess.CompletedProcess(command, 2, "", "syntax error"))
    with pytest.raises(seq_bench.BadRun, match="iverilog exited with 2"):
        seq_bench.run(tmp_path)


def test_run_stopped_by_the_watchdog_fails(monkeypatch, tmp_path):
    def vvp(command, **options):
        return subprocess.CompletedProcess(command, 1, log("seq_bench_cut.log") + "sequencer bench timed out\n", "")
    fake_tools(monkeypatch, vvp)
    with pytest.raises(seq_bench.BadRun, match="vvp exited with 1"):
        seq_bench.run(tmp_path)


def test_runtime_error_on_stderr_fails(monkeypatch, tmp_path):
    def vvp(command, **options):
        return subprocess.CompletedProcess(command, 0, log("seq_bench_clean.log"), "VVP ERROR: %cmp/u operand width mismatch")
    fake_tools(monkeypatch, vvp)
    with pytest.raises(seq_bench.BadRun, match="vvp reported VVP ERROR"):
        seq_bench.run(tmp_path)


def test_bad_run_prints_no_figure(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(seq_bench, "run", lambda folder: log("seq_bench_cut.log"))
    assert seq_bench.main() == 1
    assert "failures =" not in capsys.readouterr().out


def test_figure_is_printed_once(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(seq_bench, "run", lambda folder: log("seq_bench_clamp_removed.log"))
    assert seq_bench.main() == 0
    out = capsys.readouterr().out
    assert [line for line in out.splitlines() if " = " in line] == ["failures = 2"]
    assert "FAIL  signal 640 mV (code 0, done in cycle 78)" in out
