"""Tests of the comparator decision timing read from a conversion."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cmp_timing  # noqa: E402
import code_error  # noqa: E402

SUPPLY = 1.8
PERIOD = 125e-9
LATCH_AT = 10e-9      # latch_clk rises 10 ns into each cycle and stays high 60 ns
STROBE_AT = 14e-9     # clk_dly rises 4 ns after latch_clk


def level(t, edges, start_high=False):
    """A 0 to SUPPLY wave that toggles at each edge time with a 0.2 ns ramp."""
    high = start_high
    value = SUPPLY * high
    for edge in edges:
        if t < edge - 0.1e-9:
            return value
        share = min(1.0, (t - edge + 0.1e-9) / 0.2e-9)
        value = SUPPLY * (high + (1 - 2 * high) * share)
        if share < 1:
            return value
        high = not high
    return value


def write(path, cmp_edges, cycles=3, latch_high=60e-9):
    latch = [edge for k in range(cycles) for edge in (k * PERIOD + LATCH_AT, k * PERIOD + LATCH_AT + latch_high)]
    strobe = [edge for k in range(cycles) for edge in (k * PERIOD + STROBE_AT, k * PERIOD + STROBE_AT + 62e-9)]
    lines = []
    for i in range(int(cycles * PERIOD / 0.05e-9) + 1):
        t = i * 0.05e-9
        lines.append(f"{t:.6e} {level(t, latch):.6e} {level(t, strobe):.6e} {level(t, cmp_edges):.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, stop=3 * PERIOD):
    return cmp_timing.timing(path, SUPPLY, 0.0, stop)


# known answers

def test_latest_edge_and_least_margin(tmp_path):
    # rising edge 1.5 ns after the first latch clock edge, falling edge 2.5 ns after the second
    path = write(tmp_path / "t.txt", [LATCH_AT + 1.5e-9, PERIOD + LATCH_AT + 2.5e-9])
    figures = run(path)
    print("figures:", figures)
    assert figures["cmp_delay_ns"] == pytest.approx(2.5, abs=0.02)
    assert figures["cmp_margin_ns"] == pytest.approx(1.5, abs=0.02)
    assert figures["cmp_edges"] == 2


def test_worst_is_taken_in_either_order(tmp_path):
    early = write(tmp_path / "a.txt", [LATCH_AT + 3.0e-9, PERIOD + LATCH_AT + 1.0e-9])
    late = write(tmp_path / "b.txt", [LATCH_AT + 1.0e-9, PERIOD + LATCH_AT + 3.0e-9])
    for path in (early, late):
        figures = run(path)
        print(path.name, figures)
        assert figures["cmp_delay_ns"] == pytest.approx(3.0, abs=0.02)
        assert figures["cmp_margin_ns"] == pytest.approx(1.0, abs=0.02)


def test_edge_after_the_strobe_gives_a_negative_margin(tmp_path):
    path = write(tmp_path / "t.txt", [LATCH_AT + 4.5e-9])
    figures = run(path)
    assert figures["cmp_delay_ns"] == pytest.approx(4.5, abs=0.02)
    assert figures["cmp_margin_ns"] == pytest.approx(-0.5, abs=0.02)


def test_edges_are_timed_from_the_rising_latch_clock(tmp_path):
    # An edge 2 ns after latch_clk falls is 62 ns after its rise, not 2 ns.
    path = write(tmp_path / "t.txt", [LATCH_AT + 62e-9])
    figures = run(path)
    assert figures["cmp_delay_ns"] == pytest.approx(62.0, abs=0.02)


def test_edges_outside_the_window_do_not_count(tmp_path):
    path = write(tmp_path / "t.txt", [LATCH_AT + 4.5e-9, PERIOD + LATCH_AT + 1.0e-9])
    figures = cmp_timing.timing(path, SUPPLY, PERIOD, 3 * PERIOD)
    assert figures["cmp_edges"] == 1
    assert figures["cmp_delay_ns"] == pytest.approx(1.0, abs=0.02)


# inputs that must fail

def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        run(tmp_path / "none.txt")


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "t.txt", [LATCH_AT + 1.5e-9])
    path.write_text(path.read_text() + "1.0e-6 x 0 0\n")
    with pytest.raises(code_error.BadRun):
        run(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("0 0 0\n1e-9 1.8 0\n")
    with pytest.raises(code_error.BadRun):
        run(path, stop=1e-9)


def test_no_comparator_edge_fails(tmp_path):
    with pytest.raises(code_error.BadRun):
        run(write(tmp_path / "t.txt", []))


def test_edge_before_any_latch_clock_fails(tmp_path):
    with pytest.raises(code_error.BadRun):
        run(write(tmp_path / "t.txt", [5e-9]))


def test_window_not_spanned_fails(tmp_path):
    path = write(tmp_path / "t.txt", [LATCH_AT + 1.5e-9])
    with pytest.raises(code_error.BadRun):
        cmp_timing.timing(path, SUPPLY, 0.0, 4 * PERIOD)


def test_bad_supply_fails(tmp_path):
    path = write(tmp_path / "t.txt", [LATCH_AT + 1.5e-9])
    with pytest.raises(code_error.BadRun):
        cmp_timing.timing(path, 0.0, 0.0, 3 * PERIOD)
