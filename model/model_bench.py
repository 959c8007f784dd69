#!/usr/bin/env python3
"""cisar real-number model benches."""

import argparse
import math
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import adc_bench  # noqa: E402
import code_error  # noqa: E402
from code_error import BadRun, need  # noqa: E402

LSB_V = 0.625e-3
CODES = 1024
BOLTZMANN = 1.380649e-23

# ideal defaults of model/cisar_model.sv, in the order the file is written
IDEAL = {
    "gain_a": 0.55, "couple_k": 0.2841, "lsb_v": LSB_V,
    "puf_cell": 1.0, "pdf_cell": 1.0, "puc_firing": 64.0,
    "offset_v": 0.0, "strobe_ns": 4.7, "cmp_ns": 1.0,
    "puf_group_0": 1.0, "puf_group_1": 1.0, "puf_group_2": 2.0, "puf_group_3": 4.0,
    "pdf_group_0": 1.0, "pdf_group_1": 1.0, "pdf_group_2": 2.0, "pdf_group_3": 4.0,
    "pu_slope": 0.0, "pd_slope": 0.0,
    "puf_node_v": 0.0, "pdf_node_v": 0.0, "puc_node_v": 0.0, "puc_couple": 0.0,
    "cmp_noise_v": 0.0, "sample_noise_v": 0.0, "noise_seed": 1.0,
}

# select bit of each group firing of model_steps.sp, in cycle order
GROUP_ORDER = (3, 2, 0, 1)
PDF_GROUP_CYCLE, PUF_GROUP_CYCLE = 21, 25
GROUP_CELLS = (1, 1, 2, 4)

SIM = ROOT / "build" / "model"
SEQ = ROOT / "rtl" / "cisar_seq.sv"
MODEL = ROOT / "model" / "cisar_model.sv"
TESTBENCH = ROOT / "model" / "cisar_model_tb.sv"


def log(message):
    print(f"model_bench: {message}", file=sys.stderr, flush=True)


# Charge against the output voltage

def charge_points(text):
    """The (index, q_pu, q_pd) points that cell_charge.sp echoes."""
    points = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["point"]:
            continue
        if len(fields) != 6 or fields[2] != "q_pu" or fields[4] != "q_pd":
            raise BadRun(f"cannot read {line.strip()!r} of cell_charge")
        try:
            points.append((int(fields[1]), float(fields[3]), float(fields[5])))
        except ValueError:
            raise BadRun(f"cannot read {line.strip()!r} of cell_charge") from None
    if [index for index, _, _ in points] != list(range(7)):
        raise BadRun(f"cell_charge gave points {[index for index, _, _ in points]}, not 0 to 6")
    return points


def line_fit(xs, ys):
    """Least-squares line through the points: (value at x = 0, slope)."""
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0:
        raise BadRun("a line fit needs two distinct points")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def charge_slopes(points):
    """Relative charge change per volt: PU against its output above vpc, PD against its drop below vdd.

    The sweep of cell_charge.sp puts point k at vpc - 0.27 + 0.89 k / 6 (PU)
    and vdd - 0.62 k / 6 (PD).
    """
    rise = [-0.27 + 0.89 * index / 6 for index, _, _ in points]
    drop = [0.62 * index / 6 for index, _, _ in points]
    pu_at, pu_slope = line_fit(rise, [q for _, q, _ in points])
    pd_at, pd_slope = line_fit(drop, [q for _, _, q in points])
    if pu_at <= 0 or pd_at <= 0:
        raise BadRun(f"cell charges of {pu_at:.4g} and {pd_at:.4g} C must be positive")
    return pu_slope / pu_at, pd_slope / pd_at


# Parameters of the model

