# ============================================================================
# test_ranking.py   model against ngspice ranking and the short screen
# ============================================================================

from collections import namedtuple
from dataclasses import replace

import numpy as np
import pytest
from scipy import stats

from conftest import ROOT
from truebias import pairing, search, targets as targets_file, weighting

TARGETS = ROOT / "design" / "targets.toml"

Stub = namedtuple("Stub", "label")


@pytest.fixture(scope="module")
def targets():
    return replace(targets_file.load_targets(TARGETS), gain_max=50.0, isupply_ua=10.0, units_max=64,
                   copy_max=1000)


# ----------------------------------------------------------------------------
# Spearman rank correlation
# ----------------------------------------------------------------------------

def test_spearman_by_hand():
    # two neighbours swapped twice in five: 1 - 6 x 4 / (5 x 24) = 0.8
    assert pairing.spearman([1, 2, 3, 4, 5], [2, 1, 4, 3, 5]) == 0.8
    assert pairing.spearman([10, 20, 30], [3, 2, 1]) == -1.0


@pytest.mark.parametrize("x, y", [
    ([1.0, 2.0, 2.0, 3.0, 7.0, 7.0, 7.0], [5.0, 1.0, 4.0, 4.0, 2.0, 9.0, 0.5]),
    ([0.3, 0.1, 0.2, 0.9, 0.5, 0.5], [40.0, 10.0, 10.0, 90.0, 60.0, 30.0]),
])
def test_spearman_with_ties_against_scipy(x, y):
    expected = stats.spearmanr(x, y).statistic
    assert pairing.spearman(x, y) == pytest.approx(expected, abs=1e-12)
    assert pairing.spearman(y, x) == pytest.approx(expected, abs=1e-12)


def test_average_ranks_share_tied_places():
    assert pairing.average_ranks(np.array([3.0, 1.0, 3.0, 2.0, 3.0])).tolist() == [4.0, 1.0, 4.0, 2.0, 4.0]


@pytest.mark.parametrize("x, y, message", [
    ([1.0, 2.0], [2.0, 1.0], "2 pairs"),
    ([1.0, 2.0, 3.0], [1.0, 2.0, 3.0, 4.0], "against"),
    ([1.0, np.nan, 3.0], [1.0, 2.0, 3.0], "not finite"),
    ([1.0, 2.0, 3.0], [1.0, np.inf, 3.0], "not finite"),
    ([4.0, 4.0, 4.0, 4.0], [1.0, 2.0, 3.0, 4.0], "constant"),
    ([1.0, 2.0, 3.0, 4.0], [7.0, 7.0, 7.0, 7.0], "constant"),
    (["1", "x", "3"], [1.0, 2.0, 3.0], "not numbers"),
    ([[1.0, 2.0, 3.0]], [1.0, 2.0, 3.0], "against"),
])
def test_spearman_refuses_what_it_cannot_rank(x, y, message):
    with pytest.raises(weighting.SizerError, match=message):
        pairing.spearman(x, y)


# ----------------------------------------------------------------------------
# Screen verdict
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rho, control_beats, kind", [
    (pairing.RANK_MIN - 1e-6, False, "full"),
    (pairing.RANK_MIN, False, "short"),
    (pairing.RANK_MIN + 1e-6, False, "short"),
    (1.0, True, "full"),
    (pairing.RANK_MIN - 1e-6, True, "full"),
    (-0.9, False, "full"),
])
def test_choose_screen_at_the_limit(rho, control_beats, kind):
    assert pairing.RANK_MIN == 0.8
    assert pairing.choose_screen(rho, control_beats) == kind


@pytest.mark.parametrize("rho, control_beats", [
    (float("nan"), False), (float("inf"), False), (1.5, False), ("0.9", False), (None, False),
    (True, False), (0.9, None), (0.9, "no"),
])
def test_choose_screen_refuses_garbled_input(rho, control_beats):
    with pytest.raises(weighting.SizerError):
        pairing.choose_screen(rho, control_beats)


def pair(a, b, worst, gain=2.0):
    return pairing.Pair(a, b, gain, 0.5, {c: worst for c in weighting.CORNERS}, worst, 1.0)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("control_tc, beats", [(10.0, True), (25.0, False)])
def test_control_pair_ahead_of_or_behind_the_chosen_one(reverse, control_tc, beats):
    # 0, 1 and 2 are the model's; 3 is a control
    best = np.array([True, True, True, False])
    ranked = [pair(0, 1, 20.0), pair(1, 2, 30.0), pair(0, 3, control_tc)]
    chosen, found = pairing.short_choice(ranked[::-1] if reverse else ranked, best)
    assert (chosen.a, chosen.b, found) == (0, 1, beats)


