# ============================================================================
# test_mismatch.py   device offsets, loop sensitivities and sampled dies
# ============================================================================

import math

import numpy as np
import pytest

from conftest import ROOT
from truebias import design as design_file, loop, mismatch, proof, targets as targets_file, weighting

TEMPS = np.array([-20.0, 0.0, 27.0, 50.0, 80.0])
COEFFICIENTS = {loop.NMOS: (0.007, 0.005), loop.PMOS: (0.0045, 0.004)}


@pytest.fixture(scope="module")
def model():
    return targets_file.load_model(ROOT / "model" / "ekv_fit.toml")


@pytest.fixture(scope="module")
def cell_a():
    design = design_file.load(ROOT / "design" / "nanobias.toml")
    return design, proof.subcircuit_of(design.cells["bmult_a"])


# ----------------------------------------------------------------------------
# Sensitivities against hand figures and a direct solve
# ----------------------------------------------------------------------------

def test_threshold_of_m1_by_hand(model, cell_a):
    # in weak inversion I goes as V_DS5 squared, and an offset of M1 adds to V_DS5
    design, sub = cell_a
    w = design.units["nmos"].w
    nominal, sens = mismatch.sensitivities(model, "tt", sub, TEMPS, w, 14, design.units["pmos"].w)
    found = loop.Batch(model, "tt", [sub], TEMPS, w).solve()
    hand = 2.0 / found.vds5[0]
    assert sens["m1"][0] == pytest.approx(hand, rel=0.15)
    # M1 and M2 share the gate, so their thresholds act with opposite signs
    assert sens["m2"][0] == pytest.approx(-sens["m1"][0], rel=1e-6)
    # MP2 feeds both other branches
    assert sens["mp2"][1] == pytest.approx(-(sens["mp1"][1] + sens["mp3"][1]), rel=1e-9)


@pytest.mark.parametrize("order", [("dvt1", "b5"), ("b5", "dvt1")])
def test_linear_model_against_a_direct_solve(model, cell_a, order):
    # two devices of unequal sensitivity: 1 mV on M1 moves I by about 4 %, 1 % on M5 by about 3 %
    design, sub = cell_a
    w = design.units["nmos"].w
    nominal, sens = mismatch.sensitivities(model, "tt", sub, TEMPS, w, 14, design.units["pmos"].w)
    steps = {"dvt1": 1e-3, "b5": 0.01}
    offsets = {name: steps[name] for name in order}
    direct = loop.Batch(model, "tt", [sub], TEMPS, w).offset(**offsets).solve().current[0]
    linear = nominal * (1 + sens["m1"][0] * 1e-3 + sens["m5"][1] * 0.01)
    assert np.all(np.abs(sens["m1"][0] * 1e-3) > 1.2 * np.abs(sens["m5"][1] * 0.01))
    assert linear == pytest.approx(direct, rel=0.003)


# ----------------------------------------------------------------------------
# Sampled dies
# ----------------------------------------------------------------------------

def stand_in(sens_a, sens_b, sigma_a, sigma_b):
    """Two flat cells of one device each, with their offsets and sensitivities."""
    nominal_a = 40e-9 * (1 + 2000e-6 * (TEMPS - 27))
    nominal_b = 40e-9 * (1 + 2500e-6 * (TEMPS - 27))
    params_a = [mismatch.Parameter("a.m1.vt", "m1", "vt", sigma_a), mismatch.Parameter("a.mp2.vt", "mp2", "vt", 0.0),
                mismatch.Parameter("a.mp2.beta", "mp2", "beta", 0.0)]
    params_b = [mismatch.Parameter("b.m1.vt", "m1", "vt", sigma_b), mismatch.Parameter("b.mp2.vt", "mp2", "vt", 0.0),
                mismatch.Parameter("b.mp2.beta", "mp2", "beta", 0.0)]
    zero = np.zeros_like(TEMPS)
    sa = {"m1": (sens_a, zero), "mp2": (zero, zero)}
    sb = {"m1": (sens_b, zero), "mp2": (zero, zero)}
    weights = [mismatch.Parameter(n, n.split(".")[0], n.split(".")[1], 0.0)
               for n in ("alpha.vt", "alpha.beta", "beta.vt", "beta.beta")]
    return nominal_a, nominal_b, sa, sb, params_a, params_b, weights


