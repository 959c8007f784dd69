"""Tests of the model bench: linearity, parameters, the model's runs and the agreement."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402
from code_error import BadRun  # noqa: E402

LSB = 0.625e-3


def ramp_codes(edges, per_lsb=64, lsb=LSB):
    """A rising ramp and the codes of a converter whose code k begins at edges[k - 1]."""
    levels = model_bench.ramp(lsb, per_lsb=per_lsb)
    codes = []
    index = 0
    for level in levels:
        while index < len(edges) and level >= edges[index]:
            index += 1
        codes.append(index)
    return levels, codes


def ideal_edges(lsb=LSB):
    return [code * lsb for code in range(1, 1024)]


# transition levels from a ramp

def test_ideal_ramp_gives_its_own_transitions():
    levels, codes = ramp_codes(ideal_edges())
    edges = model_bench.transitions(levels, codes)
    print("edges 1, 512, 1023 in LSB:", edges[0] / LSB, edges[511] / LSB, edges[-1] / LSB)
    assert len(edges) == 1023
    assert all(abs(edge / LSB - code) <= 1 / 64 for code, edge in enumerate(edges, 1))


def test_ideal_converter_has_no_inl_or_dnl():
    levels, codes = ramp_codes(ideal_edges())
    figures = model_bench.linearity(model_bench.transitions(levels, codes), 1024 * LSB)
    print("ideal:", figures)
    assert figures["inl_lsb"] < 0.02 and figures["dnl_lsb"] < 0.02
    assert figures["missing_codes"] == 0
    assert abs(figures["code_gain"] - 1) < 1e-3
    assert figures["inl_fs_lsb"] < 0.02


def test_dithering_codes_count_by_density():
    # Around every edge the last sample below and the first above are read
    # the other way round, and each edge still lands within two steps.
    levels, codes = ramp_codes(ideal_edges())
    noisy = list(codes)
    for index in range(1, len(codes) - 2):
        if codes[index + 1] > codes[index] > 0:
            noisy[index], noisy[index + 1] = codes[index + 1], codes[index]
    assert noisy != codes
    edges = model_bench.transitions(levels, noisy)
    assert all(abs(edge / LSB - code) <= 2 / 64 for code, edge in enumerate(edges, 1))


@pytest.mark.parametrize("first, second", [(0.5, 0.75), (0.75, 0.5)])
def test_worst_inl_is_picked_in_either_order(first, second):
    edges = ideal_edges()
    edges[299] += first * LSB
    edges[699] -= second * LSB
    levels, codes = ramp_codes(edges)
    figures = model_bench.linearity(model_bench.transitions(levels, codes))
    print(f"bumps {first} at 300 and -{second} at 700:", figures)
    assert abs(figures["inl_lsb"] - 0.75) < 0.03
    assert figures["inl_code"] == (700 if second > first else 300)


@pytest.mark.parametrize("wide, narrow", [(1.6, 0.7), (1.3, 0.4)])
def test_worst_dnl_is_picked_in_either_order(wide, narrow):
    # code 400 is wide LSB wide, code 800 narrow LSB, the rest share what is left
    edges = ideal_edges()
    shift = (wide - 1) * LSB
    for code in range(401, 1024):
        edges[code - 1] += shift
    for code in range(801, 1024):
        edges[code - 1] -= (1 - narrow) * LSB
    levels, codes = ramp_codes(edges)
    figures = model_bench.linearity(model_bench.transitions(levels, codes))
    width = (edges[-1] - edges[0]) / 1022
    expected = max(abs(wide * LSB / width - 1), abs(narrow * LSB / width - 1))
    print(f"codes of {wide} and {narrow} LSB:", figures)
    assert abs(figures["dnl_lsb"] - expected) < 0.05
    assert figures["dnl_code"] == (400 if abs(wide * LSB / width - 1) > abs(narrow * LSB / width - 1) else 800)


def test_a_missing_code_reads_minus_one():
    edges = ideal_edges()
    edges[499] = edges[500]
    levels, codes = ramp_codes(edges)
    figures = model_bench.linearity(model_bench.transitions(levels, codes))
    assert figures["missing_codes"] == 1
    assert abs(figures["dnl_lsb"] - 1) < 0.03


def test_gain_against_the_full_scale_catches_a_factor_of_two():
    levels, codes = ramp_codes([2 * edge for edge in ideal_edges()], lsb=2 * LSB)
    figures = model_bench.linearity(model_bench.transitions(levels, codes), 1024 * LSB)
    print("twice the LSB:", figures)
    assert figures["inl_lsb"] < 0.02
    assert abs(figures["code_gain"] - 0.5) < 1e-3
    assert abs(figures["lsb_line_uv"] - 1250) < 1


def test_inl_against_the_full_scale_counts_an_offset_with_its_sign():
    levels, codes = ramp_codes([edge + 1.5 * LSB for edge in ideal_edges()])
    figures = model_bench.linearity(model_bench.transitions(levels, codes), 1024 * LSB)
    assert figures["inl_lsb"] < 0.02
    assert abs(figures["inl_fs_lsb"] - 1.5) < 0.03


@pytest.mark.parametrize("change", ["short", "low_end", "high_end", "uneven", "falling", "out_of_range"])
def test_a_ramp_that_cannot_give_every_transition_fails(change):
    levels, codes = ramp_codes(ideal_edges())
    if change == "short":
        codes = codes[:-1]
    elif change == "low_end":
        codes[0] = 1
    elif change == "high_end":
        levels, codes = levels[:-200], codes[:-200]
        codes = [min(code, 1020) for code in codes]
    elif change == "uneven":
        levels[100] += 0.3 * (levels[1] - levels[0])
    elif change == "falling":
        levels, codes = levels[::-1], codes[::-1]
    else:
        codes[5000] = 1024
    with pytest.raises(BadRun):
        model_bench.linearity(model_bench.transitions(levels, codes))


def test_linearity_needs_every_transition():
    with pytest.raises(BadRun):
        model_bench.linearity(ideal_edges()[:-1])
    with pytest.raises(BadRun):
        model_bench.linearity(ideal_edges()[::-1])


# cell charge against the output voltage

def test_charge_slopes_of_the_case():
    points = model_bench.charge_points((CASES / "model_cell_charge.log").read_text())
    pu, pd = model_bench.charge_slopes(points)
    print(f"PU {pu:.5f} per V, PD {pd:.5f} per V of drop")
    assert abs(pu + 0.01) < 1e-6
    assert abs(pd + 0.02) < 1e-6


@pytest.mark.parametrize("name", ["model_cell_charge_garbled.log", "model_cell_charge_missing.log"])
def test_a_garbled_or_short_charge_sweep_fails(name):
    with pytest.raises(BadRun):
        model_bench.charge_points((CASES / name).read_text())


# parameters from a DAC run

def dac_run(gain=0.55, couple=0.28, puf=1.0, pdf=1.0, puc=64.0, full_scale=1024.0,
            pdf_groups=(1, 1, 2, 4), puf_groups=(1, 1, 2, 4), puc_couple=0.5, node=0.004, puc_node=0.0005):
    """The samples of model_steps.sp for a linear DAC with these steps, in input LSB."""
    unit = gain * LSB
    values = {"puc_pre": 0.3, "puf_pre": 0.3, "pdf_pre": 1.8}
    vs = [1.0]
    for n in range(29):
        if n < 4:
            move = -8 * pdf
        elif n < 12:
            move = 8 * puf
        elif n < 20:
            move = -8 * pdf
        elif n == 20:
            move = puc
        elif n < 25:
            move = -pdf * pdf_groups[model_bench.GROUP_ORDER[n - 21]]
        else:
            move = puf * puf_groups[model_bench.GROUP_ORDER[n - 25]]
        vs.append(vs[-1] + move * unit)
    for n in range(30):
        values[f"vs_{n}"] = vs[n]
        values[f"pix_{n}"] = 1.1 + couple * (vs[n] - vs[0])
        values[f"puc_{n}"] = 0.3 + (puc * node / 8 if n > 20 else 0.0)
        values[f"puf_{n}"] = 0.3 + node * 8 * puf * min(max(n - 4, 0), 8)
        values[f"pdf_{n}"] = 1.8 - node * 8 * pdf * (min(n, 4) + min(max(n - 12, 0), 8))
    values.update({"pix0": 1.1, "pix1": 0.46})
    values["vs0"] = 1.0
    values["vs1"] = 1.0 - 0.64 * gain
    values["pucs0"] = 0.3
    values["pucs1"] = 0.3 + puc_couple * (values["vs1"] - values["vs0"])
    step = full_scale / 16
    for k in range(17):
        values[f"vc_{k}"] = values["vs1"] + k * step * unit
        values[f"pc_{k}"] = values["pucs1"] + k * (puc_couple * step * unit + puc_node * step)
    return values


def flat_points():
    return [(index, 3e-15, 3e-15) for index in range(7)]


NOISE = {"vn_vs_uv": 70.0, "vn_ktc_uv": 90.0}
OFFSET = {"vos_mv": 0.25}


def test_parameters_of_an_ideal_dac():
    values, figures = model_bench.parameters(dac_run(), flat_points(), NOISE, OFFSET)
    print("ideal DAC:", values, figures)
    assert abs(values["gain_a"] - 0.55) < 1e-9
    assert abs(values["couple_k"] - 0.28) < 1e-9
    assert abs(values["puc_firing"] - 64.0 * 0.64 / 0.64) < 1e-6
    assert abs(figures["fs_mv"] - 640.0) < 1e-6
    assert abs(values["puf_cell"] - 1.0) < 1e-9 and abs(values["pdf_cell"] - 1.0) < 1e-9
    assert abs(values["puc_couple"] - 0.5) < 1e-9
    assert abs(values["puc_node_v"] - 0.0005) < 1e-9
    assert abs(values["puf_node_v"] - 0.004) < 1e-9 and abs(values["pdf_node_v"] - 0.004) < 1e-9
    for name in ("puf", "pdf"):
        assert [round(values[f"{name}_group_{bit}"], 9) for bit in range(4)] == [1, 1, 2, 4]
    assert abs(values["cmp_noise_v"] - 70e-6) < 1e-12
    assert abs(values["sample_noise_v"] - 90e-6 / math.sqrt(2)) < 1e-12
    assert abs(values["offset_v"] + 0.25e-3) < 1e-12


def test_an_offset_deck_without_an_offset_fails():
    with pytest.raises(BadRun):
        model_bench.parameters(dac_run(), flat_points(), NOISE, {"gain_drv": 0.5})


def test_fine_cells_follow_the_ratios_across_the_trip_point():
    # PUF cells 2 % short of a coarse step's 64th, PDF cells 3 % longer than PUF's
    values, figures = model_bench.parameters(dac_run(puf=64 / 65.28, pdf=1.03 * 64 / 65.28), flat_points(), NOISE, OFFSET)
    print("ratios:", figures, values["puf_cell"], values["pdf_cell"])
    assert abs(figures["puc_ratio"] - 65.28) < 1e-6
    assert abs(figures["pdf_ratio"] - 1.03) < 1e-9
    assert abs(values["puf_cell"] - 64 / 65.28) < 1e-9
    assert abs(values["pdf_cell"] - 1.03 * 64 / 65.28) < 1e-9


def test_full_scale_sets_the_coarse_firing():
    values, figures = model_bench.parameters(dac_run(full_scale=1040.0, puc=65.0), flat_points(), NOISE, OFFSET)
    assert abs(figures["fs_mv"] - 650.0) < 1e-6
    assert abs(values["puc_firing"] - 65.0) < 1e-9
    assert abs(values["puf_cell"] - 1.0) < 1e-9


@pytest.mark.parametrize("groups", [(4, 1, 2, 1), (2, 1, 2, 3)])
def test_select_groups_are_read_one_by_one(groups):
    values, _ = model_bench.parameters(dac_run(pdf_groups=groups), flat_points(), NOISE, OFFSET)
    read = [values[f"pdf_group_{bit}"] for bit in range(4)]
    print("PDF groups:", read)
    assert [round(value, 9) for value in read] == list(groups)
    assert [round(values[f"puf_group_{bit}"], 9) for bit in range(4)] == [1, 1, 2, 4]


def test_charge_slopes_reach_the_parameters():
    points = model_bench.charge_points((CASES / "model_cell_charge.log").read_text())
    values, _ = model_bench.parameters(dac_run(), points, NOISE, OFFSET)
    assert abs(values["pu_slope"] + 0.01) < 1e-6 and abs(values["pd_slope"] + 0.02) < 1e-6
    # the fine cells are given at the precharge level, where a falling charge is largest
    assert values["puf_cell"] > 1.0 and values["pdf_cell"] > 1.0


@pytest.mark.parametrize("name", ["vs_12", "vc_16", "pc_3", "vs1", "puc_pre"])
def test_a_missing_sample_fails(name):
    run = dac_run()
    del run[name]
    with pytest.raises(BadRun):
        model_bench.parameters(run, flat_points(), NOISE, OFFSET)


def test_a_dac_that_does_not_step_fails():
    run = dac_run()
    run["vs_21"] = run["vs_20"]
    with pytest.raises(BadRun):
        model_bench.parameters(run, flat_points(), NOISE, OFFSET)


# parameter file

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model_bench.write_parameters({"gain_a": 0.54, "puf_group_3": 3.5}, path)
    values = model_bench.read_parameters(path)
    assert list(values) == list(model_bench.IDEAL)
    assert values["gain_a"] == 0.54 and values["puf_group_3"] == 3.5 and values["puc_firing"] == 64.0


def test_parameter_writer_refuses_unknown_or_bad_values(tmp_path):
    with pytest.raises(BadRun):
        model_bench.write_parameters({"gain_b": 0.5}, tmp_path / "params.txt")
    with pytest.raises(BadRun):
        model_bench.write_parameters({"gain_a": float("nan")}, tmp_path / "params.txt")


@pytest.mark.parametrize("name", ["model_params_unknown.txt", "model_params_garbled.txt"])
def test_parameter_reader_refuses_a_bad_file(name):
    with pytest.raises(BadRun):
        model_bench.read_parameters(CASES / name)


# the model in Icarus

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model_bench.compile_model(tmp_path_factory.mktemp("model"))


def test_ideal_model_converts_exactly(image, tmp_path):
    signals = [0.3, 128.3, 320.3, 640.3, 1000.3]
    codes = model_bench.convert(image, None, [(1.1, 1.1 - lsb * LSB) for lsb in signals], tmp_path)
    print("ideal model:", codes)
    assert codes == [0, 128, 320, 640, 1000]


def test_model_takes_its_parameter_file(image, tmp_path):
    # half the LSB doubles the code of the same signal
    path = tmp_path / "params.txt"
    model_bench.write_parameters({"lsb_v": LSB / 2}, path)
    codes = model_bench.convert(image, path, [(1.1, 1.1 - 128.3 * LSB), (1.1, 1.1 - 320.3 * LSB)], tmp_path)
    print("half LSB:", codes)
    assert codes == [256, 640]


def test_model_sees_crossed_select_groups(image, tmp_path):
    # with the 4-cell and 1-cell PDF groups crossed, some mid-scale codes move
    path = tmp_path / "params.txt"
    model_bench.write_parameters({"pdf_group_0": 4.0, "pdf_group_3": 1.0}, path)
    signals = [500.3 + 0.25 * index for index in range(40)]
    pairs = [(1.1, 1.1 - lsb * LSB) for lsb in signals]
    crossed = model_bench.convert(image, path, pairs, tmp_path)
    ideal = model_bench.convert(image, None, pairs, tmp_path)
    worst = max(abs(a - b) for a, b in zip(crossed, ideal))
    print("largest code change with crossed groups:", worst)
    assert worst >= 2


@pytest.mark.parametrize("slope, low", [(0.1, True), (-0.1, False)])
def test_model_coarse_steps_follow_the_node_with_their_sign(image, tmp_path, slope, low):
    # 200.3 LSB takes three coarse firings at 0, 64 and 128 LSB on PUC; with
    # 1 mV per LSB and 0.1 per volt they are 64, 64.41 and 64.82 LSB, so the
    # code reads about 1.2 LSB low, and high for the opposite slope.
    path = tmp_path / "params.txt"
    model_bench.write_parameters({"pu_slope": slope, "puc_node_v": 1e-3}, path)
    code = model_bench.convert(image, path, [(1.1, 1.1 - 200.3 * LSB)], tmp_path)[0]
    print(f"slope {slope}: code {code}")
    assert code == (199 if low else 201)


def test_model_noise_repeats_with_its_seed(image, tmp_path):
    pairs = [(1.1, 1.1 - 320.5 * LSB)] * 40
    runs = []
    for seed in (1, 1, 2):
        path = tmp_path / f"params_{len(runs)}.txt"
        model_bench.write_parameters({"cmp_noise_v": 0.3 * 0.55 * LSB, "sample_noise_v": 0.3 * LSB,
                                      "noise_seed": seed}, path)
        runs.append(model_bench.convert(image, path, pairs, tmp_path))
    print("codes with noise:", sorted(set(runs[0])))
    assert len(set(runs[0])) > 1
    assert runs[0] == runs[1] and runs[0] != runs[2]


@pytest.mark.parametrize("name", ["model_params_unknown.txt", "model_params_garbled.txt"])
def test_model_stops_on_a_bad_parameter_file(image, tmp_path, name):
    with pytest.raises(BadRun):
        model_bench.convert(image, CASES / name, [(1.1, 1.0)], tmp_path)


def test_model_codes_must_all_be_there():
    text = "conversion 0 code 12\nconversion 1 code 13\nconversions 2\n"
    assert model_bench.read_codes(text, 2) == [12, 13]
    with pytest.raises(BadRun):
        model_bench.read_codes(text, 3)
    with pytest.raises(BadRun):
        model_bench.read_codes("conversion 0 code 12\n", 1)
    with pytest.raises(BadRun):
        model_bench.read_codes("conversion 1 code 12\nconversions 1\n", 1)


def test_model_must_echo_every_parameter():
    text = "cisar_model: parameter gain_a 0.54\nconversion 0 code 12\nconversions 1\n"
    assert model_bench.read_codes(text, 1, {"gain_a": 0.54}) == [12]
    with pytest.raises(BadRun):
        model_bench.read_codes(text, 1, {"gain_a": 0.54, "puf_cell": 1.01})
    with pytest.raises(BadRun):
        model_bench.read_codes(text, 1, {"gain_a": 0.55})


# agreement

@pytest.mark.parametrize("transistors, model", [(513, 510), (510, 513)])
def test_agreement_is_the_distance_either_way(transistors, model):
    figures = model_bench.agreement(transistors, model)
    assert figures["diff_lsb"] == 3
    assert figures["code_transistors"] == transistors and figures["code_model"] == model


@pytest.mark.parametrize("transistors, model", [(1024, 512), (512, -1), (512.5, 512)])
def test_agreement_refuses_what_is_not_a_code(transistors, model):
    with pytest.raises(BadRun):
        model_bench.agreement(transistors, model)
