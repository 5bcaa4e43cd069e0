# ============================================================================
# test_proof_mc.py   signoff's Monte Carlo as the proof reads it
# ============================================================================

import csv
import math
import os
import stat

import pytest

from conftest import CASES, ROOT
from truebias import proof

BENCHES = {"bmult_temp": ("i_a_na", "i_b_na", "tc_a_ppm", "tc_b_ppm"), "bmult_pair": ("yield_pair",)}


def lay_out(case, folder):
    """The run logs that signoff sim leaves, one a bench and sample, from a
    case of tests/cases. An empty field prints the name with no number,
    'absent' prints no line, and several words print one line each."""
    lines = [line for line in (CASES / case).read_text().splitlines() if not line.startswith("#")]
    for row in csv.DictReader(lines):
        for bench, names in BENCHES.items():
            run = folder / "spec" / bench / f"tt_sample_{row['sample']}"
            run.mkdir(parents=True)
            text = ["Note: No compatibility mode selected!", "gate_a              =  3.050000e+01"]
            for name in names:
                value = row.get(name, "absent")
                if value == "":
                    text += [f"Error: &{name}: no such variable.", f"{name} = "]
                elif value != "absent":
                    text += [f"{name} = {word}" for word in value.split()]
            text += ["tc_gap_ppm = 12.5", "Note: Simulation executed from .control section"]
            (run / "run.log").write_text("\n".join(text) + "\n")
    return folder


def figures_of(case, tmp_path):
    return proof.mc_figures(lay_out(case, tmp_path / "signoff_mc"))


def two_values(low, high, n_low, n_high):
    """Sample standard deviation and mean of n_low values at low and n_high at high."""
    n = n_low + n_high
    mean = (n_low * low + n_high * high) / n
    return math.sqrt(n_low * n_high / (n * (n - 1)) * (high - low) ** 2), mean


# ----------------------------------------------------------------------------
# Figures against hand figures
# ----------------------------------------------------------------------------

def test_good_samples_by_hand(tmp_path):
    found, used = figures_of("signoff_mc_good.csv", tmp_path)

    # I_A: 15 at 36 and 15 at 44 nA, mean 40, squares 30 x 16 over 29
    assert found[("sigma_i_a_pct", "tt")] == pytest.approx(100 * math.sqrt(480 / 29) / 40, rel=1e-9)
    # I_B: ten each at 40, 45 and 50 nA, squares 20 x 25 over 29
    assert found[("sigma_i_b_pct", "tt")] == pytest.approx(100 * math.sqrt(500 / 29) / 45, rel=1e-9)
    # TC_A: 1600 and 1800 in turn, squares 30 x 100^2 over 29
    assert found[("sigma_tc_a_ppm", "tt")] == pytest.approx(100 * math.sqrt(30 / 29), rel=1e-9)
    # TC_B: mean 2010, squares 29 x 10^2 + 290^2 = 87 000 over 29
    assert found[("sigma_tc_b_ppm", "tt")] == pytest.approx(math.sqrt(3000), rel=1e-9)
    # 9 of 30 dies pass
    assert found[("yield_pct", "tt")] == pytest.approx(30.0, rel=1e-12)
    assert used == {figure: 30 for figure in proof.SPREADS} | {"yield_pct": 30}


def test_good_samples_fill_the_proof_rows(tmp_path):
    found, _ = figures_of("signoff_mc_good.csv", tmp_path)
    wanted = {(figure, corner) for figure, corner, kind in proof.ROWS if kind in ("sigma", "yield")}
    assert set(found) == wanted


def test_27_of_30_samples_give_the_spread(tmp_path):
    found, used = figures_of("signoff_mc_27_of_30.csv", tmp_path)
    # samples 1, 2 and 16 left out: 13 at 36 nA and 14 at 44 nA
    sigma, mean = two_values(36.0, 44.0, 13, 14)
    assert found[("sigma_i_a_pct", "tt")] == pytest.approx(100 * sigma / mean, rel=1e-9)
    assert used["sigma_i_a_pct"] == 27
    assert used["sigma_tc_a_ppm"] == 30


