"""Tests of the trim search arithmetic and the trim table generator."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "trim"))

import gen_codes  # noqa: E402
import trim_search  # noqa: E402


def fake_ngspice(monkeypatch, text, returncode=0):
    def run(*args, **kwargs):
        return subprocess.CompletedProcess(args, returncode, stdout=text, stderr="")
    monkeypatch.setattr(trim_search.subprocess, "run", run)


def deck_root(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "dac_steps.sp").write_text((CASES / "trim_deck.sp").read_text())
    return tmp_path


# deck built for one set of codes

def test_deck_sets_codes_and_drops_the_table(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_search, "ROOT", str(deck_root(tmp_path)))
    deck = trim_search.build_deck({"puc": 70, "puf": 33, "pdf": 95}, "/h/header.spice", "/h/netlist.spice")
    lines = deck.splitlines()
    print("deck:", lines[:6])
    assert lines[0] == "cisar DAC steps and gain at one temperature"
    assert lines[1:3] == [".include /h/header.spice", ".include /h/netlist.spice"]
    assert ".param cal_puc_code = 70" in lines
    assert ".param cal_puf_code = 33" in lines
    assert ".param cal_pdf_code = 95" in lines
    assert not any("codes.spice" in line for line in lines)
    assert not any(line.startswith(".param trim_corner") or line.startswith(".param vdd") for line in lines)
    assert ".include " + str(tmp_path / "spice" / "cisar_dac.spice") in lines
    assert ".include " + str(tmp_path / "spice" / "cisar_comparator.spice") in lines
    assert lines[lines.index("tran 2n 6.5u") - 1] == "option temp=27"


# figures from the samples of one run

def test_figures_from_the_samples(tmp_path, monkeypatch):
    # 8 PUF 21.0 mV, 8 PDF 21.84 mV, one PUC 20.3 mV, gain 0.349 / 0.640, 16 PUC 338 mV
    fake_ngspice(monkeypatch, (CASES / "trim_steps_out.txt").read_text())
    figures = trim_search.evaluate({"puc": 64, "puf": 64, "pdf": 64}, "h", "n", str(tmp_path), 0)
    print("figures:", figures)
    assert figures["gain_a"] == pytest.approx(0.5453125, rel=1e-6)
    assert figures["lsb_in_uv"] == pytest.approx(1e6 * 0.338 / 0.5453125 / 1024, rel=1e-6)
    assert figures["lsb_in_uv"] == pytest.approx(605.30, abs=0.01)
    assert figures["pdf_ratio"] == pytest.approx(1.04, rel=1e-6)
    assert figures["puc_ratio"] == pytest.approx(64 * 20.3 / 21.0, rel=1e-6)
    assert figures["first_puf_pct"] == pytest.approx(100 * 2.62 / 2.63, rel=1e-6)


def samples(**changes):
    values = {"vs_puf0": 1.040, "vs_puf1": 1.043, "vs_puf2": 1.046, "vs_puf8": 1.064, "vs_pdf8": 1.0415,
              "vs_puc1": 1.0625, "vs0": 1.070, "vs1": 0.720, "pix0": 1.100, "pix1": 0.460,
              "vc0": 0.720, "vc16": 1.0784}
    values.update(changes)
    return values


def test_ratios_take_each_step_over_the_same_span():
    # PDF 22.5 mV against PUF 24 mV, PUC 21 mV from where the PDF firings ended
    figures = trim_search.trim_figures(samples())
    print("figures:", figures)
    assert figures["pdf_ratio"] == pytest.approx(22.5 / 24.0, rel=1e-9)
    assert figures["puc_ratio"] == pytest.approx(64 * 21.0 / 24.0, rel=1e-9)


def test_lsb_is_the_full_scale_over_1024():
    # 358.4 mV of coarse steps at a gain of 0.35 / 0.64 is 655.36 mV at pix
    figures = trim_search.trim_figures(samples())
    assert figures["gain_a"] == pytest.approx(0.35 / 0.64, rel=1e-9)
    assert figures["lsb_in_uv"] == pytest.approx(1e6 * 0.3584 * 0.64 / 0.35 / 1024, rel=1e-9)
    assert figures["lsb_in_uv"] == pytest.approx(640.0, rel=1e-9)


def test_gain_from_a_rising_pixel_step_is_the_same():
    rising = trim_search.trim_figures(samples(vs0=0.720, vs1=1.070, pix0=0.460, pix1=1.100))
    assert rising["gain_a"] == pytest.approx(0.35 / 0.64, rel=1e-9)


@pytest.mark.parametrize("changes", [
    {"vs_puf8": 1.030},                 # PUF firings stepping down
    {"vs_pdf8": 1.070},                 # PDF firings stepping up
    {"vs_puc1": 1.040},                 # PUC firing stepping down
    {"vs_puf2": 1.043},                 # second PUF firing missing
    {"vc16": 0.700},                    # coarse steps down
    {"vc16": 0.720},                    # no coarse step at all
    {"pix1": 1.100},                    # no pixel step
    {"vs1": 1.420},                     # vs moving against pix
])
def test_steps_of_the_wrong_sign_fail(changes):
    with pytest.raises(SystemExit):
        trim_search.trim_figures(samples(**changes))


@pytest.mark.parametrize("name", ["trim_steps_missing.txt", "trim_steps_garbled.txt"])
def test_missing_or_garbled_figure_fails(tmp_path, monkeypatch, name):
    fake_ngspice(monkeypatch, (CASES / name).read_text())
    with pytest.raises(SystemExit):
        trim_search.evaluate({"puc": 64, "puf": 64, "pdf": 64}, "h", "n", str(tmp_path), 0)


def test_failed_simulation_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, (CASES / "trim_steps_out.txt").read_text(), returncode=1)
    with pytest.raises(SystemExit):
        trim_search.evaluate({"puc": 64, "puf": 64, "pdf": 64}, "h", "n", str(tmp_path), 0)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        trim_search.main()


# search on a synthetic DAC with a known answer

def synthetic(answer, gains):
    """Each figure is its target times exp(gain * (code - answer)), coupled through puf."""
    def evaluate(codes, header, netlist, workdir, index):
        off = {name: codes[name] - answer[name] for name in answer}
        return {
            "gain_a": 0.62,
            "first_puf_pct": 100.0,
            "lsb_in_uv": 625.0 * math.exp(gains["puf"] * off["puf"]),
            "pdf_ratio": math.exp(gains["pdf"] * off["pdf"] - gains["puf"] * off["puf"]),
            "puc_ratio": 64.0 * math.exp(gains["puc"] * off["puc"] - gains["puf"] * off["puf"]),
        }
    return evaluate


def coarse_sets_lsb(answer, gains):
    """The LSB follows puc, the coarse ratio puc against puf and the PDF ratio pdf against puf."""
    def evaluate(codes, header, netlist, workdir, index):
        off = {name: codes[name] - answer[name] for name in answer}
        return {
            "gain_a": 0.545,
            "first_puf_pct": 100.0,
            "lsb_in_uv": 625.0 * math.exp(gains["puc"] * off["puc"] + 0.1 * gains["puf"] * off["puf"]),
            "pdf_ratio": math.exp(gains["pdf"] * off["pdf"] - gains["puf"] * off["puf"]),
            "puc_ratio": 64.0 * math.exp(gains["puc"] * off["puc"] - gains["puf"] * off["puf"]),
        }
    return evaluate


def header_file(tmp_path, corner=0):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.param vdd=1.8\n.param trim_corner={corner}\n")
    return header


def run_search(monkeypatch, capsys, answer, gains, header, model=synthetic, runs=None):
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    monkeypatch.setenv("SIGNOFF_DIR", "d")
    evaluate = model(answer, gains)

    def logged(codes, *args):
        if runs is not None:
            runs.append(dict(codes))
        return evaluate(codes, *args)
    monkeypatch.setattr(trim_search, "evaluate", logged)
    trim_search.main()
    out = capsys.readouterr().out
    print(out)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_search_finds_the_known_codes(tmp_path, monkeypatch, capsys):
    answer = {"puc": 81, "puf": 40, "pdf": 70}
    found = run_search(monkeypatch, capsys, answer, {"puc": -0.004, "puf": -0.003, "pdf": -0.0035},
                       header=header_file(tmp_path))
    assert (found["cal_puc"], found["cal_puf"], found["cal_pdf"]) == (81, 40, 70)
    assert found["lsb_in_uv"] == pytest.approx(625.0)


def test_search_follows_the_sign_of_the_sensitivity(tmp_path, monkeypatch, capsys):
    # a DAC whose figures rise with the code must be trimmed the other way
    answer = {"puc": 50, "puf": 90, "pdf": 35}
    found = run_search(monkeypatch, capsys, answer, {"puc": 0.004, "puf": 0.003, "pdf": 0.0035},
                       header=header_file(tmp_path))
    assert (found["cal_puc"], found["cal_puf"], found["cal_pdf"]) == (50, 90, 35)


def test_search_keeps_the_worst_set_in_view(tmp_path, monkeypatch, capsys):
    # answers far apart, so a search that watched one set alone would stop early
    answer = {"puc": 120, "puf": 64, "pdf": 10}
    found = run_search(monkeypatch, capsys, answer, {"puc": -0.004, "puf": -0.003, "pdf": -0.0035},
                       header=header_file(tmp_path))
    assert (found["cal_puc"], found["cal_puf"], found["cal_pdf"]) == (120, 64, 10)


def test_search_when_the_coarse_step_sets_the_lsb(tmp_path, monkeypatch, capsys):
    # the LSB is the full scale of 16 coarse steps, so cal_puc moves it most
    answer = {"puc": 70, "puf": 45, "pdf": 88}
    found = run_search(monkeypatch, capsys, answer, {"puc": -0.004, "puf": -0.003, "pdf": -0.0035},
                       model=coarse_sets_lsb, header=header_file(tmp_path))
    assert (found["cal_puc"], found["cal_puf"], found["cal_pdf"]) == (70, 45, 88)
    assert found["lsb_in_uv"] == pytest.approx(625.0)
    assert found["puc_ratio"] == pytest.approx(64.0)


def dac_like(answer, gains):
    """Figures with the structure of the DAC: the LSB follows puc, the PDF ratio
    pdf against puf, the coarse ratio puc against puf (the nominal sensitivities)."""
    def evaluate(codes, header, netlist, workdir, index):
        off = {name: codes[name] - answer[name] for name in answer}
        return {
            "gain_a": 0.54,
            "first_puf_pct": 99.5,
            "lsb_in_uv": 625.0 * math.exp(-0.0042 * off["puc"]),
            "pdf_ratio": math.exp(0.0039 * off["puf"] - 0.0038 * off["pdf"]),
            "puc_ratio": 64.0 * math.exp(0.0039 * off["puf"] - 0.0039 * off["puc"]),
        }
    return evaluate


def table_root(tmp_path):
    (tmp_path / "trim").mkdir()
    (tmp_path / "trim" / "codes.spice").write_text(gen_codes.render(gen_codes.parse(
        ["tt.puc=10", "tt.puf=20", "tt.pdf=30", "ss.puc=40", "ss.puf=50", "ss.pdf=60",
         "ff.puc=70", "ff.puf=80", "ff.pdf=90"]), "a test"))
    return tmp_path


@pytest.mark.parametrize("corner, first", [(1, {"puc": 40, "puf": 50, "pdf": 60}),
                                           (2, {"puc": 70, "puf": 80, "pdf": 90}),
                                           (0, {"puc": 10, "puf": 20, "pdf": 30})])
def test_search_starts_at_the_table_codes_of_the_corner(tmp_path, monkeypatch, capsys, corner, first):
    monkeypatch.setattr(trim_search, "ROOT", str(table_root(tmp_path)))
    runs = []
    answer = {"puc": 45, "puf": 47, "pdf": 66}
    found = run_search(monkeypatch, capsys, answer, None, model=dac_like,
                       header=header_file(tmp_path, corner), runs=runs)
    assert runs[0] == first
    assert (found["cal_puc"], found["cal_puf"], found["cal_pdf"]) == (45, 47, 66)


def test_search_at_the_optimum_takes_one_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(trim_search, "ROOT", str(table_root(tmp_path)))
    runs = []
    found = run_search(monkeypatch, capsys, {"puc": 40, "puf": 50, "pdf": 60}, None, model=dac_like,
                       header=header_file(tmp_path, 1), runs=runs)
    assert runs == [{"puc": 40, "puf": 50, "pdf": 60}]
    assert found["lsb_in_uv"] == pytest.approx(625.0)


def test_search_near_the_optimum_takes_few_runs(tmp_path, monkeypatch, capsys):
    # the nominal sensitivities are right, so no step of 16 codes is taken
    monkeypatch.setattr(trim_search, "ROOT", str(table_root(tmp_path)))
    runs = []
    found = run_search(monkeypatch, capsys, {"puc": 43, "puf": 48, "pdf": 61}, None, model=dac_like,
                       header=header_file(tmp_path, 1), runs=runs)
    assert (found["cal_puc"], found["cal_puf"], found["cal_pdf"]) == (43, 48, 61)
    assert len(runs) <= 3


@pytest.mark.parametrize("text", ["* tt\n.param vdd=1.8\n", "* tt\n.param trim_corner=3\n",
                                  "* tt\n.param trim_corner=x\n"])
def test_header_without_a_corner_fails(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(SystemExit):
        trim_search.table_codes(str(header))


def test_missing_header_fails(tmp_path):
    with pytest.raises(SystemExit):
        trim_search.table_codes(str(tmp_path / "none.spice"))


@pytest.mark.parametrize("table", ["", ".param cal_puc_code = {trim_corner == 0 ? 1 : trim_corner == 1 ? 2 : 3}\n",
                                   ".param cal_puc_code = 64\n.param cal_puf_code = 64\n.param cal_pdf_code = 64\n"])
def test_missing_or_garbled_table_fails(tmp_path, table):
    (tmp_path / "trim").mkdir()
    (tmp_path / "trim" / "codes.spice").write_text(table)
    with pytest.raises(SystemExit):
        trim_search.table_codes(str(header_file(tmp_path)), root=str(tmp_path))


# trim table

ITEMS = ["tt.puc=64", "tt.puf=40", "tt.pdf=70", "ss.puc=20", "ss.puf=21", "ss.pdf=22",
         "ff.puc=100", "ff.puf=101", "ff.pdf=102"]


def test_table_places_each_corner():
    text = gen_codes.render(gen_codes.parse(ITEMS), "a test")
    print(text)
    assert ".param cal_puc_code = {trim_corner == 0 ? 64 : trim_corner == 1 ? 20 : 100}" in text
    assert ".param cal_puf_code = {trim_corner == 0 ? 40 : trim_corner == 1 ? 21 : 101}" in text
    assert ".param cal_pdf_code = {trim_corner == 0 ? 70 : trim_corner == 1 ? 22 : 102}" in text
    assert "Generated by trim/gen_codes.py from a test" in text


def test_table_does_not_depend_on_the_order_given():
    assert gen_codes.render(gen_codes.parse(ITEMS[::-1]), "x") == gen_codes.render(gen_codes.parse(ITEMS), "x")


@pytest.mark.parametrize("items", [
    ITEMS[:-1],
    ITEMS[:-1] + ["ff.pdf=128"],
    ITEMS[:-1] + ["ff.pdf=-1"],
    ITEMS[:-1] + ["ff.pdf=1o2"],
    ITEMS[:-1] + ["ff.pdf"],
    ITEMS[:-1] + ["fs.pdf=102"],
    ITEMS[:-1] + ["ff.pdx=102"],
])
def test_table_refuses_missing_or_bad_codes(items):
    with pytest.raises(SystemExit):
        gen_codes.parse(items)