@pytest.mark.parametrize("reverse", [False, True])
def test_control_pair_of_equal_tc_and_lower_gain_comes_first(reverse):
    best = np.array([True, True, False])
    ranked = [pair(0, 1, 20.0, gain=3.0), pair(0, 2, 20.0, gain=2.5)]
    chosen, beats = pairing.short_choice(ranked[::-1] if reverse else ranked, best)
    assert (chosen.a, chosen.b, beats) == (0, 1, True)


def test_no_pair_of_the_model_leaves_no_choice():
    chosen, beats = pairing.short_choice([pair(0, 2, 20.0)], np.array([True, True, False]))
    assert chosen is None and beats


def test_rank_agreement_over_common_pairs_only():
    model = [pair(0, 1, 10.0), pair(0, 2, 20.0), pair(1, 2, 30.0), pair(2, 3, 40.0)]
    simulated = [pair(0, 1, 5.0), pair(1, 2, 6.0), pair(0, 2, 7.0), pair(1, 3, 1.0)]
    count, rho = pairing.rank_agreement(model, simulated)
    assert (count, rho) == (3, 0.5)
    with pytest.raises(weighting.SizerError, match="only 2 pairs"):
        pairing.rank_agreement(model, simulated[:2])


# ----------------------------------------------------------------------------
# Short list and control
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("others, drawn", [(0, 0), (1, 1), (10, 1), (11, 2), (20, 2), (21, 3)])
def test_control_is_a_tenth_rounded_up(others, drawn):
    usable = np.ones(others + 2, dtype=bool)
    best, control = search.short_list([pair(0, 1, 1.0)], usable, 1)
    assert np.flatnonzero(best).tolist() == [0, 1]
    assert int(control.sum()) == drawn
    assert not (best & control).any()


def test_control_draw_is_fixed_and_skips_unusable():
    usable = np.ones(40, dtype=bool)
    usable[5:15] = False
    pairs = [pair(0, 1, 1.0), pair(2, 3, 2.0), pair(20, 21, 3.0)]
    first = search.short_list(pairs, usable, 2)
    second = search.short_list(pairs, usable, 2)
    assert np.flatnonzero(first[0]).tolist() == [0, 1, 2, 3]
    assert (first[1] == second[1]).all() and int(first[1].sum()) == 3
    assert not (first[1] & ~usable).any()


# ----------------------------------------------------------------------------
# Short screen on stand-in currents
# ----------------------------------------------------------------------------
# Twelve stand-in subcircuits rise at 1000 to 2650 ppm/C and drift by DRIFT
# times their own figure of X from corner to corner, so a pair's worst
# corner grows with G x_A - (G - 1) x_B. The model's best three pairs give
# the subcircuits 0, 1, 2, 8, 10 and 11, and the draw adds subcircuit 5 as
# the control. Subcircuit 12 leaves the window and is never screened.

DRIFT = (0.0, 1.0, -1.0, 0.5, -0.5)
TC = 1000.0 + 150.0 * np.arange(12)
X = np.array([0.0, 30.0, -20.0, 50.0, 10.0, -40.0, 60.0, 25.0, -35.0, 45.0, -15.0, 70.0])
COUNT = 3


def stand_in(temps, drift):
    t = np.asarray(temps) - 27.0
    out = np.zeros((len(DRIFT), len(TC) + 1, len(temps)))
    for c, d in enumerate(DRIFT):
        for s in range(len(TC)):
            out[c, s] = (30e-9 - s * 1e-9) * (1.0 + (TC[s] + drift[s] * d) * 1e-6 * t)
    out[:, -1] = 2e-9
    return out


class Screen:
    """Stand-in for search.screen_all that serves the given ngspice table and
    records every mask it is asked to screen."""

    def __init__(self, table, fails=()):
        self.table = table
        self.fails = set(fails)
        self.masks = []

    def __call__(self, subs, mask, model, targets, units, folder, say=print):
        self.masks.append(mask.copy())
        current = np.where(mask[None, :, None], self.table, np.nan)
        passed = mask.copy()
        passed[list(self.fails)] = False
        return current, passed


def run_short(monkeypatch, targets, drift, fails=()):
    temps = np.asarray(targets.temps_c)
    model = stand_in(temps, X)
    usable = np.ones(len(TC) + 1, dtype=bool)
    usable[-1] = False
    model_pairs = pairing.rank_pairs(model, usable, targets, say=lambda line: None)
    fake = Screen(stand_in(temps, drift), fails)
    monkeypatch.setattr(search, "screen_all", fake)
    lines = []
    subs = [Stub(f"sub{s}") for s in range(len(TC) + 1)]
    simulated, passed, ranked, swept = search.screen_pairs(subs, usable, model_pairs, None, targets, None,
                                                           None, lines.append, COUNT)
    best, control = search.short_list(model_pairs, usable, COUNT)
    return dict(model_pairs=model_pairs, usable=usable, fake=fake, lines="\n".join(lines), ranked=ranked,
                swept=swept, short=best | control, best=best, control=control, simulated=simulated,
                passed=passed)