def test_26_of_30_samples_fail(tmp_path):
    with pytest.raises(proof.ProofError, match="26 of 30 samples gave i_a_na, fewer than 27"):
        figures_of("signoff_mc_26_of_30.csv", tmp_path)


def test_sample_without_yield_pair_is_a_failed_die(tmp_path):
    found, used = figures_of("signoff_mc_yield_unprinted.csv", tmp_path)
    # 9 of 30, where dropping samples 10 and 11 would give 9 of 28
    assert found[("yield_pct", "tt")] == pytest.approx(30.0, rel=1e-12)
    assert used["yield_pct"] == 28
    assert "2 without yield_pair counted as failed" in proof.mc_note(used)


# ----------------------------------------------------------------------------
# Damaged samples
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, words", [
    ("signoff_mc_missing_sample.csv", r"bmult_temp/tt_sample_17/run.log: cannot read"),
    ("signoff_mc_garbled.csv", r"bmult_temp/tt_sample_12/run.log:\d+: i_b_na is '4O.0', not a number"),
    ("signoff_mc_nan.csv", r"bmult_temp/tt_sample_5/run.log:\d+: tc_a_ppm is nan"),
    ("signoff_mc_inf.csv", r"bmult_temp/tt_sample_8/run.log:\d+: i_a_na is inf"),
    ("signoff_mc_twice.csv", r"bmult_temp/tt_sample_3/run.log:\d+: i_a_na is printed twice"),
    ("signoff_mc_no_tc_b.csv", r"spec/bmult_temp: no sample printed tc_b_ppm"),
    ("signoff_mc_no_yield.csv", r"spec/bmult_pair: no sample printed yield_pair"),
    ("signoff_mc_yield_half.csv", r"bmult_pair/tt_sample_4/run.log: yield_pair is 0.5, not 0 or 1"),
])
def test_damaged_samples_fail(tmp_path, case, words):
    with pytest.raises(proof.ProofError, match=words):
        figures_of(case, tmp_path)


def test_absent_folder_fails(tmp_path):
    with pytest.raises(proof.ProofError, match=r"absent/spec/bmult_temp/tt_sample_1/run.log: cannot read"):
        proof.mc_figures(tmp_path / "absent")


# ----------------------------------------------------------------------------
# The signoff sim run
# ----------------------------------------------------------------------------

def stand_in(monkeypatch, tmp_path, status, case=None):
    """A signoff on PATH that records its arguments, copies a laid-out case
    into its --out folder and ends with status."""
    stage = lay_out(case, tmp_path / "stage") if case else tmp_path / "stage"
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "signoff"
    script.write_text(f"""#!/bin/sh
printf '%s\\n' "$@" > {tmp_path}/arguments
while [ $# -gt 0 ]; do [ "$1" = --out ] && out=$2; shift; done
mkdir -p "$out"
[ -d {stage}/spec ] && cp -r {stage}/spec "$out/"
echo "bmult_temp tt mismatch: 1 of 30 runs failed: the measure gate_a found nothing"
exit {status}
""")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    return tmp_path / "arguments"


def test_signoff_sim_is_called_with_the_fixed_command(monkeypatch, tmp_path):
    arguments = stand_in(monkeypatch, tmp_path, 0, "signoff_mc_good.csv")
    folder = tmp_path / "build" / "proof" / "signoff_mc"
    proof.run_signoff_mc("signoff/nanobias.toml", folder, 2)
    assert arguments.read_text().split("\n")[:-1] == [
        "sim", "signoff/nanobias.toml", "bmult_temp", "bmult_pair", "--corner", "tt", "--schematic",
        "--samples", "30", "-j", "2", "--out", str(folder)]
    assert proof.mc_figures(folder)[0][("yield_pct", "tt")] == pytest.approx(30.0)


