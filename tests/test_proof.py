# ============================================================================
# test_proof.py   verdicts, listed misses and inputs of make proof
# ============================================================================

import math
import shutil
import subprocess
import tomllib

import numpy as np
import pytest

from conftest import CASES, ROOT
from truebias import design as design_file, ekv, proof, targets as targets_file

FIXTURES = ROOT / "tests" / "fixtures"
TARGETS = ROOT / "design" / "targets.toml"
DESIGN = ROOT / "design" / "nanobias.toml"


def row(figure="i_a_na", corner="tt", kind="current", predicted=30.0, simulated=30.0):
    return proof.verdict(figure, corner, kind, predicted, simulated)


# ----------------------------------------------------------------------------
# Verdicts, a case on each side of every tolerance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, limit", [("current", 0.15), ("gm", 0.15), ("tc", 0.25), ("line", 0.30),
                                         ("trim_current", 0.02)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step, miss", [(-0.001, False), (0.001, True)])
def test_relative_tolerance_edges(kind, limit, sign, step, miss):
    simulated = 40.0
    predicted = simulated * (1 + sign * (limit + step))
    found = row(kind=kind, predicted=predicted, simulated=simulated)
    assert found.miss == miss
    assert found.error == pytest.approx(sign * (limit + step))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("kind, gap, miss", [("weighted", 149.9, False), ("weighted", 150.1, True),
                                             ("trim_tc", 9.9, False), ("trim_tc", 10.1, True)])
def test_ppm_tolerance_edges(sign, kind, gap, miss):
    found = row("tc_ppm_ss", "ss", kind, predicted=60.0 + sign * gap, simulated=60.0)
    assert found.miss == miss
    assert found.error == pytest.approx(sign * gap)
    assert found.tolerance.endswith("ppm/C")


def test_swapped_sign_of_a_tc_misses():
    assert row("tc_a_ppm", kind="tc", predicted=1700.0, simulated=-1700.0).miss
    assert row("tc_a_ppm", kind="tc", predicted=-1700.0, simulated=1700.0).miss


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_two_in_a_current_misses(factor):
    assert row(predicted=43.4 * factor, simulated=43.4).miss


@pytest.mark.parametrize("predicted, simulated", [(float("nan"), 1.0), (1.0, float("inf")), (1.0, 0.0), (None, 1.0)])
def test_unusable_figures_fail(predicted, simulated):
    with pytest.raises(proof.ProofError):
        row(predicted=predicted, simulated=simulated)


# ----------------------------------------------------------------------------
# Whole table
# ----------------------------------------------------------------------------

def full(value=10.0):
    prediction = {figure: value for figure, _, _ in proof.ROWS}
    simulated = {(figure, corner): value for figure, corner, _ in proof.ROWS}
    return prediction, simulated


def test_every_row_is_judged():
    prediction, simulated = full()
    rows = proof.judge(prediction, simulated)
    assert [(r.figure, r.corner) for r in rows] == [(f, c) for f, c, _ in proof.ROWS]
    assert not any(r.miss for r in rows)


def test_missing_prediction_fails():
    prediction, simulated = full()
    del prediction["gm_m2_us"]
    with pytest.raises(proof.ProofError, match="no prediction gm_m2_us"):
        proof.judge(prediction, simulated)


def test_trim_figures_join_the_predictions():
    design = design_file.load(DESIGN)
    found = proof.predictions(design)
    assert found["trim_i_core_na"] == design.trim["i_core_na"]
    assert found["trim_tc_ppm_sf"] == design.trim["tc_ppm_sf"]
    assert found["i_core_na"] == design.prediction["i_core_na"]
    assert {figure for figure, _, _ in proof.ROWS} <= set(found)


def test_design_without_trim_figures_fails():
    design = design_file.load(DESIGN)
    del design.trim["tc_ppm_fs"]
    with pytest.raises(proof.ProofError, match=r"\[trim\] has no tc_ppm_fs"):
        proof.predictions(design)


def test_missing_simulated_figure_fails():
    prediction, simulated = full()
    del simulated[("tc_ppm_sf", "sf")]
    with pytest.raises(proof.ProofError, match="no tc_ppm_sf at sf"):
        proof.judge(prediction, simulated)


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

def listing(tmp_path, text):
    path = tmp_path / "misses.txt"
    path.write_text(text)
    return proof.read_misses(path)


