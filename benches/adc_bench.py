#!/usr/bin/env python3
"""cisar whole-converter benches."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import cmp_timing
import code_error

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device
# is in it (here the sequencer's d_cosim and its bridges), which takes about
# 1.5 times the time points of trtol 7. The solver setting was chosen at
# trtol 7 on decks without such devices (doc/design_notes.md, truncation
# tolerance with the sequencer in d_cosim), so the sign-off runs keep it.
# The reference settings leave ngspice's 1, which is tighter.
XTRTOL = "set xtrtol=7\n"
# reference settings (doc/design_notes.md): the solver study's for the charge
# of a set, and a tighter one than sign-off's for a whole conversion
REFERENCE = {"options": ".options method=gear chgtol=1e-17 reltol=1e-3", "step": "0.1n"}
CONVERSION_REFERENCE = {"options": ".options method=trap chgtol=1e-16 reltol=1e-4", "step": "0.5n"}
# The sequencer's replay fires no cell, and its code is checked against the
# conversion's. It runs at reltol 1e-4 and chgtol 1e-14: at reltol 3e-4 its
# counter took two states in one edge, and at chgtol 3e-14 its current rose by
# 4 % (doc/design_notes.md, solver setting with a looser relative tolerance).
REPLAY = {"options": ".options reltol=1e-4 chgtol=1e-14"}
PARAM = re.compile(r"^\.param\s+(\w+)\s*=", re.I)
INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?", re.I)


def inline(path, skip, swap=None):
    """The deck's lines with the bench includes inlined and the others made absolute.

    Views under build/ come with the corner's netlist, so their includes are
    dropped. swap maps a bench include's name to a file that replaces it.
    """
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = (path.parent / match[1]).resolve()
            if swap and target.name in swap:
                lines += Path(swap[target.name]).read_text().splitlines()
            elif target.parent == BENCHES:
                lines += inline(target, skip, swap)
            elif ROOT / "build" not in target.parents:
                lines.append(f".include {target}")
            continue
        match = PARAM.match(line)
        if match and match[1].lower() in skip:
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def build(deck, header, netlist, params, reference=None, swap=None):
    """One deck: title, the corner's header, the cells, the body, then the run's parameters."""
    header_text = Path(header).read_text()
    given = {m[1].lower() for m in map(PARAM.match, header_text.splitlines()) if m}
    body = inline(BENCHES / deck, given | {p.lower() for p in params}, swap)
    title, body = body[0], body[1:]
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    if reference:
        lines.append(reference["options"])
        if "step" in reference:
            body = [line.replace("tran 2n", "tran " + reference["step"]) for line in body]
    return "\n".join(lines + body) + "\n"


def simulate(name, text, workdir, reference=False):
    """Run one deck in the run folder; its log, or an exit on any ngspice error.

    A reference run keeps ngspice's own trtol for decks with XSPICE devices.
    """
    path = Path(workdir) / f"{name}.sp"
    path.write_text(text)
    (Path(workdir) / ".spiceinit").write_text(SPICEINIT + ("" if reference else XTRTOL))
    print(f"adc_bench: running {path.name}", file=sys.stderr, flush=True)
    run = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=workdir)
    log = run.stdout + run.stderr
    Path(f"{path}.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise code_error.BadRun(f"ngspice failed on {path.name}, see {path.name}.log")
    for line in log.splitlines():
        if line.startswith("Total analysis time") or line.startswith("Accepted timepoints"):
            print(f"adc_bench: {path.name}: {line.strip()}", file=sys.stderr)
    return code_error.read_values(log)


def cmp_source(path, start, supply, edge=1e-9):
    """The comparator output of a run as a PWL source for the sequencer's replay.

    Times count from the start edge, as seq_smoke.sp expects, and each
    crossing of half the supply becomes an edge of 1 ns.
    """
    points = []
    for line in Path(path).read_text().splitlines():
        try:
            time, value = (float(field) for field in line.split())
        except ValueError:
            raise code_error.BadRun(f"cannot read {line!r} in {Path(path).name}") from None
        points.append((time, value))
    if not points:
        raise code_error.BadRun(f"{Path(path).name} holds no comparator output")
    before = [value for time, value in points if time <= start + edge] or [points[0][1]]
    high = before[-1] > supply / 2
    pwl = [(0.0, supply * high)]
    for time, value in points:
        if (value > supply / 2) != high and time > start + edge:
            high = not high
            pwl += [(time - start - edge / 2, supply * (not high)), (time - start + edge / 2, supply * high)]
    text = " ".join(f"{time:.6e} {value:.4g}" for time, value in pwl)
    return f"* comparator output replayed from a conversion\nvcmp cmp_src 0 pwl({text}) td={{t_start}}\n"


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise code_error.BadRun("not set: " + ", ".join(missing))
    return [os.environ[n] for n in names]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["conversion", "testmode", "supply", "solver"])
    parser.add_argument("--reference", action="store_true",
                        help="run the conversion at a tighter setting than sign-off's")
    args = parser.parse_args(argv)

    try:
        header, netlist, workdir = environment()

        # conversion: DAC full scale from a DAC-only run, then the code
        if args.mode == "conversion":
            setting = CONVERSION_REFERENCE if args.reference else None
            scale = simulate("fullscale", build("fullscale.sp", header, netlist, {}, setting), workdir, args.reference)
            run = simulate("adc", build("adc.sp", header, netlist, {"test_on": 0}, setting), workdir, args.reference)
            figures = code_error.conversion(run, scale)
            figures["t_conv_us"] = code_error.need(run, "t_conv_us")
            figures["i_core_ua"] = code_error.need(run, "i_core_ua")
            # each decision against the strobe delay, from the start to done
            start = code_error.need(run, "t_begin_s")
            figures.update(cmp_timing.timing(Path(workdir) / "adc_timing.txt", code_error.need(run, "v_sup"),
                                             start, start + figures["t_conv_us"] * 1e-6))

        # test mode: the programmed code read back
        elif args.mode == "testmode":
            params = {"test_on": 1, "signal_mv": 0}
            run = simulate("adc", build("adc.sp", header, netlist, params), workdir)
            figures = code_error.testmode(run)
            figures["t_conv_us"] = code_error.need(run, "t_conv_us")
            figures["i_core_ua"] = code_error.need(run, "i_core_ua")

        # supply: the analog part's current, then the sequencer's replaying the same decisions
        elif args.mode == "supply":
            run = simulate("adc", build("adc.sp", header, netlist, {"test_on": 0}), workdir)
            code = code_error.output_code(run)
            replay = Path(workdir) / "seq_cmp.inc"
            start = code_error.need(run, "t_begin_s")
            replay.write_text(cmp_source(Path(workdir) / "adc_cmp.txt", start, code_error.need(run, "v_sup")))
            seq = simulate("seq", build("seq_smoke.sp", header, netlist, {}, REPLAY, swap={"seq_cmp.inc": replay}), workdir)
            if code_error.need(seq, "code") != code:
                raise code_error.BadRun(f"the replay read {code_error.need(seq, 'code'):g}, the conversion {code}")
            figures = {"i_avg_ua": code_error.need(run, "i_core_ua") + code_error.need(seq, "i_seq_ua"),
                       "i_core_ua": code_error.need(run, "i_core_ua"), "i_seq_ua": code_error.need(seq, "i_seq_ua"),
                       "code": code, "done_cycle": code_error.need(seq, "done_cycle")}

        # solver: charge per firing at the sign-off setting against the reference setting
        else:
            figures = {}
            plain = simulate("solver", build("solver.sp", header, netlist, {}), workdir)
            tight = simulate("solver_reference", build("solver.sp", header, netlist, {}, REFERENCE), workdir)
            for name in ("puf", "pdf"):
                step, reference = (code_error.need(run, f"step_{name}_mv") for run in (plain, tight))
                if reference <= 0:
                    raise code_error.BadRun(f"the reference {name} step is {reference} mV")
                figures[f"step_{name}_mv"] = step
                figures[f"step_{name}_ref_mv"] = reference
                figures[f"{name}_dev_pct"] = 100 * abs(step / reference - 1)
    except (OSError, code_error.BadRun) as error:
        print(f"adc_bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