def test_signoff_sim_status_2_fails_the_proof(monkeypatch, tmp_path):
    # the samples are laid out in full, so only the status can fail it
    stand_in(monkeypatch, tmp_path, 2, "signoff_mc_good.csv")
    folder = tmp_path / "signoff_mc"
    with pytest.raises(proof.ProofError, match=r"signoff sim ended with status 2, see .*signoff_mc\.log: "
                                               r"bmult_temp tt mismatch: 1 of 30 runs failed"):
        proof.run_signoff_mc("signoff/nanobias.toml", folder, 2)
    assert "1 of 30 runs failed" in (tmp_path / "signoff_mc.log").read_text()


@pytest.mark.parametrize("case, passes", [("signoff_mc_27_of_30.csv", True), ("signoff_mc_26_of_30.csv", False)])
def test_signoff_sim_status_1_leaves_the_count_to_the_samples(monkeypatch, tmp_path, case, passes):
    # status 1 says a run was voided; the samples then decide
    stand_in(monkeypatch, tmp_path, 1, case)
    folder = tmp_path / "signoff_mc"
    assert proof.run_signoff_mc("signoff/nanobias.toml", folder, 2) == 1
    if passes:
        assert proof.mc_figures(folder)[1]["sigma_i_a_pct"] == 27
    else:
        with pytest.raises(proof.ProofError, match="26 of 30 samples gave i_a_na, fewer than 27"):
            proof.mc_figures(folder)


def test_earlier_samples_are_not_read_again(monkeypatch, tmp_path):
    # a signoff that writes nothing must not leave the last run's samples
    folder = lay_out("signoff_mc_good.csv", tmp_path / "signoff_mc")
    stand_in(monkeypatch, tmp_path, 0)
    proof.run_signoff_mc("signoff/nanobias.toml", folder, 2)
    with pytest.raises(proof.ProofError, match="cannot read"):
        proof.mc_figures(folder)


def test_missing_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(proof.ProofError, match="cannot run signoff sim"):
        proof.run_signoff_mc("signoff/nanobias.toml", tmp_path / "signoff_mc", 2)


# ----------------------------------------------------------------------------
# Through proof.main
# ----------------------------------------------------------------------------

def sweeps_as_predicted(monkeypatch):
    """Sweeps replaced by figures equal to the predictions, so that only the
    Monte Carlo rows can miss."""
    monkeypatch.setattr(proof, "sweep_cells", lambda *args: (None, None))

    def figures(design, targets, current, points):
        predicted = proof.predictions(design)
        return {(figure, corner): predicted[figure] for figure, corner, kind in proof.ROWS
                if kind not in ("sigma", "yield")}
    monkeypatch.setattr(proof, "figures_from", figures)
    monkeypatch.setattr(proof, "core_figures", lambda folders: {})
    monkeypatch.setattr(proof, "core_spread", lambda folder: (38.9, 25))
    monkeypatch.setattr(proof, "drawn_area", lambda gds: proof.design_file.load(
        ROOT / "design" / "nanobias.toml").prediction["area_um2"])


def run_main(tmp_path):
    build = tmp_path / "build"
    (build / "cells").mkdir(parents=True)
    for name in ("bmult_a", "bmult_b"):
        (build / "cells" / f"{name}.spice").write_text("")
    said = []
    status = proof.main(ROOT / "design" / "nanobias.toml", ROOT / "model" / "ekv_fit.toml",
                        ROOT / "design" / "targets.toml", build, ROOT / "tests" / "proof_misses.txt", 2, said.append)
    return status, said


def test_main_prints_the_samples_behind_each_row(monkeypatch, tmp_path):
    sweeps_as_predicted(monkeypatch)
    stand_in(monkeypatch, tmp_path, 0, "signoff_mc_27_of_30.csv")
    _, said = run_main(tmp_path)
    print("\n".join(said))
    assert said[0].startswith("proof: signoff sim at tt, 30 samples: sigma_i_a_pct from 27, sigma_i_b_pct from 30")
    sigma, mean = two_values(36.0, 44.0, 13, 14)
    row = next(line.split() for line in said if line.startswith("sigma_i_a_pct "))
    assert float(row[3]) == pytest.approx(100 * sigma / mean, rel=1e-3)