def test_listed_miss_holds_at_its_error(tmp_path):
    listed = listing(tmp_path, "i_a_na tt | -23.3 % | model\ntc_ppm_tt tt | +4691 ppm/C | model\n")
    rows = [row(predicted=33.3, simulated=43.4), row("tc_ppm_tt", kind="weighted", predicted=4719.0,
                                                        simulated=28.0)]
    assert proof.compare(rows, listed) == ([], [])


@pytest.mark.parametrize("simulated, moved", [(43.4 * 1.00, False), (47.5, True)])
def test_listed_miss_that_moves_past_its_tolerance_fails(tmp_path, simulated, moved):
    # listed at -23.3 %; 33.3 against 47.5 nA is -29.9 %, still inside 15 points
    listed = listing(tmp_path, "i_a_na tt | -23.3 % | model\n")
    found = row(predicted=33.3 if not moved else 33.3 * 0.5, simulated=simulated)
    unlisted, stale = proof.compare([found], listed)
    assert (unlisted == ["i_a_na tt"]) == moved and stale == []


# a % row listed at -40 % and a ppm/C row listed at +4691 ppm/C, moved by the
# limit less or more 0.1 point either way; every moved figure still misses
@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("step, moved", [(-0.1, False), (0.1, True)])
def test_listed_percent_miss_moved_by_its_limit(tmp_path, direction, step, moved):
    listed = listing(tmp_path, "i_a_na tt | -40.0 % | model\n")
    error = -0.40 + direction * (0.15 + step / 100)
    found = row(predicted=40.0 * (1 + error), simulated=40.0)
    assert found.miss
    assert proof.compare([found], listed) == ((["i_a_na tt"] if moved else []), [])


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("step, moved", [(-0.1, False), (0.1, True)])
def test_listed_ppm_miss_moved_by_its_limit(tmp_path, direction, step, moved):
    listed = listing(tmp_path, "tc_ppm_tt tt | +4691 ppm/C | model\n")
    error = 4691.0 + direction * (150.0 + step)
    found = row("tc_ppm_tt", kind="weighted", predicted=28.5 + error, simulated=28.5)
    assert found.miss
    assert proof.compare([found], listed) == ((["tc_ppm_tt tt"] if moved else []), [])


@pytest.mark.parametrize("text, figure, kind, predicted, simulated", [
    ("i_a_na tt | -40.0 % | model\n", "i_a_na", "current", 56.0, 40.0),
    ("tc_ppm_tt tt | +4691 ppm/C | model\n", "tc_ppm_tt", "weighted", 28.5 - 4691.0, 28.5),
])
def test_listed_miss_with_its_sign_flipped_fails(tmp_path, text, figure, kind, predicted, simulated):
    # +40 % against a listed -40 %, and -4691 against +4691 ppm/C
    found = row(figure, kind=kind, predicted=predicted, simulated=simulated)
    assert found.miss
    assert proof.compare([found], listing(tmp_path, text)) == ([f"{figure} tt"], [])


def test_listed_miss_that_no_longer_misses_fails(tmp_path):
    listed = listing(tmp_path, "i_a_na tt | -23.3 % | model\n")
    assert proof.compare([row(predicted=43.0, simulated=43.4)], listed) == ([], ["i_a_na tt"])


def test_unlisted_miss_fails(tmp_path):
    listed = listing(tmp_path, "# nothing listed\n")
    assert proof.compare([row(predicted=20.0, simulated=43.4)], listed) == (["i_a_na tt"], [])


@pytest.mark.parametrize("text, words", [
    ("i_a_na tt | -23.3 %\n", "expected 'figure corner | error | reason'"),
    ("i_a_na ss | -23.3 % | model\n", "no figure and corner of the proof"),
    ("i_a_na tt | -23.3 ppm/C | model\n", "must be a number in %"),
    ("tc_ppm_tt tt | +4691 % | model\n", "must be a number in ppm/C"),
    ("i_a_na tt | about -23 % | model\n", "is not a number"),
    ("i_a_na tt | -23.3 % | model\ni_a_na tt | -23.3 % | again\n", "listed twice"),
])
def test_garbled_listing_fails(tmp_path, text, words):
    with pytest.raises(proof.ProofError, match=words):
        listing(tmp_path, text)


