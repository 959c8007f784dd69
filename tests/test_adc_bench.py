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
    tight = adc_bench.build("adc.sp", header, "/n/cells.spice", {}, reference=True)
    assert "tran 2n" in plain and "tran 2n" not in tight
    assert "tran 0.1n" in tight
    assert ".options method=gear chgtol=1e-17" in tight


# failing runs

def test_garbled_deck_fails(tmp_path):
    with pytest.raises(code_error.BadRun, match="ngspice failed"):
        adc_bench.simulate("garbled", "garbled deck\nr1 a\n.tran 1n 2n\n.end\n", tmp_path)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert adc_bench.main(["conversion"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