def parameters(steps, points, noise, offset):
    """The model's parameters from the DAC run, the cell charge sweep and the noise deck.

    Every step is in input LSB of lsb_v. The gain and the 16 coarse steps are
    those of the full-scale measurement, so the model's 16 coarse firings
    after a 640 mV drop add up to the corner's measured full scale. The fine
    cell steps follow from the PUC/PUF and PDF/PUF ratios measured across the
    trip point, as the trim search measures them. offset.sp gives the step
    at vs that trips the latch after auto-zero, so vs starts that far below
    the trip point.
    """
    values = lambda prefix, first, last: [need(steps, f"{prefix}_{n}") for n in range(first, last + 1)]
    vs = values("vs", 0, 29)
    pix = values("pix", 0, 29)
    puc = values("puc", 0, 29)
    puf = values("puf", 0, 29)
    pdf = values("pdf", 0, 29)
    coarse_vs = values("vc", 0, 16)
    coarse_node = values("pc", 0, 16)

    # gain and full scale
    gain = (need(steps, "vs1") - need(steps, "vs0")) / (need(steps, "pix1") - need(steps, "pix0"))
    swing = coarse_vs[16] - coarse_vs[0]
    if gain <= 0 or swing <= 0:
        raise BadRun(f"gain {gain:.4g} and 16 coarse steps of {swing:.4g} V must both be positive")
    full_scale = swing / gain / LSB_V

    # charge against the node voltage
    pu_slope, pd_slope = charge_slopes(points)

    # PUC node: coupling to vs and its own rise per LSB
    puc_couple = (need(steps, "pucs1") - need(steps, "pucs0")) / (need(steps, "vs1") - need(steps, "vs0"))
    puc_node = (coarse_node[16] - coarse_node[0] - puc_couple * swing) / full_scale
    levels = [node - need(steps, "puc_pre") for node in coarse_node[:16]]
    puc_firing = full_scale / sum(1 + pu_slope * level for level in levels)

    # fine cells from the ratios across the trip point
    up8 = vs[12] - vs[4]
    down8 = vs[12] - vs[20]
    coarse1 = vs[21] - vs[20]
    if min(up8, down8, coarse1) <= 0:
        raise BadRun(f"steps across the trip point of {up8:.4g}, {down8:.4g} and {coarse1:.4g} V must be positive")
    trim_coarse = puc_firing * (1 + pu_slope * (puc[20] - need(steps, "puc_pre")))
    puf_mean = trim_coarse * up8 / 64 / coarse1
    pdf_mean = puf_mean * down8 / up8
    puf_node = (puf[12] - puf[4]) / (64 * puf_mean)
    pdf_node = (pdf[12] - pdf[20]) / (64 * pdf_mean)
    puf_levels = [node - need(steps, "puf_pre") for node in puf[4:12]]
    pdf_drops = [need(steps, "pdf_pre") - node for node in pdf[12:20]]
    puf_cell = puf_mean / (sum(1 + pu_slope * level for level in puf_levels) / 8)
    pdf_cell = pdf_mean / (sum(1 + pd_slope * drop for drop in pdf_drops) / 8)

    # select groups, each in cells of a whole firing of 8
    groups = {}
    for name, first, sign in (("pdf", PDF_GROUP_CYCLE, -1), ("puf", PUF_GROUP_CYCLE, 1)):
        moves = [sign * (vs[first + slot + 1] - vs[first + slot]) for slot in range(4)]
        total = sum(moves)
        if total <= 0:
            raise BadRun(f"the {name} select groups moved vs by {total:.4g} V in all")
        for bit, move in zip(GROUP_ORDER, moves):
            groups[f"{name}_group_{bit}"] = 8 * move / total

    # share kept on pix while it floats
    couple = (pix[12] - pix[4]) / up8

    # noise per decision at vs and per CDS sample at pix
    cmp_noise = need(noise, "vn_vs_uv") * 1e-6
    sample_noise = need(noise, "vn_ktc_uv") * 1e-6 / math.sqrt(2)

    result = dict(IDEAL)
    result.update({
        "gain_a": gain, "couple_k": couple, "puf_cell": puf_cell, "pdf_cell": pdf_cell,
        "puc_firing": puc_firing, "pu_slope": pu_slope, "pd_slope": pd_slope,
        "puf_node_v": puf_node, "pdf_node_v": pdf_node, "puc_node_v": puc_node, "puc_couple": puc_couple,
        "cmp_noise_v": cmp_noise, "sample_noise_v": sample_noise,
        "offset_v": -need(offset, "vos_mv") * 1e-3,
    })
    result.update(groups)
    return result, {"fs_mv": full_scale * LSB_V * 1e3, "puc_ratio": coarse1 * 64 / up8, "pdf_ratio": down8 / up8}