def test_absent_listing_fails(tmp_path):
    with pytest.raises(proof.ProofError, match="cannot read"):
        proof.read_misses(tmp_path / "absent.txt")


def test_committed_listing_reads():
    listed = proof.read_misses(ROOT / "tests" / "proof_misses.txt")
    assert set(listed) <= {f"{f} {c}" for f, c, _ in proof.ROWS}


# ----------------------------------------------------------------------------
# Simulation output
# ----------------------------------------------------------------------------

def test_supply_sweep_reads():
    data = proof.read_sweep(FIXTURES / "proof_supply_up.txt", proof.SUPPLY_UP)
    assert data.shape == (len(proof.SUPPLY_UP), 2)
    assert np.all(data[:, 1] < 0)


@pytest.mark.parametrize("case", ["proof_supply_truncated.txt", "proof_supply_garbled.txt",
                                  "proof_supply_nan.txt", "proof_supply_absent.txt"])
def test_damaged_supply_sweep_fails(case):
    with pytest.raises(proof.ProofError):
        proof.read_sweep(CASES / case, proof.SUPPLY_UP)


def test_supply_sweep_on_another_grid_fails():
    with pytest.raises(proof.ProofError, match="rows of 2 numbers"):
        proof.read_sweep(FIXTURES / "proof_supply_up.txt", proof.SUPPLY_DOWN)


@pytest.mark.parametrize("patch, target", [("template_ratios_swapped.patch", "truebias/render.py"),
                                           ("trim_beta_short.patch", "design/nanobias.toml")])
def test_fault_patch_applies(tmp_path, patch, target):
    # signoff applies it to a copy of the project; a stale patch is no fault
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    (tmp_path / target).parent.mkdir()
    shutil.copyfile(ROOT / target, tmp_path / target)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(ROOT / "tests" / "faults" / patch)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Working state of the proof's sweeps
# ----------------------------------------------------------------------------

def standin_sweeps(targets, design):
    """Stand-in currents, V_DS5 and gate of M6 of shape (corners, cells,
    temps): 40 nA, V_DS5 at 1.4 U_T ln(K2/K1) and the gate at 1.2 V."""
    temps = np.asarray(targets.temps_c)
    shape = (len(proof.CORNERS), 2, len(temps))
    ratios = [design.cells[name].ratio for name in ("bmult_a", "bmult_b")]
    ut = ekv.thermal_voltage(temps)
    vds5 = np.stack([np.broadcast_to(1.4 * ut * math.log(r), shape[::2]) for r in ratios], axis=1)
    return np.full(shape, 40e-9), vds5.copy(), np.full(shape, 1.2)


def swept(monkeypatch, tmp_path, damage=None):
    """proof.sweep_cells on stand-in sweeps, damaged at one point if asked."""
    targets = targets_file.load_targets(TARGETS)
    design = design_file.load(DESIGN)
    model = targets_file.load_model(ROOT / "model" / "ekv_fit.toml")
    current, vds5, vg5 = standin_sweeps(targets, design)
    if damage:
        damage(current, vds5, vg5)
    monkeypatch.setattr(proof.screen, "sweep", lambda *args, **kwargs: (current, vds5, vg5))
    monkeypatch.setattr(proof, "run_point", lambda job: ({"gm_m1": 1e-6, "gm_m2": 1e-6}, None, None))
    netlists = {"bmult_a": "", "bmult_b": ""}
    return proof.sweep_cells(design, netlists, model, targets, tmp_path, 1)


def test_standin_sweeps_keep_the_working_state(monkeypatch, tmp_path):
    current, points = swept(monkeypatch, tmp_path)
    assert current.shape[:2] == (len(proof.CORNERS), 2)
    assert len(points) == 2


# corner index, cell index, temperature index (0 is -20 C, -1 is 80 C)
def scale_vds5(factor, c, cell, t):
    def damage(current, vds5, vg5):
        vds5[c, cell, t] *= factor / 1.4
    return damage


def set_gate(value, c, cell, t):
    def damage(current, vds5, vg5):
        vg5[c, cell, t] = value
    return damage


def set_current(value, c, cell, t):
    def damage(current, vds5, vg5):
        current[c, cell, t] = value
    return damage


