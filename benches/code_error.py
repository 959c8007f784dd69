#!/usr/bin/env python3
"""Code error of a cisar conversion or test-mode run."""

import re

CODE_BITS = 10
FULL_SCALE_CODES = 1024
# a bit read between these shares of the supply is neither 0 nor 1
LOGIC_LOW, LOGIC_HIGH = 0.2, 0.8

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class BadRun(Exception):
    pass


def read_values(text):
    """Every 'name = number' line of an ngspice log, by lower-case name."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def need(values, name):
    if name not in values:
        raise BadRun(f"the log has no value for {name}")
    return values[name]


def output_code(values):
    """The code on the output pins, read at the supply's own level."""
    supply = need(values, "v_sup")
    if supply <= 0:
        raise BadRun(f"supply reads {supply} V")
    code = 0
    for index in range(CODE_BITS):
        level = need(values, f"raw_q{index}") / supply
        if LOGIC_LOW < level < LOGIC_HIGH:
            raise BadRun(f"code bit {index} sits at {level:.2f} of the supply")
        code |= (level >= LOGIC_HIGH) << index
    return code


def conversion(values, scale):
    """Error against the ideal code scaled by the DAC full scale of a DAC-only run."""
    code = output_code(values)
    signal = need(values, "raw_pix_reset") - need(values, "raw_pix_signal")
    gain = need(scale, "gain_a")
    full_scale = need(scale, "fs_mv") / 1e3
    if gain <= 0 or full_scale <= 0:
        raise BadRun(f"gain {gain:.4g} and full scale {full_scale:.4g} V must both be positive")
    ideal = signal / full_scale * FULL_SCALE_CODES
    return {
        "code": code,
        "ideal_code": ideal,
        "err_lsb": abs(code - ideal),
        "gain_a": gain,
        "fs_mv": full_scale * 1e3,
        "lsb_uv": full_scale / FULL_SCALE_CODES * 1e6,
    }


def testmode(values):
    """Error of the code read back against the programmed one."""
    code = output_code(values)
    programmed = need(values, "raw_test_code")
    if programmed != round(programmed) or not 0 <= programmed < FULL_SCALE_CODES:
        raise BadRun(f"programmed code {programmed} is not a code")
    return {"code": code, "err_lsb": abs(code - programmed)}