def write_parameters(values, path):
    """One 'name value' a line, in the order of IDEAL."""
    unknown = set(values) - set(IDEAL)
    if unknown:
        raise BadRun("not parameters of the model: " + ", ".join(sorted(unknown)))
    lines = []
    for name in IDEAL:
        value = values.get(name, IDEAL[name])
        if not math.isfinite(value):
            raise BadRun(f"parameter {name} is {value}")
        lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The parameter file as the model reads it, checked the same way."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise BadRun(f"line {number} of {Path(path).name} is not 'name value'")
        name, text = fields
        if name not in IDEAL:
            raise BadRun(f"unknown parameter {name} on line {number} of {Path(path).name}")
        try:
            values[name] = float(text)
        except ValueError:
            raise BadRun(f"cannot read {text!r} for {name} on line {number}") from None
    return values


def extract(header, netlist, workdir, setting=None):
    """Run the block decks at the corner and derive the model's parameters.

    setting replaces sign-off's solver options in the decks where cells fire.
    """
    steps = adc_bench.simulate("model_steps", adc_bench.build("model_steps.sp", header, netlist, {}, setting), workdir)
    adc_bench.simulate("cell_charge", adc_bench.build("cell_charge.sp", header, netlist, {}, setting), workdir)
    points = charge_points((Path(workdir) / "cell_charge.sp.log").read_text())
    noise = adc_bench.simulate("noise", adc_bench.build("noise.sp", header, netlist, {}), workdir)
    offset = adc_bench.simulate("offset", adc_bench.build("offset.sp", header, netlist, {}), workdir)
    return parameters(steps, points, noise, offset)



# Linearity from a ramp

def transitions(levels, codes, top=CODES - 1):
    """Transition level of every code from 1 to top, from a rising ramp of equal steps.

    The level where code k begins is the ramp's start plus one step for each
    sample that read below k, less half a step, so the code density of the
    ramp gives each code's width even where noise makes the codes dither.
    """
    if len(levels) != len(codes) or len(levels) < 3:
        raise BadRun(f"{len(levels)} levels and {len(codes)} codes do not make a ramp")
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if step <= 0:
        raise BadRun("the ramp does not rise")
    for index, level in enumerate(levels):
        if abs(level - (levels[0] + index * step)) > 1e-6 * abs(step) * len(levels):
            raise BadRun(f"ramp level {index} is off its equal steps")
    if min(codes) < 0 or max(codes) > top:
        raise BadRun(f"codes run from {min(codes)} to {max(codes)}, outside 0 to {top}")
    if codes[0] != 0 or codes[-1] != top:
        raise BadRun(f"the ramp reads {codes[0]} to {codes[-1]}, so it does not span every code")
    below = [0] * (top + 2)
    for code in codes:
        below[code + 1] += 1
    for code in range(1, top + 2):
        below[code] += below[code - 1]
    return [levels[0] + step * (below[code] - 0.5) for code in range(1, top + 1)]


