#!/usr/bin/env python3
"""Sequencer bench around the real-number model, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SOURCES = ["rtl/tb/cisar_seq_model_tb.sv", "rtl/cisar_seq.sv", "model/cisar_model.sv"]
SCHEDULE = "rtl/tb/cisar_seq_schedule.svh"
SHOWN_FAILURES = 40

GROUP = re.compile(r"^group (\S.*)$")
MISS = re.compile(r"^miss ([a-z]+): (.+)$")
CASE = re.compile(r"^case (\S.*): (\d+) checks, (\d+) failed(?: \((.+)\))?$")
TOTALS = {
    "cases": re.compile(r"^cases run: (\d+)$"),
    "checks": re.compile(r"^checks run: (\d+)$"),
    "failures": re.compile(r"^failures = (\d+)$"),
}


class BadRun(Exception):
    pass


def parse(text):
    """Failed checks of the bench, from its log."""
    cases, misses, totals, group = [], [], {}, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if "failures" in totals:
            raise BadRun(f"line {number} follows the final count: {line[:120]}")
        if match := GROUP.match(line):
            group = match[1]
        elif match := MISS.match(line):
            misses.append(f"{match[1]}: {match[2]}")
        elif match := CASE.match(line):
            if group is None:
                raise BadRun(f"line {number}: a case before the first group")
            checks, failed = int(match[2]), int(match[3])
            if checks == 0 or failed > checks:
                raise BadRun(f"line {number}: {failed} of {checks} checks failed")
            if failed != len(misses):
                raise BadRun(f"line {number}: {failed} failed checks against {len(misses)} misses listed")
            cases.append({"group": group, "name": match[1], "checks": checks, "failed": failed,
                          "misses": misses, "result": match[4] or ""})
            misses = []
        else:
            for name, pattern in TOTALS.items():
                if match := pattern.match(line):
                    if name in totals:
                        raise BadRun(f"line {number}: a second {name} total")
                    totals[name] = int(match[1])
                    break
            else:
                raise BadRun(f"line {number} is not understood: {line[:120]}")
    if not cases:
        raise BadRun("the log holds no case")
    if misses:
        raise BadRun("the log ends with misses that belong to no case")
    if len(totals) != len(TOTALS):
        raise BadRun("the log ends before the totals")
    if totals["cases"] != len(cases):
        raise BadRun(f"the bench ran {totals['cases']} cases and the log holds {len(cases)}")
    if totals["checks"] != sum(case["checks"] for case in cases):
        raise BadRun(f"the checks total {totals['checks']} is not the sum of the cases")
    if totals["failures"] != sum(case["failed"] for case in cases):
        raise BadRun(f"the failures total {totals['failures']} is not the sum of the cases")
    return {"failures": totals["failures"], "checks": totals["checks"], "cases": cases}


def run(folder):
    """Compile and run the bench in folder, and return its log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BadRun(f"{tool} is not on the path")
    files = [ROOT / source for source in SOURCES] + [CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"]
    for path in files + [ROOT / SCHEDULE]:
        if not path.is_file():
            raise BadRun(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "cisar_seq_model_tb.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-I", str(ROOT / "rtl/tb"), "-o", str(image),
               *[str(path) for path in files]]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BadRun(f"iverilog exited with {done.returncode}; see {folder / 'iverilog.log'}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BadRun(f"vvp exited with {done.returncode}; see {folder / 'vvp.log'}")
    if done.stderr.strip():
        raise BadRun(f"vvp reported {done.stderr.strip().splitlines()[0][:120]}; see {folder / 'vvp.log'}")
    return done.stdout


def report(result):
    """Print the groups, the failed cases and the figure."""
    groups = {}
    for case in result["cases"]:
        counts = groups.setdefault(case["group"], [0, 0, 0])
        counts[0] += 1
        counts[1] += case["checks"]
        counts[2] += case["failed"]
    for group, (cases, checks, failed) in groups.items():
        print(f"  {'pass' if failed == 0 else 'FAIL'}  {group}: {cases} cases, {checks} checks, {failed} failed")
    failed_cases = [case for case in result["cases"] if case["failed"]]
    for case in failed_cases[:SHOWN_FAILURES]:
        print(f"  FAIL  {case['name']}" + (f" ({case['result']})" if case["result"] else ""))
        for miss in case["misses"]:
            print(f"          {miss}")
    if len(failed_cases) > SHOWN_FAILURES:
        print(f"  and {len(failed_cases) - SHOWN_FAILURES} more failed cases in the log")
    print(f"checks run: {result['checks']}")
    print(f"failures = {result['failures']}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/seq_bench"))
    print("compiling and running the sequencer bench around the model", flush=True)
    try:
        result = parse(run(folder))
    except BadRun as problem:
        print(f"seq_bench failed: {problem}")
        return 1
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
