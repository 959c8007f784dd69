"""Tests of the whole-converter bench's deck builder and runner."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import adc_bench  # noqa: E402
import code_error  # noqa: E402


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".temp 27\n.param vdd=1.62\n.param trim_corner=1\n.param signal_mv=630\n")
    return path


# deck built for one run

def test_deck_takes_the_header_and_run_parameters(header):
    deck = adc_bench.build("adc.sp", header, "/n/cells.spice", {"test_on": 0}).splitlines()
    print("deck:", deck[:5])
    assert deck[0] == "cisar conversion through the full CDS sequence"
    assert deck[1:4] == [f".include {header}", ".include /n/cells.spice", ".param test_on=0"]
    params = [line for line in deck if line.startswith(".param")]
    assert not any(line.startswith((".param vdd", ".param trim_corner", ".param signal_mv=")) for line in params)
    assert ".param test_on=0" in params and params.count(".param test_on=0") == 1


def test_bench_includes_are_inlined_and_root_filled(header):
    deck = adc_bench.build("adc.sp", header, "/n/cells.spice", {})
    assert ".subckt cisar_adc_cosim" in deck
    assert "$ROOT" not in deck
    assert f"{ROOT}/build/cosim/cisar_seq.vvp" in deck
    assert f".include {ROOT}/spice/cisar_dac.spice" in deck
    assert f".include {ROOT}/trim/codes.spice" in deck


def test_reference_setting_is_tight(header):
    plain = adc_bench.build("adc.sp", header, "/n/cells.spice", {})
    tight = adc_bench.build("adc.sp", header, "/n/cells.spice", {}, adc_bench.REFERENCE)
    assert "tran 2n" in plain and "tran 2n" not in tight
    assert "tran 0.1n" in tight
    assert ".options method=gear chgtol=1e-17" in tight
    assert tight.index(".options method=gear") > tight.index(f".include {header}")


# truncation tolerance with XSPICE devices

XSPICE_DECK = """xspice trtol check
v1 a 0 pulse(0 1.8 1n 1n 1n 5n 10n)
abridge [a] [d] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9)
ainvert d dn invert
.model invert d_inverter
aout [dn] [b] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8)
rload b 0 1k
.tran 0.1n 20n
.print tran v(b)
.end
"""


def test_signoff_run_keeps_trtol_7_with_xspice_devices(tmp_path):
    adc_bench.simulate("xspice", XSPICE_DECK, tmp_path)
    log = (tmp_path / "xspice.sp.log").read_text()
    print([line for line in log.splitlines() if "trtol" in line])
    assert "Override trtol to 7 for xspice" in log
    assert "Reducing trtol to 1" not in log


def test_reference_run_keeps_ngspice_trtol_1(tmp_path):
    adc_bench.simulate("xspice", XSPICE_DECK, tmp_path, reference=True)
    log = (tmp_path / "xspice.sp.log").read_text()
    assert "Reducing trtol to 1 for xspice" in log
    assert "Override trtol" not in log


# failing runs

def test_garbled_deck_fails(tmp_path):
    with pytest.raises(code_error.BadRun, match="ngspice failed"):
        adc_bench.simulate("garbled", "garbled deck\nr1 a\n.tran 1n 2n\n.end\n", tmp_path)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert adc_bench.main(["conversion"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# comparator replay

def test_replay_keeps_each_decision_edge(tmp_path):
    # low until 2.5 us, high until 3.2 us, low again; the start edge is at 2 us
    path = tmp_path / "adc_cmp.txt"
    path.write_text("0 0\n2.4e-6 0.01\n2.5e-6 1.79\n3.2e-6 1.8\n3.3e-6 0.02\n4e-6 0\n")
    text = adc_bench.cmp_source(path, 2e-6, 1.8)
    print(text)
    values = [float(v) for v in text.split("pwl(")[1].split(")")[0].split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    assert levels == [0, 0, 1.8, 1.8, 0]
    assert times[1] == pytest.approx(0.5e-6 - 0.5e-9)
    assert times[4] == pytest.approx(1.3e-6 + 0.5e-9)
    assert "td={t_start}" in text


def test_replay_starts_from_the_level_at_the_start_edge(tmp_path):
    # high from 1 us, before the start edge at 2 us, low again at 2.5 us
    path = tmp_path / "adc_cmp.txt"
    path.write_text("0 0\n1e-6 1.8\n2e-6 1.8\n2.5e-6 0\n3e-6 0\n")
    values = [float(v) for v in adc_bench.cmp_source(path, 2e-6, 1.8).split("pwl(")[1].split(")")[0].split()]
    assert values[1::2] == [1.8, 1.8, 0]
    assert values[2] == pytest.approx(0.5e-6 - 0.5e-9)


def test_replay_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "adc_cmp.txt"
    path.write_text("0 0\n1e-6 high\n")
    with pytest.raises(code_error.BadRun, match="cannot read"):
        adc_bench.cmp_source(path, 0, 1.8)
    path.write_text("")
    with pytest.raises(code_error.BadRun, match="no comparator output"):
        adc_bench.cmp_source(path, 0, 1.8)