def test_sample_does_not_depend_on_the_order_of_the_offsets():
    nominal_a, nominal_b, sa, sb, pa, pb, weights = stand_in(np.full(5, 40.0), np.full(5, 10.0), 2e-3, 1e-3)
    gm = np.full(5, 25.0)
    one = mismatch.sample(nominal_a, nominal_b, sa, sb, (5.0, 4.0), pa, pb, weights, gm, gm, dies=500)
    two = mismatch.sample(nominal_a, nominal_b, sa, sb, (5.0, 4.0), pa[::-1], pb[::-1], weights[::-1], gm, gm,
                          dies=500)
    assert np.array_equal(one, two)


def test_sampled_spread_by_hand():
    # an offset that scales cell A alone by 1 + 40 x 2 mV = 8 % a sigma gives the
    # output 5 x 40 / (5 x 40 - 4 x 40) = 5 times that at 27 C
    nominal_a, nominal_b, sa, sb, pa, pb, weights = stand_in(np.full(5, 40.0), np.zeros(5), 2e-3, 0.0)
    gm = np.zeros(5)
    out = mismatch.sample(nominal_a, nominal_b, sa, sb, (5.0, 4.0), pa, pb, weights, gm, gm, dies=20000)
    assert np.std(out[:, 2]) / np.mean(out[:, 2]) == pytest.approx(5 * 0.08, rel=0.03)


def flat_mirror(name, target, sigma_vt, sigma_beta, gm_per_id):
    params = [mismatch.Parameter(f"{name}.{part}.{kind}", f"{name}.{part}", kind, sigma)
              for part in ("diode", "copy") for kind, sigma in (("vt", sigma_vt), ("beta", sigma_beta))]
    return mismatch.Mirror(name, params, gm_per_id, target)


@pytest.mark.parametrize("target, gain", [("out", 1.0), ("b", 4.0)])
def test_core_mirror_spread_by_hand(target, gain):
    # cells without offsets; a mirror with 1 mV and 0.5 % a device at gm / I
    # of 10 /V moves its ratio by sqrt(2) x sqrt((10 x 1 mV)^2 + 0.5 %^2),
    # 1.58 %, which the output carries once and the beta branch 4 times
    nominal_a, nominal_b, sa, sb, pa, pb, weights = stand_in(np.zeros(5), np.zeros(5), 0.0, 0.0)
    gm = np.zeros(5)
    mirror = flat_mirror("m", target, 1e-3, 0.005, 10.0)
    out = mismatch.sample(nominal_a, nominal_b, sa, sb, (5.0, 4.0), pa, pb, weights, gm, gm, dies=20000,
                          mirrors=[mirror])
    ratio = math.sqrt(2) * math.hypot(10.0 * 1e-3, 0.005)
    assert np.std(out[:, 2]) / np.mean(out[:, 2]) == pytest.approx(gain * ratio, rel=0.03)


@pytest.mark.parametrize("slope, spread", [(-25.0, 0.0), (25.0, 4 * 2 * 25.0 * 1e-3)])
def test_beta_copy_follows_the_threshold_of_mp2(slope, spread):
    # the beta copy shares the gate of MP2, so it carries I_B (1 + gm / I x VT_MP2):
    # at gm / I of 25 /V, a cell current that falls 25 /V with MP2's threshold leaves
    # the copy still, and one that rises 25 /V moves it 2 x 25 x 1 mV, 4 times on the output
    nominal_a, nominal_b, sa, sb, pa, pb, weights = stand_in(np.zeros(5), np.zeros(5), 0.0, 0.0)
    pb[1] = mismatch.Parameter("b.mp2.vt", "mp2", "vt", 1e-3)
    sb["mp2"] = (np.full(5, slope), np.zeros(5))
    gm = np.full(5, 25.0)
    out = mismatch.sample(nominal_a, nominal_b, sa, sb, (5.0, 4.0), pa, pb, weights, gm, gm, dies=20000)
    assert np.std(out[:, 2]) / np.mean(out[:, 2]) == pytest.approx(spread, abs=0.01)