# each damage sits at one corner and one temperature only: V_DS5 at 2.01 and
# 0.99 U_T ln(K2/K1), the gate of M6 at 2.01 V against 3.0 V - 1 V, and
# 0.99 nA against the 1 nA floor
@pytest.mark.parametrize("damage, cell", [
    (scale_vds5(2.01, 1, 0, 0), "bmult_a"),     # ss, -20 C
    (scale_vds5(0.99, 4, 1, -1), "bmult_b"),    # fs, 80 C
    (scale_vds5(2.01, 3, 1, -1), "bmult_b"),    # sf, 80 C
    (set_gate(2.01, 2, 0, -1), "bmult_a"),      # ff, 80 C
    (set_gate(2.01, 4, 1, 0), "bmult_b"),       # fs, -20 C
    (set_current(0.99e-9, 1, 1, 0), "bmult_b"), # ss, -20 C
    (set_current(0.99e-9, 3, 0, -1), "bmult_a"),  # sf, 80 C
])
def test_one_point_out_of_the_window_fails_the_proof(monkeypatch, tmp_path, damage, cell):
    with pytest.raises(proof.ProofError, match=f"{cell} leaves the working state in the proof's sweeps"):
        swept(monkeypatch, tmp_path, damage)


@pytest.mark.parametrize("damage", [scale_vds5(1.99, 1, 0, 0), scale_vds5(1.01, 4, 1, -1),
                                    set_gate(1.99, 2, 0, -1), set_current(1.01e-9, 1, 1, 0)])
def test_one_point_just_inside_the_window_passes(monkeypatch, tmp_path, damage):
    swept(monkeypatch, tmp_path, damage)


def test_fault_of_the_swapped_ratios_names_the_window_check():
    # the fault must be caught by the check it is aimed at, not by a later one
    faults = tomllib.loads((ROOT / "signoff" / "nanobias.toml").read_text())["fault"]
    entry = next(fault for fault in faults if fault["name"] == "template_ratios_swapped")
    assert entry["says"] == "leaves the working state in the proof's sweeps"


# ----------------------------------------------------------------------------
# Figures of the proof against hand figures
# ----------------------------------------------------------------------------

# I_A is 40 nA and I_B 45 nA at 27 C at every corner, each a line in T with
# a TC of its own at each corner, and each a line in VDD at tt
TC_A = {"tt": 1500.0, "ss": 1600.0, "ff": 1400.0, "sf": 1700.0, "fs": 1300.0}
TC_B = {"tt": 2000.0, "ss": 2300.0, "ff": 1900.0, "sf": 2100.0, "fs": 1800.0}


def hand_design():
    design = design_file.load(DESIGN)
    design.prediction = {"weight_a": 26 / 14, "weight_b": 20 / 14}
    design.trim = {"mirror_units": 14, "alpha_units": 22, "beta_units": 17}
    return design


def hand_sweeps(temps):
    current = np.zeros((len(proof.CORNERS), 2, len(temps)))
    for c, corner in enumerate(proof.CORNERS):
        current[c, 0] = 40e-9 * (1 + TC_A[corner] * 1e-6 * (temps - 27))
        current[c, 1] = 45e-9 * (1 + TC_B[corner] * 1e-6 * (temps - 27))
    supply = np.round(np.arange(3.0, 3.605, 0.01), 2)
    points = [({"gm_m1": 0.9e-6, "gm_m2": 1.2e-6}, supply, 40e-9 * (1 + 0.01 * (supply - 3.3))),
              ({"gm_m1": 0.5e-6, "gm_m2": 0.7e-6}, supply, 45e-9 * (1 + 0.005 * (supply - 3.3)))]
    return current, points


