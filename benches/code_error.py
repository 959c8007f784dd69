#!/usr/bin/env python3
"""Code error of a cisar conversion or test-mode run."""

import argparse
import os
import re
import sys
from pathlib import Path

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


def conversion(values):
    """Error against the ideal code scaled by the DAC full scale of the same run."""
    code = output_code(values)
    signal = need(values, "raw_pix_reset") - need(values, "raw_pix_signal")
    pix_step = need(values, "raw_pix_b") - need(values, "raw_pix_a")
    if abs(pix_step) < 1e-3:
        raise BadRun("the replica's pix did not move, so the gain is unknown")
    gain = (need(values, "raw_vs_b") - need(values, "raw_vs_a")) / pix_step
    coarse_span = need(values, "raw_vs_d") - need(values, "raw_vs_c")
    if gain <= 0 or coarse_span <= 0:
        raise BadRun(f"gain {gain:.4g} and 16 coarse steps {coarse_span:.4g} V must both be positive")
    full_scale = coarse_span / gain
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["conversion", "testmode"])
    parser.add_argument("log", nargs="?", help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    path = Path(args.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log")
    print(f"reading {path}", file=sys.stderr)
    try:
        values = read_values(path.read_text())
        figures = (conversion if args.mode == "conversion" else testmode)(values)
    except (OSError, BadRun) as error:
        print(f"code_error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