def linearity(edges, full_scale=None, top=CODES - 1):
    """INL and DNL in LSB of the endpoint line through the first and last transitions.

    edges[k - 1] is the transition level of code k. DNL is each code's width
    from 1 to top - 1 against the line's code width, INL each transition's
    distance from the line. With full_scale, inl_fs_lsb is also the distance
    from the ideal transitions k full_scale / 1024 of the conversion row's
    ideal code, and code_gain the line's slope against it. The sequencer's
    code rounds down, so code k begins at k LSB.
    """
    if len(edges) != top:
        raise BadRun(f"{len(edges)} transitions for codes 1 to {top}")
    width = (edges[-1] - edges[0]) / (top - 1)
    if width <= 0:
        raise BadRun("the last transition does not lie above the first")
    inl = [(edge - edges[0]) / width - index for index, edge in enumerate(edges)]
    dnl = [(edges[index + 1] - edges[index]) / width - 1 for index in range(top - 1)]
    worst_inl = max(range(top), key=lambda index: abs(inl[index]))
    worst_dnl = max(range(top - 1), key=lambda index: abs(dnl[index]))
    figures = {
        "inl_lsb": abs(inl[worst_inl]), "inl_code": worst_inl + 1,
        "dnl_lsb": abs(dnl[worst_dnl]), "dnl_code": worst_dnl + 1,
        "missing_codes": sum(1 for value in dnl if value <= -0.999),
        "lsb_line_uv": width * 1e6,
    }
    if full_scale is not None:
        if full_scale <= 0:
            raise BadRun(f"full scale {full_scale} V must be positive")
        ideal = full_scale / CODES
        figures["inl_fs_lsb"] = max(abs(edge / ideal - (index + 1)) for index, edge in enumerate(edges))
        figures["code_gain"] = ideal / width
    return figures


# Icarus runs of the sequencer and the model