def test_core_mirror_with_an_unknown_target_is_refused():
    with pytest.raises(weighting.SizerError, match="scales 'a'"):
        mismatch.core_mirror({"sg13_hv_nmos": (7e-3, 0.005)}, "m", "nmos", 0.5, 10.0, (1, 2), (6, 2), 8.0, "a")


def test_core_mirror_offsets_of_a_stack_by_hand():
    # a diode of 1 x 2 units of 0.5 x 10 um: A_VT / sqrt(10 um2); the copy of 6 x 2 units: A_VT / sqrt(60 um2)
    mirror = mismatch.core_mirror({"sg13_hv_nmos": (7e-3, 0.005)}, "m", "nmos", 0.5, 10.0, (1, 2), (6, 2), 8.0, "out")
    sigmas = {p.name: p.sigma for p in mirror.params}
    assert sigmas["m.diode.vt"] == pytest.approx(7e-3 / math.sqrt(10.0))
    assert sigmas["m.copy.vt"] == pytest.approx(7e-3 / math.sqrt(60.0))


def test_sum_of_squares_and_sampled_figure_disagree():
    # the weighted output's TC is far from linear in the offsets: a root sum
    # of squares of the TC slopes puts the 90th percentile well under the
    # sampled one, whose dies near zero output have a steep TC
    nominal_a, nominal_b, sa, sb, pa, pb, weights = stand_in(np.full(5, 40.0), np.full(5, -30.0), 2e-3, 2e-3)
    gm = np.zeros(5)
    out = mismatch.sample(nominal_a, nominal_b, sa, sb, (5.0, 4.0), pa, pb, weights, gm, gm)
    sampled = mismatch.figures_of(out, TEMPS)
    nominal_out = 5.0 * nominal_a - 4.0 * nominal_b
    nominal_tc = float(mismatch.box_tcs(nominal_out[None, :], TEMPS)[0])
    # TC slope of each offset by a small step, then 1.28 sigma of their sum of squares
    step = 1e-6
    slopes = []
    for sens, weight, nominal, sigma in ((40.0, 5.0, nominal_a, 2e-3), (-30.0, -4.0, nominal_b, 2e-3)):
        moved = nominal_out + weight * nominal * sens * step
        slopes.append((float(mismatch.box_tcs(moved[None, :], TEMPS)[0]) - nominal_tc) / step * sigma)
    linear_p90 = nominal_tc + 1.2816 * math.sqrt(sum(s * s for s in slopes))
    print(f"nominal {nominal_tc:.0f}, linear 90th percentile {linear_p90:.0f}, sampled {sampled.tc_p90:.0f} ppm/C")
    assert sampled.tc_p90 > 1.5 * linear_p90


def test_lost_die_counts_as_failed():
    outputs = np.tile(10e-9 * (1 + 50e-6 * (TEMPS - 27)), (10, 1))
    outputs[3, 0] = -1e-12
    found = mismatch.figures_of(outputs, TEMPS)
    assert found.lost == 1 and found.yield_ == pytest.approx(0.9)
    assert math.isinf(found.tcs[3])


def test_live_die_past_the_limit_counts_as_failed():
    # five dies at 100 ppm/C and five alive at 2000 ppm/C
    outputs = np.array([10e-9 * (1 + tc * 1e-6 * (TEMPS - 27)) for tc in [100.0] * 5 + [2000.0] * 5])
    found = mismatch.figures_of(outputs, TEMPS)
    assert found.lost == 0
    assert found.yield_ == pytest.approx(0.5)


def test_spread_is_read_at_27_c():
    # all dies meet at -20 C and part by +-10 % at 27 C
    outputs = np.full((10, len(TEMPS)), 10e-9)
    outputs[:, 2] *= 1 + 0.1 * np.array([1, -1] * 5)
    found = mismatch.figures_of(outputs, TEMPS)
    assert found.sigma_rel == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("lost, p90_finite", [(1, True), (2, False)])
