"""Tests of the conversion and test-mode code error."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import code_error  # noqa: E402


def values(name, **changes):
    found = code_error.read_values((CASES / name).read_text())
    for key, value in changes.items():
        if value is None:
            found.pop(key)
        else:
            found[key] = value
    return found


def mid(**scale):
    return code_error.conversion(values("conversion_mid.log"), values("fullscale_640.log", **scale))


# known answers

def test_mid_scale_reads_exactly():
    # 320 mV on a 640 mV full scale reads 512
    figures = mid()
    assert figures["code"] == 512
    assert figures["fs_mv"] == pytest.approx(640.0)
    assert figures["gain_a"] == pytest.approx(0.625)
    assert figures["ideal_code"] == pytest.approx(512.0)
    assert figures["err_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_error_is_the_same_above_and_below():
    # code 512 against ideal codes of 514 and 510: a pix signal 2 LSB larger, then 2 LSB smaller
    lsb = 0.64 / 1024
    scale = values("fullscale_640.log")
    above = code_error.conversion(values("conversion_mid.log", raw_pix_signal=0.78 - 2 * lsb), scale)
    below = code_error.conversion(values("conversion_mid.log", raw_pix_signal=0.78 + 2 * lsb), scale)
    assert above["ideal_code"] == pytest.approx(514.0)
    assert below["ideal_code"] == pytest.approx(510.0)
    assert above["err_lsb"] == pytest.approx(2.0)
    assert below["err_lsb"] == pytest.approx(2.0)


def test_ideal_code_follows_the_full_scale():
    # twice the full scale reads mid-scale as a quarter
    figures = mid(fs_mv=1280.0)
    assert figures["ideal_code"] == pytest.approx(256.0)
    assert figures["lsb_uv"] == pytest.approx(1250.0)


def test_bits_are_read_in_order():
    figures = code_error.conversion(values("conversion_mid.log", raw_q9=0.0, raw_q0=1.8),
                                    values("fullscale_640.log"))
    assert figures["code"] == 1


def test_testmode_readback():
    assert code_error.testmode(values("testmode_530.log"))["err_lsb"] == 0
    assert code_error.testmode(values("testmode_530.log", raw_test_code=533))["err_lsb"] == 3
    assert code_error.testmode(values("testmode_530.log", raw_test_code=527))["err_lsb"] == 3


# garbled and missing input

def test_missing_full_scale_fails():
    with pytest.raises(code_error.BadRun, match="fs_mv"):
        mid(fs_mv=None)


def test_missing_bit_fails():
    with pytest.raises(code_error.BadRun, match="raw_q3"):
        code_error.conversion(values("conversion_mid.log", raw_q3=None), values("fullscale_640.log"))


def test_undecided_bit_fails():
    with pytest.raises(code_error.BadRun, match="bit 4"):
        code_error.conversion(values("conversion_mid.log", raw_q4=0.9), values("fullscale_640.log"))


def test_negative_gain_fails():
    with pytest.raises(code_error.BadRun, match="positive"):
        mid(gain_a=-0.625)


def test_fractional_programmed_code_fails():
    with pytest.raises(code_error.BadRun, match="not a code"):
        code_error.testmode(values("testmode_530.log", raw_test_code=530.4))


def test_garbled_line_is_not_read():
    found = code_error.read_values("fs_mv = 6.4e+02 mV\ngain_a = 0.6x25\n")
    assert found == {}
