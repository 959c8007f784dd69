"""Tests of the sequencer flow's report readers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import seq_flow  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def setup_section(*slacks):
    lines = ["max_delay/setup group clk", "", "                                     Required   Actual",
             "Endpoint                                Delay    Delay    Slack",
             "---------------------------------------------------------------"]
    for index, slack in enumerate(slacks):
        flag = "VIOLATED" if slack < 0 else "MET"
        lines.append(f"left[{index}]$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)  124.000    2.000  {slack:8.3f} ({flag})")
    return lines


# known answers

def test_slow_corner_slacks():
    # inj_pdf misses by 3.037 ns, and the least hold slack is 0.326 ns
    assert seq_flow.timing(text("flow_timing_slow.rpt")) == (-3.037, 0.326)


def test_fast_corner_slacks():
    assert seq_flow.timing(text("flow_timing_fast.rpt")) == (-1.009, 0.135)


def test_free_clock_flops_are_the_phase_and_its_count():
    listing = text("flow_registers.txt")
    assert len(listing.splitlines()) == 26
    assert seq_flow.free_clock_flops(listing) == 8


def test_route_violations_are_the_last_iteration():
    assert seq_flow.route_violations(text("flow_route.log")) == 0


# worst of several

def test_worst_slack_in_either_order():
    assert seq_flow.worst_slack(setup_section(1.5, -0.2), "setup") == pytest.approx(-0.2)
    assert seq_flow.worst_slack(setup_section(-0.2, 1.5), "setup") == pytest.approx(-0.2)
    assert seq_flow.worst_slack(setup_section(0.7, 2.0), "setup") == pytest.approx(0.7)
    assert seq_flow.worst_slack(setup_section(2.0, 0.7), "setup") == pytest.approx(0.7)


def test_violation_below_the_printed_digits_counts():
    lines = setup_section(1.0)
    lines.append("sel_puf[3] (output)                     1.700    1.700    0.000 (VIOLATED)")
    assert seq_flow.worst_slack(lines, "setup") == pytest.approx(-0.001)


# bad reports

def test_missing_section_fails():
    report = text("flow_timing_slow.rpt").replace("== hold\n", "")
    with pytest.raises(seq_flow.BadRun, match="sections"):
        seq_flow.timing(report)


def test_unparsed_line_fails():
    report = text("flow_timing_slow.rpt").replace("== hold\n", "== hold\nsome other text\n")
    with pytest.raises(seq_flow.BadRun, match="unparsed line"):
        seq_flow.timing(report)


def test_hold_group_in_setup_section_fails():
    lines = setup_section(1.0)
    lines[0] = "min_delay/hold group clk"
    with pytest.raises(seq_flow.BadRun, match="hold group in the setup"):
        seq_flow.worst_slack(lines, "setup")


def test_empty_section_fails():
    with pytest.raises(seq_flow.BadRun, match="no endpoint"):
        seq_flow.worst_slack(setup_section(), "setup")


def test_slack_with_wrong_flag_fails():
    lines = setup_section(1.0)
    lines[-1] = lines[-1].replace("(MET)", "(VIOLATED)")
    with pytest.raises(seq_flow.BadRun, match="marked VIOLATED"):
        seq_flow.worst_slack(lines, "setup")


def test_new_unconstrained_endpoint_fails():
    report = text("flow_timing_slow.rpt").replace("There is 1 unconstrained endpoint.\n  latch_clk",
                                                  "There are 2 unconstrained endpoints.\n  latch_clk\n  inj_puf")
    with pytest.raises(seq_flow.BadRun, match="check_setup found"):
        seq_flow.timing(report)


def test_route_log_without_count_fails():
    with pytest.raises(seq_flow.BadRun, match="no count"):
        seq_flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_register_on_another_clock_fails():
    listing = text("flow_registers.txt").replace("clock port clk", "clock port clk_dly", 1)
    with pytest.raises(seq_flow.BadRun, match="neither clk nor a clock gate"):
        seq_flow.free_clock_flops(listing)


def test_garbled_register_line_fails():
    with pytest.raises(seq_flow.BadRun, match="unparsed register"):
        seq_flow.free_clock_flops(text("flow_registers.txt") + "register sum\n")


def test_empty_register_list_fails():
    with pytest.raises(seq_flow.BadRun, match="no register"):
        seq_flow.free_clock_flops("")