def test_ninetieth_percentile_with_lost_dies(lost, p90_finite):
    # ten dies: one lost leaves the ninth finite, two put it at infinity
    outputs = np.array([10e-9 * (1 + k * 10e-6 * (TEMPS - 27)) for k in range(10)])
    for k in range(lost):
        outputs[k, 0] = -1e-12
    found = mismatch.figures_of(outputs, TEMPS)
    assert math.isfinite(found.tc_p90) == p90_finite


@pytest.mark.parametrize("bad", ["nan", "short", "flat"])
def test_figures_refuse_garbled_outputs(bad):
    outputs = np.tile(10e-9 * (1 + 50e-6 * (TEMPS - 27)), (20, 1))
    if bad == "nan":
        outputs[4, 2] = np.nan
    elif bad == "short":
        outputs = outputs[:3]
    else:
        outputs = outputs[0]
    with pytest.raises(weighting.SizerError, match="not all numbers"):
        mismatch.figures_of(outputs, TEMPS)


@pytest.mark.parametrize("sigma, ok", [(0.0999, True), (0.1001, False), (math.nan, False)])
def test_sigma_limit_just_inside_and_just_past(sigma, ok):
    figures = mismatch.Figures(1.0, 10.0, sigma, 0, np.zeros(1))
    if ok:
        assert mismatch.check_sigma(figures) is figures
    else:
        with pytest.raises(weighting.SizerError, match="linear model no longer holds"):
            mismatch.check_sigma(figures)


def test_device_sigma_by_hand():
    # M1 of 4 units of 0.5 x 5 um: 7 mV / sqrt(10) and 0.5 % / sqrt(10)
    vt, beta = mismatch.device_sigma(COEFFICIENTS, loop.NMOS, 0.5, 5.0, 4)
    assert vt == pytest.approx(0.007 / math.sqrt(10), rel=1e-12)
    assert beta == pytest.approx(0.005 / math.sqrt(10), rel=1e-12)


def test_geometry_draws_fall_with_instances_not_units():
    # 3 nm on W = 0.5 um is 0.6 %, once per instance
    coefficients = {loop.NMOS: (0.007, 0.005, 0.003, 0.003)}
    _, one = mismatch.device_sigma(coefficients, loop.NMOS, 0.5, 10.0, 20, instances=1)
    _, stack = mismatch.device_sigma(coefficients, loop.NMOS, 0.5, 10.0, 20, instances=20)
    factuo = 0.005 / math.sqrt(100)
    assert one == pytest.approx(math.sqrt(factuo ** 2 + 0.006 ** 2 + 0.0003 ** 2), rel=1e-9)
    assert stack == pytest.approx(math.sqrt(factuo ** 2 + (0.006 ** 2 + 0.0003 ** 2) / 20), rel=1e-9)


# ----------------------------------------------------------------------------
# Scaled M1 and M2, mirror count and copies
# ----------------------------------------------------------------------------

STAND_IN = loop.Subcircuit(5, 2, 5.0, 5, 9.0, 24, 10.0)


def m1_sigmas(sub):
    found = {p.name: p.sigma for p in mismatch.cell_parameters(COEFFICIENTS, sub, 14, 0.5, 1.0)}
    return found["m1.vt"], found["m1.beta"], found["m2.vt"]


@pytest.mark.parametrize("length", [1, 2])
def test_length_scale_keeps_w_over_l_and_divides_the_offset(length):
    # M1 of 2 units of 0.5 x 5 um: 7 mV / sqrt(5) = 3.13 mV; twice the units
    # at twice the length hold 4 x the gate area and give 1.57 mV
    scaled = mismatch.scale_pair(STAND_IN, 1, length)
    assert (scaled.m1, scaled.l1) == (2 * length, 5.0 * length)
    assert scaled.m1 / scaled.l1 == pytest.approx(STAND_IN.m1 / STAND_IN.l1, rel=1e-12)
    vt, beta, vt2 = m1_sigmas(scaled)
    assert vt == pytest.approx(0.007 / math.sqrt(5.0) / length, rel=1e-12)
    assert beta == pytest.approx(0.005 / math.sqrt(5.0) / length, rel=1e-12)
    assert vt2 == pytest.approx(0.007 / math.sqrt(25.0) / length, rel=1e-12)


