#!/usr/bin/env python3
"""cisar_seq through the stock ORFS flow, then timing at the slow and fast corners."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": LIBRARY / "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": LIBRARY / "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
SECTIONS = ["unconstrained", "setup", "hold", "end"]
FREE_CLOCK = "port clk"
# latch_clk is the comparator's clock, and cmp is timed from its pin
CLOCK_OUTPUTS = ["latch_clk"]

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
ENDPOINT = re.compile(r"^(\S+) \((\S+)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
REGISTER = re.compile(r"^register (\S+) (sky130_fd_sc_hd__\w+) clock (port \S+|cell sky130_fd_sc_hd__\w+)$")


class BadRun(Exception):
    pass


def route_violations(log):
    """Violations left after the last iteration of the detailed router."""
    found = [int(match[1]) for line in log.splitlines() if (match := VIOLATIONS.search(line.strip()))]
    if not found:
        raise BadRun("the detailed-route log has no count of violations")
    return found[-1]


def sections(report):
    """The report split at its '== NAME' lines, each of which must be present once and in order."""
    parts, name = {}, None
    for line in report.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in parts:
                raise BadRun(f"section {name} appears twice")
            parts[name] = []
        elif name is None:
            if line.strip():
                raise BadRun(f"text before the first section: {line[:80]}")
        else:
            parts[name].append(line)
    if list(parts) != SECTIONS:
        raise BadRun(f"the report holds the sections {list(parts)}, not {SECTIONS}")
    return parts


def worst_slack(lines, kind):
    """The least slack of every endpoint of a '-format end' report of one kind (setup or hold)."""
    wanted = "max_delay/setup" if kind == "setup" else "min_delay/hold"
    slacks, group = [], None
    for line in lines:
        text = line.strip()
        if not text or set(text) == {"-"} or re.fullmatch(r"Required\s+Actual", text) \
                or re.fullmatch(r"Endpoint\s+Delay\s+Delay\s+Slack", text):
            continue
        if match := GROUP.match(text):
            if match[1] != wanted:
                raise BadRun(f"a {match[1]} group in the {kind} section")
            group = match[2]
        elif match := ENDPOINT.match(text):
            if group is None:
                raise BadRun(f"an endpoint before any group: {text[:80]}")
            slack = float(match[5])
            # A violation below the last printed digit reads 0.000 and counts as one digit
            if slack == 0 and match[6] == "VIOLATED":
                slack = -0.001
            if (slack < 0) != (match[6] == "VIOLATED"):
                raise BadRun(f"slack {slack} marked {match[6]}: {text[:80]}")
            slacks.append(slack)
        else:
            raise BadRun(f"unparsed line in the {kind} section: {text[:80]}")
    if not slacks:
        raise BadRun(f"the {kind} section holds no endpoint")
    return min(slacks)


def unconstrained(lines):
    """check_setup must find nothing but the clock outputs, which no register captures."""
    found = [line.strip() for line in lines if line.strip()]
    if found[:1] == [f"Warning: There is {len(CLOCK_OUTPUTS)} unconstrained endpoint."] and found[1:] == CLOCK_OUTPUTS:
        return
    if found:
        raise BadRun(f"check_setup found: {'; '.join(found[:4])}")


def timing(report):
    parts = sections(report)
    unconstrained(parts["unconstrained"])
    if any(line.strip() for line in parts["end"]):
        raise BadRun("text after the last section")
    return worst_slack(parts["setup"], "setup"), worst_slack(parts["hold"], "hold")


def free_clock_flops(listing):
    """Registers whose clock comes from the clk port through nothing but buffers and inverters."""
    registers = []
    for line in listing.splitlines():
        if not line.strip():
            continue
        match = REGISTER.match(line.strip())
        if not match:
            raise BadRun(f"unparsed register line: {line[:80]}")
        registers.append(match[3])
    if not registers:
        raise BadRun("the layout lists no register")
    for source in registers:
        if source.startswith("cell") and not source.endswith("dlclkp_1") or source.startswith("port") and source != FREE_CLOCK:
            raise BadRun(f"a register is clocked from {source}, neither clk nor a clock gate")
    return sum(source == FREE_CLOCK for source in registers)


def run(command, log, **options):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, **options)
    if done.returncode:
        tail = log.read_text(errors="replace").splitlines()[-5:]
        raise BadRun(f"{command[0]} exited with {done.returncode}; see {log}: {' | '.join(tail)}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").exists():
        print("seq_flow failed: FLOW_HOME does not hold OpenROAD-flow-scripts")
        return 1
    work = Path(os.environ.get("SEQ_FLOW_DIR", ROOT / "build/flow"))
    cores = os.environ.get("SEQ_FLOW_CORES", "2")
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results/sky130hd/cisar_seq/base"
    logs = work / "logs/sky130hd/cisar_seq/base"
    began = time.monotonic()
    try:
        # Run the stock flow from a clean folder
        print(f"running the ORFS flow in {work} on {cores} cores", flush=True)
        for name in ("results", "logs", "reports", "objects"):
            subprocess.run(["rm", "-rf", str(work / name)], check=True)
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"SEQ_ROOT={ROOT}",
             f"WORK_HOME={work}", f"NUM_CORES={cores}"], work / "make.log")
        print(f"flow finished after {time.monotonic() - began:.0f} s", flush=True)
        violations = route_violations((logs / "5_2_route.log").read_text(errors="replace"))

        # Time each corner in a session of its own
        figures = {}
        for corner, library in CORNERS.items():
            print(f"timing the routed layout at the {corner} corner ({library.name})", flush=True)
            report = work / f"timing_{corner}.rpt"
            report.unlink(missing_ok=True)
            environment = dict(os.environ, SEQ_ODB=str(results / "6_final.odb"), SEQ_SPEF=str(results / "6_final.spef"),
                               SEQ_LIB=str(library), SEQ_SDC=str(ROOT / "flow/cisar_seq.sdc"), SEQ_REPORT=str(report),
                               SEQ_CORNER=corner)
            run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/timing.tcl")], work / f"timing_{corner}.log",
                env=environment)
            figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"] = timing(report.read_text())
            registers = free_clock_flops(Path(f"{report}.registers").read_text())
    except (BadRun, OSError) as problem:
        print(f"seq_flow failed: {problem}")
        return 1

    print(f"flow and timing took {time.monotonic() - began:.0f} s")
    print(f"route_violations = {violations}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"free_clock_flops = {registers}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
