# ============================================================================
# test_treebench.py   gate filter time constants against the sizer
# ============================================================================

import shutil

import pytest

from conftest import ROOT
from truebias import design as design_file
from truebias import tree, treebench

LOG = "copy_pct = 0.09\ntau_p_us = 21.5\ntau_n_us = 19.0\n"


def environment(folder, **overrides):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_PROCESS": "ff", "SIGNOFF_TEMP": "80", "SIGNOFF_VDD": "3.6",
            "SIGNOFF_CAP": "bcs", **overrides}


# ----------------------------------------------------------------------------
# Bench log
# ----------------------------------------------------------------------------

def test_bench_taus_read_in_seconds():
    assert treebench.bench_taus(LOG) == pytest.approx({"p": 21.5e-6, "n": 19.0e-6})


@pytest.mark.parametrize("log, words", [
    ("tau_p_us = 21.5\n", "tau_n_us 0 times"),
    ("tau_p_us = 21.5\ntau_n_us = 19.0\ntau_n_us = 19.0\n", "tau_n_us 2 times"),
    ("tau_p_us = 2l.5\ntau_n_us = 19.0\n", "unreadable tau_p_us"),
    ("tau_p_us = \ntau_n_us = 19.0\n", "unreadable tau_p_us"),
    ("tau_p_us = 21.5\ntau_n_us = -19.0\n", "not a positive time"),
    ("tau_p_us = nan\ntau_n_us = 19.0\n", "not a positive time"),
])
def test_bad_bench_log_fails(log, words):
    with pytest.raises(treebench.BenchError, match=words):
        treebench.bench_taus(log)


# ----------------------------------------------------------------------------
# Ratio
# ----------------------------------------------------------------------------

# unequal lines in both orders, so that a swap of p and n shows
@pytest.mark.parametrize("bench, sizer, ratios", [
    ({"p": 22e-6, "n": 18e-6}, {"p": 20e-6, "n": 20e-6}, ("1.1", "0.9")),
    ({"p": 18e-6, "n": 22e-6}, {"p": 20e-6, "n": 20e-6}, ("0.9", "1.1")),
    ({"p": 20e-6, "n": 20e-6}, {"p": 16e-6, "n": 25e-6}, ("1.25", "0.8")),
])
def test_ratio_is_bench_over_sizer(bench, sizer, ratios):
    lines = treebench.figures(bench, sizer)
    assert f"tau_ratio_p = {ratios[0]}" in lines
    assert f"tau_ratio_n = {ratios[1]}" in lines
    assert f"tau_p_sizer_us = {sizer['p'] * 1e6:.6g}" in lines


# ----------------------------------------------------------------------------
# The sizer's time constant
# ----------------------------------------------------------------------------

# by hand: two series units of 1 GOhm and 2 GOhm into 51.4 um and 51.9 um
# squares at 1.5 fF/um2, scaled by the cap corner
@pytest.mark.parametrize("cap, factor", [("bcs", 0.9), ("typ", 1.0), ("wcs", 1.1)])
def test_sizer_tau_by_hand(monkeypatch, tmp_path, cap, factor):
    monkeypatch.setattr(tree, "series_resistance", lambda *args: {"p": 1e9, "n": 2e9})
    design = design_file.load(ROOT / "design" / "nanobias.toml")
    taus = treebench.sizer_taus(design, "tt", 27.0, 3.3, cap, tmp_path)
    assert taus["p"] == pytest.approx(2 * 1e9 * 51.4 ** 2 * 1.5e-15 * factor, rel=1e-6)
    assert taus["n"] == pytest.approx(2 * 2e9 * 51.9 ** 2 * 1.5e-15 * factor, rel=1e-6)


def test_unknown_cap_corner_fails(tmp_path):
    design = design_file.load(ROOT / "design" / "nanobias.toml")
    with pytest.raises(treebench.BenchError, match="cap corner 'nocap'"):
        treebench.sizer_taus(design, "tt", 27.0, 3.3, "nocap", tmp_path)


# at the sizer's own noise corner the time constants are the design file's
def test_sizer_tau_at_the_noise_corner(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    design = design_file.load(ROOT / "design" / "nanobias.toml")
    process, temp_c, vdd, cap = tree.NOISE_CORNER
    taus = treebench.sizer_taus(design, process, temp_c, vdd, cap, tmp_path)
    assert taus["p"] * 1e6 == pytest.approx(design.prediction["tau_p_us"], rel=1e-3)
    assert taus["n"] * 1e6 == pytest.approx(design.prediction["tau_n_us"], rel=1e-3)


# ----------------------------------------------------------------------------
# Post step
# ----------------------------------------------------------------------------

def test_post_prints_ratios(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(tree, "series_resistance", lambda *args: {"p": 1e9, "n": 2e9})
    (tmp_path / "run.log").write_text(LOG)
    assert treebench.main(environment(tmp_path)) == 0
    out = capsys.readouterr().out
    sizer_p = 2 * 1e9 * 51.4 ** 2 * 1.5e-15 * 0.9
    assert f"tau_ratio_p = {21.5e-6 / sizer_p:.6g}" in out.splitlines()


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_CAP"])
def test_post_without_environment_fails(tmp_path, capsys, missing):
    (tmp_path / "run.log").write_text(LOG)
    environ = environment(tmp_path)
    del environ[missing]
    assert treebench.main(environ) == 1
    assert missing in capsys.readouterr().err


@pytest.mark.parametrize("case", ["no log", "garbled temperature", "garbled design"])
def test_post_with_bad_input_fails(tmp_path, capsys, case):
    folder = tmp_path / "run"
    folder.mkdir()
    environ = environment(folder)
    design_path = ROOT / "design" / "nanobias.toml"
    if case != "no log":
        (folder / "run.log").write_text(LOG)
    if case == "garbled temperature":
        environ["SIGNOFF_TEMP"] = "eighty"
    if case == "garbled design":
        design_path = tmp_path / "garbled.toml"
        design_path.write_text("kit = \n")
    assert treebench.main(environ, design_path) == 1
    assert capsys.readouterr().err.startswith("treebench: ")