def test_count_scale_divides_the_offset_by_its_root_only():
    # twice the units at the same length: W/L doubles and sigma falls by sqrt(2)
    scaled = mismatch.scale_pair(STAND_IN, 2, 1)
    assert (scaled.m1, scaled.l1) == (4, 5.0)
    assert m1_sigmas(scaled)[0] == pytest.approx(m1_sigmas(STAND_IN)[0] / math.sqrt(2.0), rel=1e-12)
    both = mismatch.scale_pair(STAND_IN, 2, 2)
    assert (both.m1, both.l1) == (8, 10.0)


def test_stack_geometry_draws_average_over_its_units():
    # M5 is a stack of 5 units of 0.5 x 9 um, one instance each: 0.6 % on W and
    # 0.03 % on L fall by 5 beside 0.5 % / sqrt(22.5 um2); M1 is one instance of 2 units
    coefficients = {loop.NMOS: (0.007, 0.005, 0.003, 0.003), loop.PMOS: (0.0045, 0.004, 0.0, 0.0)}
    found = {p.name: p.sigma for p in mismatch.cell_parameters(coefficients, STAND_IN, 14, 0.5, 1.0)}
    geometry = 0.006 ** 2 + (0.003 / 9.0) ** 2
    assert found["m5.beta"] == pytest.approx(math.sqrt(0.005 ** 2 / 22.5 + geometry / 5), rel=1e-9)
    geometry = 0.006 ** 2 + (0.003 / 10.0) ** 2
    assert found["m6.beta"] == pytest.approx(math.sqrt(0.005 ** 2 / 120.0 + geometry / 24), rel=1e-9)
    geometry = 0.006 ** 2 + (0.003 / 5.0) ** 2
    assert found["m1.beta"] == pytest.approx(math.sqrt(0.005 ** 2 / 5.0 + geometry), rel=1e-9)


@pytest.mark.parametrize("alpha, ok", [(64, True), (65, False)])
def test_copies_at_copy_max(alpha, ok):
    weights = (alpha / 32, 0.5)
    if ok:
        assert mismatch.copy_units(weights, 32, 8, 64) == (alpha, 16)
    else:
        with pytest.raises(weighting.SizerError, match="65 alpha copy units pass copy_max = 64"):
            mismatch.copy_units(weights, 32, 8, 64)


@pytest.mark.parametrize("beta, ok", [(8, True), (7, False)])
def test_copies_at_units_min(beta, ok):
    weights = (1.0, beta / 16)
    if ok:
        assert mismatch.copy_units(weights, 16, 8, 64) == (16, beta)
    else:
        with pytest.raises(weighting.SizerError, match="7 beta copy units fall below units_min = 8"):
            mismatch.copy_units(weights, 16, 8, 64)


@pytest.mark.parametrize("mirror, ok", [(24, True), (32, False)])
def test_mirror_count_whose_copies_pass_copy_max_is_left_out(mirror, ok):
    # a weight of 2.2 needs 52.8 copies of 24 mirror units and 70.4 of 32
    if ok:
        assert mismatch.copy_units((2.2, 1.2), mirror, 8, 64) == (53, 29)
    else:
        with pytest.raises(weighting.SizerError, match="70 alpha copy units pass copy_max"):
            mismatch.copy_units((2.2, 1.2), mirror, 8, 64)


# ----------------------------------------------------------------------------
# Objective
# ----------------------------------------------------------------------------

def candidate(label, nominal, spread, area=20000.0, sigma=0.05):
    # a normal spread of the TC puts its 90th percentile 1.2816 sigma above nominal
    return mismatch.Candidate(label, 3.0, area, mismatch.Figures(0.5, nominal + 1.2816 * spread, sigma, 0,
                                                                 np.zeros(1)))


