#!/usr/bin/env python3
"""Reset test of the cisar sequencer RTL in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SOURCES = ["rtl/tb/cisar_seq_reset_tb.sv", "rtl/cisar_seq.sv"]
OUTPUT_BITS = 37

CASE = re.compile(r"^case (.+): (\d+) unknown outputs ([01]{%d})$" % OUTPUT_BITS)
CASES_RUN = re.compile(r"^cases run: (\d+)$")
TOTAL = re.compile(r"^unknown_outputs = (\d+)$")


class BadRun(Exception):
    pass


def parse(text):
    """Unknown output bits summed over the reset cases, from the testbench's log."""
    cases, run, total = [], None, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if match := CASE.match(line):
            count = int(match[2])
            if count != match[3].count("1"):
                raise BadRun(f"line {number}: {count} unknown outputs against the bits {match[3]}")
            cases.append((match[1], count))
        elif match := CASES_RUN.match(line):
            if run is not None:
                raise BadRun(f"line {number}: a second count of cases")
            run = int(match[1])
        elif match := TOTAL.match(line):
            if total is not None:
                raise BadRun(f"line {number}: a second total")
            total = int(match[1])
        else:
            raise BadRun(f"line {number} is not understood: {line[:120]}")
    if not cases:
        raise BadRun("the log holds no reset case")
    if run is None or total is None:
        raise BadRun("the log ends before the count of cases and the total")
    if run != len(cases):
        raise BadRun(f"the testbench ran {run} cases and the log holds {len(cases)}")
    if total != sum(count for _, count in cases):
        raise BadRun(f"the total {total} is not the sum of the cases")
    return {"unknown_outputs": total, "cases": cases}


def run(folder):
    """Compile and run the testbench in folder, and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "cisar_seq_reset_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image),
                       *[str(ROOT / source) for source in SOURCES],
                       str(CELLS / "primitives.v"), str(CELLS / "sky130_fd_sc_hd.v")]
    done = subprocess.run(compile_command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BadRun(f"iverilog exited with {done.returncode}; see {folder / 'iverilog.log'}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode or done.stderr.strip():
        raise BadRun(f"vvp exited with {done.returncode}; see {folder / 'vvp.log'}")
    return done.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/seq_reset"))
    print("compiling and running the reset testbench", flush=True)
    try:
        result = parse(run(folder))
    except BadRun as problem:
        print(f"seq_reset failed: {problem}")
        return 1
    for name, count in result["cases"]:
        print(f"  {'pass' if count == 0 else 'FAIL'}  {name}: {count} unknown")
    print(f"unknown_outputs = {result['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
