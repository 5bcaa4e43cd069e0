# ============================================================================
# test_proof.py   verdicts, listed misses and inputs of make proof
# ============================================================================

import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT
from truebias import proof

FIXTURES = ROOT / "tests" / "fixtures"


def row(figure="i_a_na", corner="tt", kind="current", predicted=30.0, simulated=30.0):
    return proof.verdict(figure, corner, kind, predicted, simulated)


# ----------------------------------------------------------------------------
# Verdicts, a case on each side of every tolerance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, limit", [("current", 0.15), ("gm", 0.15), ("tc", 0.25), ("line", 0.30)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step, miss", [(-0.001, False), (0.001, True)])
def test_relative_tolerance_edges(kind, limit, sign, step, miss):
    simulated = 40.0
    predicted = simulated * (1 + sign * (limit + step))
    found = row(kind=kind, predicted=predicted, simulated=simulated)
    assert found.miss == miss
    assert found.error == pytest.approx(sign * (limit + step))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("gap, miss", [(149.9, False), (150.1, True)])
def test_weighted_tc_tolerance_edges(sign, gap, miss):
    found = row("tc_ppm_ss", "ss", "weighted", predicted=60.0 + sign * gap, simulated=60.0)
    assert found.miss == miss
    assert found.error == pytest.approx(sign * gap)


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


def test_fault_patch_applies_to_the_renderer(tmp_path):
    # signoff applies it to a copy of the project; a stale patch is no fault
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    (tmp_path / "truebias").mkdir()
    shutil.copyfile(ROOT / "truebias" / "render.py", tmp_path / "truebias" / "render.py")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i",
                             str(ROOT / "tests" / "faults" / "template_ratios_swapped.patch")],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