def printed_rho(lines):
    found = [float(line.rsplit(":", 1)[1]) for line in lines.splitlines() if "Spearman rank correlation" in line]
    assert found, lines
    return found


def test_stand_in_sets(monkeypatch, targets):
    run = run_short(monkeypatch, targets, X)
    assert np.flatnonzero(run["best"]).tolist() == [0, 1, 2, 8, 10, 11]
    assert np.flatnonzero(run["control"]).tolist() == [5]


def test_short_screen_stands_when_the_ranks_agree(monkeypatch, targets):
    run = run_short(monkeypatch, targets, X)
    assert len(run["fake"].masks) == 1
    assert (run["fake"].masks[0] == run["short"]).all() and (run["swept"] == run["short"]).all()
    assert "the short screen stands" in run["lines"]
    assert printed_rho(run["lines"]) == [1.0]
    assert (run["ranked"][0].a, run["ranked"][0].b) == (run["model_pairs"][0].a, run["model_pairs"][0].b)


def check_full(run, targets):
    masks = run["fake"].masks
    assert len(masks) == 2
    assert (masks[0] == run["short"]).all()
    assert (masks[1] == (run["usable"] & ~run["short"])).all()
    assert (run["swept"] == run["usable"]).all()
    # the merged screens rank exactly as one full screen
    table = np.where(run["usable"][None, :, None], run["fake"].table, np.nan)
    whole = pairing.rank_pairs(table, run["usable"], targets, say=lambda line: None)
    assert [(p.a, p.b, p.worst) for p in run["ranked"]] == [(p.a, p.b, p.worst) for p in whole]
    assert len(printed_rho(run["lines"])) == 2


def test_control_pair_ahead_falls_back_to_the_full_screen(monkeypatch, targets):
    # subcircuit 5 without drift pairs with the drift-free subcircuit 0 at
    # about 0 ppm/C, ahead of the model's own 1 and 11, while the ranks still
    # agree to 0.886
    drift = X.copy()
    drift[5] = 0.0
    run = run_short(monkeypatch, targets, drift)
    assert printed_rho(run["lines"])[0] >= pairing.RANK_MIN
    assert "control pair sub0 and sub5" in run["lines"] and "beats sub1 and sub11" in run["lines"]
    check_full(run, targets)
    assert (run["ranked"][0].a, run["ranked"][0].b) == (0, 5)


def test_ranks_apart_fall_back_to_the_full_screen(monkeypatch, targets):
    drift = X.copy()
    drift[[1, 11, 2, 8]] = X[[8, 2, 11, 1]]
    run = run_short(monkeypatch, targets, drift)
    assert printed_rho(run["lines"])[0] < pairing.RANK_MIN
    assert "below 0.8" in run["lines"] and "control pair" not in run["lines"]
    check_full(run, targets)


@pytest.mark.parametrize("drift_5, drift_10, rho, full", [
    (-60.0, 75.0, 0.7987, True),
    (20.0, -25.0, 0.8, False),
    (-55.0, 75.0, 0.8013, False),
])
def test_short_screen_at_the_rank_limit(monkeypatch, targets, drift_5, drift_10, rho, full):
    # 21 screened pairs: the steps of rho next to 0.8 are 0.0013
    drift = X.copy()
    drift[5], drift[10] = drift_5, drift_10
    run = run_short(monkeypatch, targets, drift)
    assert printed_rho(run["lines"])[0] == pytest.approx(rho, abs=1e-4)
    assert (len(run["fake"].masks) == 2) == full
    assert ("the short screen stands" in run["lines"]) != full
    if full:
        check_full(run, targets)


def test_short_screen_that_cannot_be_ranked_falls_back(monkeypatch, targets):
    # only 1 and 11 keep the working state in the short screen
    fails = [0, 2, 5, 8, 10]
    run = run_short(monkeypatch, targets, X, fails)
    assert "cannot be judged" in run["lines"]
    assert len(run["fake"].masks) == 2 and (run["swept"] == run["usable"]).all()
    assert not run["passed"][fails].any()


def test_full_screen_without_a_rank_correlation_fails(monkeypatch, targets):
    # two subcircuits keep the working state, which leaves a single pair
    with pytest.raises(weighting.SizerError, match="pairs are ranked both"):
        run_short(monkeypatch, targets, X, [s for s in range(len(TC)) if s not in (1, 11)])