@pytest.mark.parametrize("reverse", [False, True])
def test_objective_picks_the_least_ninetieth_percentile(reverse):
    # 345 ppm/C with a spread of 100 (473 at the 90th percentile) against
    # 100 ppm/C with a spread of 200 (356)
    given = [candidate("narrow", 345.0, 100.0), candidate("wide", 100.0, 200.0)]
    chosen, reached = mismatch.choose(given[::-1] if reverse else given, 60000.0)
    assert (chosen.label, reached) == ("wide", True)


@pytest.mark.parametrize("area, chosen_label", [(60000.0, "big"), (60000.1, "small")])
def test_area_budget_just_inside_and_just_past(area, chosen_label):
    given = [candidate("small", 300.0, 100.0, area=30000.0), candidate("big", 100.0, 50.0, area=area)]
    chosen, _ = mismatch.choose(given, 60000.0)
    assert chosen.label == chosen_label


@pytest.mark.parametrize("sigma, chosen_label, reached", [(0.0999, "good", True), (0.1001, "good", False)])
def test_rejection_just_inside_and_just_past(sigma, chosen_label, reached):
    # past 10 % the linear model no longer holds, so no pair reaches the goal
    # and the pair of least spread is kept
    given = [candidate("good", 100.0, 50.0, sigma=sigma), candidate("fair", 300.0, 100.0, sigma=0.12)]
    chosen, found = mismatch.choose(given, 60000.0)
    assert (chosen.label, found) == (chosen_label, reached)


@pytest.mark.parametrize("reverse", [False, True])
def test_fallback_keeps_the_least_spread_over_the_least_tc(reverse):
    # both past 10 %: the pair of 11 % is kept though the other's 90th percentile is lower
    given = [candidate("steady", 500.0, 100.0, sigma=0.11), candidate("flat", 100.0, 50.0, sigma=0.20)]
    chosen, reached = mismatch.choose(given[::-1] if reverse else given, 60000.0)
    assert (chosen.label, reached) == ("steady", False)


@pytest.mark.parametrize("reverse", [False, True])
def test_front_over_mirror_counts_picks_the_least_ninetieth_percentile(reverse):
    # one pair at three mirror counts: 24 units cost area but cut the 90th
    # percentile, and 32 units would cut it more but pass the budget
    given = [candidate("MP=16", 400.0, 100.0, area=45000.0), candidate("MP=24", 380.0, 80.0, area=55000.0),
             candidate("MP=32", 370.0, 60.0, area=66000.0)]
    chosen, reached = mismatch.choose(given[::-1] if reverse else given, 60000.0)
    assert (chosen.label, reached) == ("MP=24", True)


def test_objective_refuses_no_candidate_and_all_over_budget():
    with pytest.raises(weighting.SizerError, match="no candidate pair"):
        mismatch.choose([], 60000.0)
    with pytest.raises(weighting.SizerError, match="smallest takes 70000 um2"):
        mismatch.choose([candidate("big", 100.0, 50.0, area=70000.0)], 60000.0)


def test_front_marks_the_candidates_out_of_bounds():
    lines = mismatch.front_lines([candidate("big", 100.0, 50.0, area=70000.0, sigma=0.2),
                                  candidate("small", 100.0, 50.0)], 60000.0)
    assert "over the budget" in lines[2] and "past the linear model" in lines[2]
    assert "(" not in lines[1]


def test_balanced_weights_cancel_the_model_nominal_tc(model, cell_a):
    design = design_file.load(ROOT / "design" / "nanobias.toml")
    sub_b = proof.subcircuit_of(design.cells["bmult_b"])
    _, sub_a = cell_a
    figures = mismatch.pair_figures(model, "tt", sub_a, sub_b, TEMPS, design.units, 14, 22, 17, COEFFICIENTS,
                                    dies=200, balance=True)[0]
    # the median die sits near the model's cancelled nominal, far under the unbalanced one
    unbalanced = mismatch.pair_figures(model, "tt", sub_a, sub_b, TEMPS, design.units, 14, 22, 17, COEFFICIENTS,
                                       dies=200)[0]
    finite = figures.tcs[np.isfinite(figures.tcs)]
    assert np.median(finite) < np.median(unbalanced.tcs[np.isfinite(unbalanced.tcs)])