def test_main_fails_on_the_status_of_signoff_sim(monkeypatch, tmp_path):
    sweeps_as_predicted(monkeypatch)
    stand_in(monkeypatch, tmp_path, 2, "signoff_mc_good.csv")
    status, said = run_main(tmp_path)
    assert status == 1
    assert said == [said[0]] and said[0].startswith("proof: FAIL, signoff sim ended with status 2")


# ----------------------------------------------------------------------------
# The core's nominal runs
# ----------------------------------------------------------------------------

def core_runs(tmp_path, printed):
    """Run logs of the core benches as signoff sim leaves them; printed maps
    (corner, bench) to the lines of its log."""
    folders = {}
    for (corner, bench), lines in printed.items():
        folders[corner] = tmp_path / f"core_{corner}"
        run = folders[corner] / "spec" / bench / corner
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.log").write_text("\n".join(lines) + "\n")
    return folders


GOOD_CORE = {("tt", "core_dc"): ["iout_n_na = 99.03", "iout_p_na = 99.1", "startup_na = 0.2"],
             ("tt", "core_temp"): ["tc_n_ppm = -46.3", "tc_p_ppm = 45.9"],
             ("tt", "core_noise"): ["inoise_n_na = 0.61"],
             ("ff_hot", "core_dc"): ["iout_n_na = 105", "startup_na = 0.143"],
             ("ss_cold", "startup"): [f"tsettle_us = {v}" for v in (300, 310, 320, 330, 340, 350, 410, 360,
                                                                     420, 430, 440, 450, 460, 470, 480, 490)],
             ("tt", "line"): [f"line_pct_v = {v}" for v in (0.10, 0.12, 0.11, 0.09, 0.02, 0.018, 0.019, 0.03)],
             ("ff_hot", "line"): [f"line_pct_v = {v}" for v in (0.08, 0.07, 0.076, 0.075, 0.031, 0.04, 0.03, 0.032)]}


def test_core_figures_by_hand(tmp_path):
    found = proof.core_figures(core_runs(tmp_path, GOOD_CORE))
    assert found[("core_iout_na", "tt")] == found[("trim_core_iout_na", "tt")] == 99.03
    # the TC row judges the size of the slope, and IREFN's line is read, not IREFP's
    assert found[("core_tc_ppm", "tt")] == found[("trim_core_tc_ppm", "tt")] == 46.3
    assert found[("inoise_na", "tt")] == 0.61
    # the start-up current is the ff_hot run's, not the tt run's
    assert found[("startup_na", "ff_hot")] == 0.143
    # the top's figures: the slowest output of the start from 0 V, not of
    # the restart, the largest source and sink line
    assert found[("top_startup_us", "ss_cold")] == 410
    assert found[("line_src_pct_v", "tt")] == 0.12 and found[("line_snk_pct_v", "tt")] == 0.03
    assert found[("line_src_pct_v", "ff_hot")] == 0.08 and found[("line_snk_pct_v", "ff_hot")] == 0.04


@pytest.mark.parametrize("reverse", [False, True])
def test_core_figures_pick_the_largest_in_both_orders(tmp_path, reverse):
    printed = dict(GOOD_CORE)
    order = [0.05, 0.25, 0.1, 0.2]
    if reverse:
        order = order[::-1]
    printed[("tt", "line")] = [f"line_pct_v = {v}" for v in order + order[::-1]]
    found = proof.core_figures(core_runs(tmp_path, printed))
    assert found[("line_src_pct_v", "tt")] == found[("line_snk_pct_v", "tt")] == 0.25


@pytest.mark.parametrize("bench, name, count", [("startup", "tsettle_us", 15), ("startup", "tsettle_us", 17),
                                                ("startup", "tsettle_us", 8), ("line", "line_pct_v", 7),
                                                ("line", "line_pct_v", 9)])
def test_core_figures_need_each_value_of_each_output(tmp_path, bench, name, count):
    printed = dict(GOOD_CORE)
    corner = "ss_cold" if bench == "startup" else "tt"
    printed[(corner, bench)] = [f"{name} = {300 + k}" for k in range(count)]
    with pytest.raises(proof.ProofError, match=f"printed {count} values of {name}"):
        proof.core_figures(core_runs(tmp_path, printed))