def compile_model(workdir):
    """The sequencer RTL, the model and its testbench, as make seq-check builds the RTL."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BadRun("PDK_ROOT is not set")
    verilog = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    image = Path(workdir).resolve() / "cisar_model_tb.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image),
               str(TESTBENCH), str(MODEL), str(SEQ), str(verilog / "primitives.v"), str(verilog / "sky130_fd_sc_hd.v")]
    run = subprocess.run(command, capture_output=True, text=True)
    errors = [line for line in (run.stdout + run.stderr).splitlines() if "sorry: constant selects" not in line]
    if run.returncode != 0:
        raise BadRun("iverilog failed: " + " ".join(errors[-3:]))
    return image


def read_codes(text, count, params=None):
    """The codes that the model's testbench prints, checked against the number of conversions.

    With params, every parameter of that file must be echoed by the model at
    its own value.
    """
    codes = []
    ended = None
    taken = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == ["cisar_model:", "parameter"] and len(fields) == 4:
            taken[fields[2]] = float(fields[3])
        elif fields[:1] == ["conversion"] and len(fields) == 4 and fields[2] == "code":
            if int(fields[1]) != len(codes):
                raise BadRun(f"conversion {fields[1]} out of order")
            codes.append(int(fields[3]))
        elif fields[:1] == ["conversions"] and len(fields) == 2:
            ended = int(fields[1])
    if ended is None:
        raise BadRun("the model's testbench did not finish")
    if ended != count or len(codes) != count:
        raise BadRun(f"{len(codes)} codes for {count} levels")
    for name, value in (params or {}).items():
        if name not in taken or abs(taken[name] - value) > 1e-6 * abs(value):
            raise BadRun(f"the model did not take {name} = {value:.9g}")
    return codes


def convert(image, params, pairs, workdir, name="levels"):
    """Codes of the model for each (reset level, signal level) of the column."""
    levels = Path(workdir).resolve() / f"{name}.txt"
    levels.write_text("".join(f"{reset:.9f} {signal:.9f}\n" for reset, signal in pairs))
    command = ["vvp", "-n", str(Path(image).resolve()), f"+levels={levels}"]
    if params is not None:
        command.append(f"+model_params={Path(params).resolve()}")
    run = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    text = run.stdout + run.stderr
    (Path(workdir) / f"{name}.log").write_text(text)
    if run.returncode != 0 or "FATAL" in text.upper() or "ERROR" in text.upper():
        raise BadRun(f"the model's run failed, see {name}.log")
    return read_codes(text, len(pairs), read_parameters(params) if params is not None else None)


def ramp(lsb, below=3.0, above=4.0, per_lsb=16):
    """Signal levels from below LSB under 0 to above LSB over the full scale, per_lsb to an LSB."""
    count = int(round((CODES + below + above) * per_lsb)) + 1
    return [(-below + index / per_lsb) * lsb for index in range(count)]


def model_linearity(image, params, full_scale, workdir, name="ramp", reset=1.1, per_lsb=32):
    signals = ramp(full_scale / CODES, per_lsb=per_lsb)
    log(f"converting a ramp of {len(signals)} levels in the model ({name})")
    codes = convert(image, params, [(reset, reset - signal) for signal in signals], workdir, name)
    return linearity(transitions(signals, codes), full_scale)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["model", "agreement"])
    parser.add_argument("--reference", action="store_true",
                        help="take the parameters at the whole-converter reference setting, tighter than sign-off's")
    args = parser.parse_args(argv)
    started = time.process_time()
    try:
        header, netlist, workdir = adc_bench.environment()

        # parameters from the block decks at the corner
        # The quiet file turns the noise off. ngspice's devices are silent in
        # a transient, so the agreement uses it, and so do the rows' INL and
        # DNL, which are the static transfer's. With the noise on, a ramp of
        # 32 levels an LSB leaves about 0.1 LSB of spread on each transition.
        values, extra = extract(header, netlist, workdir, adc_bench.CONVERSION_REFERENCE if args.reference else None)
        params = Path(workdir) / "model_params.txt"
        write_parameters(values, params)
        quiet = Path(workdir) / "model_params_quiet.txt"
        write_parameters(dict(values, cmp_noise_v=0.0, sample_noise_v=0.0), quiet)
        figures = dict(values)
        figures.update(extra)
        image = compile_model(workdir)

        # model: linearity over a fine ramp, then again with the noise on
        if args.mode == "model":
            full_scale = extra["fs_mv"] * 1e-3
            figures.update(model_linearity(image, quiet, full_scale, workdir))
            noisy = model_linearity(image, params, full_scale, workdir, "ramp_noise")
            figures.update({f"{name}_noise": value for name, value in noisy.items()})

        # agreement: the transistor conversion at mid-scale and the model at its pixel levels
        # The full scale for the ideal code comes from model_steps.sp, which
        # repeats fullscale.sp's pixel step and 16 coarse firings.
        else:
            run = adc_bench.simulate("adc", adc_bench.build("adc.sp", header, netlist,
                                                            {"test_on": 0, "signal_mv": 320}), workdir)
            reset, signal = need(run, "raw_pix_reset"), need(run, "raw_pix_signal")
            model_code = convert(image, quiet, [(reset, signal)], workdir, "agreement")[0]
            figures.update(agreement(code_error.output_code(run), model_code))
            figures["ideal_code"] = (reset - signal) / (extra["fs_mv"] * 1e-3) * CODES
            figures.update({"pix_reset_v": reset, "pix_signal_v": signal,
                            "t_conv_us": need(run, "t_conv_us")})
    except (OSError, ValueError, BadRun) as error:
        log(str(error))
        return 1

    figures["cpu_s"] = time.process_time() - started + child_cpu()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def agreement(transistor_code, model_code):
    """Codes of both views and their distance."""
    for name, code in (("transistor", transistor_code), ("model", model_code)):
        if code != int(code) or not 0 <= code < CODES:
            raise BadRun(f"the {name} code {code} is not a code")
    return {"code_transistors": transistor_code, "code_model": model_code,
            "diff_lsb": abs(transistor_code - model_code)}


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    sys.exit(main())