def test_figures_against_hand_figures():
    targets = targets_file.load_targets(TARGETS)
    temps = np.asarray(targets.temps_c)
    current, points = hand_sweeps(temps)
    found = proof.figures_from(hand_design(), targets, current, points)

    assert found[("i_a_na", "tt")] == pytest.approx(40.0, rel=1e-9)
    assert found[("i_b_na", "tt")] == pytest.approx(45.0, rel=1e-9)
    # 26/14 x 40 - 20/14 x 45 = 10 nA, and 22/14 x 40 - 17/14 x 45 = 115/14 nA
    assert found[("i_core_na", "tt")] == pytest.approx(10.0, rel=1e-9)
    assert found[("trim_i_core_na", "tt")] == pytest.approx(115 / 14, rel=1e-9)
    # gm of M1 and M2 of bmult_a, as the operating point gives them
    assert found[("gm_m1_us", "tt")] == pytest.approx(0.9, rel=1e-9)
    assert found[("gm_m2_us", "tt")] == pytest.approx(1.2, rel=1e-9)
    # a line's box TC is its slope
    assert found[("tc_a_ppm", "tt")] == pytest.approx(1500.0, rel=1e-9)
    assert found[("tc_b_ppm", "tt")] == pytest.approx(2000.0, rel=1e-9)
    # TC_B - TC_A, B the steeper: a swapped difference would be -500
    assert found[("tc_diff_ppm", "tt")] == pytest.approx(500.0, rel=1e-9)
    # tt: (26 x 40 x 1500 - 20 x 45 x 2000) / 14 / 10 nA = -1714.3 ppm/C, and with
    # the trim (22 x 40 x 1500 - 17 x 45 x 2000) / 115 = -1826.1 ppm/C
    assert found[("tc_ppm_tt", "tt")] == pytest.approx(240000 / 140, rel=1e-9)
    assert found[("trim_tc_ppm_tt", "tt")] == pytest.approx(210000 / 115, rel=1e-9)
    # ss: (26 x 40 x 1600 - 20 x 45 x 2300) / 140 = -2900 ppm/C
    assert found[("tc_ppm_ss", "ss")] == pytest.approx(2900.0, rel=1e-9)
    # fs: (26 x 40 x 1300 - 20 x 45 x 1800) / 140 = 1914.3 ppm/C
    assert found[("tc_ppm_fs", "fs")] == pytest.approx(268000 / 140, rel=1e-9)
    # line: 26/14 x 40 x 1 % - 20/14 x 45 x 0.5 % = 0.42143 nA/V on 10 nA
    assert found[("line_pct_v", "tt")] == pytest.approx(590 / 140, rel=1e-6)


@pytest.mark.parametrize("weights", ["prediction", "trim"])
def test_weighted_output_below_zero_at_one_point_fails(weights):
    # B raised at ss and 80 C alone, so that one set of weights takes the
    # output through zero there: 26/14 x 40 and 22/14 x 40 nA against 20/14
    # and 17/14 of B
    targets = targets_file.load_targets(TARGETS)
    temps = np.asarray(targets.temps_c)
    current, points = hand_sweeps(temps)
    design = hand_design()
    if weights == "prediction":
        wa, wb = 26 / 14, 20 / 14
    else:
        design.prediction = {"weight_a": 1.0, "weight_b": 0.1}
        wa, wb = 22 / 14, 17 / 14
    current[1, 1, -1] = current[1, 0, -1] * wa / wb * 1.001
    with pytest.raises(proof.ProofError, match="is not positive at ss"):
        proof.figures_from(design, targets, current, points)


# ----------------------------------------------------------------------------
# Yield row
# ----------------------------------------------------------------------------

def test_binomial_spread_by_hand():
    # 50 % of 30 dies: 2 x sqrt(0.25 / 30) = 18.3 points; 0 % is held at one die
    assert proof.binomial_spread(50.0, 30) == pytest.approx(200 * math.sqrt(0.25 / 30), rel=1e-12)
    assert proof.binomial_spread(0.0, 30) == pytest.approx(200 * math.sqrt((1 / 30) * (29 / 30) / 30), rel=1e-12)
    assert proof.binomial_spread(100.0, 30) == pytest.approx(proof.binomial_spread(0.0, 30), rel=1e-12)


@pytest.mark.parametrize("simulated, miss", [(50.0 + 18.2, False), (50.0 + 18.4, True),
                                             (50.0 - 18.2, False), (50.0 - 18.4, True)])
def test_yield_row_just_inside_and_just_past(simulated, miss):
    row = proof.verdict("yield_pct", "tt", "yield", 50.0, simulated)
    assert row.miss == miss
    assert row.tolerance == "18.3 points"


def test_listed_yield_miss_reads_points(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("yield_pct tt | -15.0 points | reason\n")
    assert proof.read_misses(path)["yield_pct tt"][0] == pytest.approx(-15.0)
    path.write_text("yield_pct tt | -15.0 % | reason\n")
    with pytest.raises(proof.ProofError, match="must be a number in points"):
        proof.read_misses(path)