@pytest.mark.parametrize("lines, message", [
    (["iout_p_na = 99.1"], "core_dc printed 0 values of iout_n_na"),
    (["iout_n_na = "], "iout_n_na is '', not a number"),
    (["iout_n_na = 9x9"], "iout_n_na is '9x9', not a number"),
    (["iout_n_na = 99", "iout_n_na = 98"], "core_dc printed 2 values of iout_n_na"),
])
def test_core_figures_refuse_a_missing_or_garbled_figure(tmp_path, lines, message):
    printed = dict(GOOD_CORE)
    printed[("tt", "core_dc")] = lines + ["startup_na = 0.2"]
    with pytest.raises(proof.ProofError, match=message):
        proof.core_figures(core_runs(tmp_path, printed))


def test_core_figures_refuse_a_missing_run(tmp_path):
    printed = {key: value for key, value in GOOD_CORE.items() if key[0] != "ff_hot"}
    folders = core_runs(tmp_path, printed)
    folders["ff_hot"] = tmp_path / "core_ff_hot"
    with pytest.raises(proof.ProofError, match="cannot read"):
        proof.core_figures(folders)


def test_nominal_signoff_sim_must_pass(monkeypatch, tmp_path):
    stand_in(monkeypatch, tmp_path, 1)
    with pytest.raises(proof.ProofError, match="signoff sim ended with status 1"):
        proof.run_signoff("signoff/nanobias.toml", tmp_path / "core_tt", ("core_dc",), "tt", 2)


def test_core_predictions_by_hand():
    design = proof.design_file.load(ROOT / "design" / "nanobias.toml")
    found = proof.predictions(design)
    assert found["core_iout_na"] == pytest.approx(design.prediction["i_core_na"] * design.prediction["output_ratio"])
    assert found["trim_core_iout_na"] == design.trim["i_out_na"]
    assert found["trim_core_tc_ppm"] == design.trim["tc_ppm_tt"]


def core_samples(tmp_path, values):
    """core_dc's sample logs, None for a voided sample that printed no figure."""
    folder = tmp_path / "core_mc"
    for sample, value in enumerate(values, 1):
        run = folder / "spec" / "core_dc" / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("iout_n_na = \n" if value is None else f"iout_n_na = {value}\n")
    return folder


def test_core_spread_by_hand(tmp_path):
    # 12 at 80 and 12 at 120 nA, six voided: mean 100, sample sigma sqrt(24 x 400 / 23)
    values = [80.0] * 12 + [120.0] * 12 + [None] * 6
    spread, counted = proof.core_spread(core_samples(tmp_path, values))
    assert counted == 24
    assert spread == pytest.approx(100 * math.sqrt(24 * 400 / 23) / 100, rel=1e-9)


def test_core_spread_refuses_too_few_samples(tmp_path):
    with pytest.raises(proof.ProofError, match="2 of 30 samples of core_dc gave iout_n_na"):
        proof.core_spread(core_samples(tmp_path, [90.0, 110.0] + [None] * 28))


def test_core_spread_refuses_a_missing_sample(tmp_path):
    with pytest.raises(proof.ProofError, match="cannot read"):
        proof.core_spread(core_samples(tmp_path, [100.0] * 29))


def test_drawn_area_by_hand(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("box")
    top.shapes(layout.layer(1, 0)).insert(db.Box(-1000, 2000, 119000, 52000))
    path = tmp_path / "box.gds"
    layout.write(str(path))
    # 120 x 50 um
    assert proof.drawn_area(path) == pytest.approx(6000.0)


def test_drawn_area_refuses_a_missing_gds(tmp_path):
    with pytest.raises(proof.ProofError, match="run make layout"):
        proof.drawn_area(tmp_path / "iref_top.gds")


def test_top_start_up_prediction_is_the_window_estimate():
    design = proof.design_file.load(ROOT / "design" / "nanobias.toml")
    assert proof.predictions(design)["top_startup_us"] == design.prediction["startup_us"]
