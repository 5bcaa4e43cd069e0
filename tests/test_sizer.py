# ============================================================================
# test_sizer.py   weighting, ranking, rounding and limits of the sizer
# ============================================================================

import math
from dataclasses import replace

import numpy as np
import pytest
from scipy import optimize

from conftest import CASES, ROOT
from truebias import design as design_file, floorplan, layout, loop, pairing, rounding, search, sizer, stage, targets as targets_file, weighting
from truebias.layout import geometry

TARGETS = ROOT / "design" / "targets.toml"


@pytest.fixture(scope="module")
def targets():
    return targets_file.load_targets(TARGETS)


def linear(temps, i27, tc_ppm, curve=0.0):
    t = np.asarray(temps) - 27.0
    return i27 * (1.0 + tc_ppm * 1e-6 * t + curve * t ** 2)


# ----------------------------------------------------------------------------
# Box TC and weighting
# ----------------------------------------------------------------------------

def test_box_tc_of_a_line_is_its_slope(targets):
    temps = np.asarray(targets.temps_c)
    assert weighting.box_tc(linear(temps, 30e-9, 2000.0), temps) == pytest.approx(2000.0, rel=1e-9)
    assert weighting.box_tc(linear(temps, 30e-9, -500.0), temps) == pytest.approx(-500.0, rel=1e-9)


def test_box_tc_of_a_bow_is_its_span(targets):
    # a parabola with its top at 30 C: the span is set by the far end, -20 C
    temps = np.asarray(targets.temps_c)
    current = 1.0 - 1e-6 * (temps - 30.0) ** 2
    span = current.max() - current.min()
    assert abs(weighting.box_tc(current, temps)) == pytest.approx(span / (current[temps == 27][0] * 100) * 1e6)


def test_weighting_of_two_lines_by_hand(targets):
    # G TC_A = (G - 1) TC_B, so G = 3000 / (3000 - 1000) = 1.5 and the output is flat
    temps = np.asarray(targets.temps_c)
    a, b = linear(temps, 30e-9, 1000.0), linear(temps, 20e-9, 3000.0)
    gain, r, tc = weighting.weigh(a, b, temps)
    assert gain == pytest.approx(1.5, rel=1e-6)
    assert r == pytest.approx(0.5 / 1.5 * 30 / 20, rel=1e-6)
    assert tc < 1e-3


def test_steeper_a_is_refused_in_either_order(targets):
    temps = np.asarray(targets.temps_c)
    flat, steep = linear(temps, 30e-9, 1000.0), linear(temps, 20e-9, 3000.0)
    weighting.weigh(flat, steep, temps)
    with pytest.raises(weighting.SizerError, match="not flatter than B"):
        weighting.weigh(steep, flat, temps)


# ----------------------------------------------------------------------------
# Ranking
# ----------------------------------------------------------------------------

def pair(a, b, worst_corner, worst, gain=2.0):
    tcs = {c: 10.0 for c in weighting.CORNERS}
    tcs[worst_corner] = worst
    return pairing.Pair(a, b, gain, 0.5, tcs, worst, 1.0)


def test_pairs_order_by_worst_corner_in_both_orders():
    # the first has the lower tt figure, the second the lower worst corner
    one = pair(0, 1, "ss", 40.0)
    two = pair(0, 2, "ff", 30.0)
    one.tc["tt"] = 5.0
    assert pairing.order_pairs([one, two])[0] is two
    assert pairing.order_pairs([two, one])[0] is two


def test_pairs_of_equal_worst_order_by_gain_in_both_orders():
    low, high = pair(0, 1, "ss", 30.0, gain=2.0), pair(0, 2, "ff", 30.0, gain=3.0)
    assert pairing.order_pairs([low, high])[0] is low
    assert pairing.order_pairs([high, low])[0] is low


def corner_currents(temps, rows):
    """Currents of shape (corners, subcircuits, temps) from (i27, tc) a
    subcircuit, with an extra slope at one corner where given."""
    out = np.zeros((len(weighting.CORNERS), len(rows), len(temps)))
    for s, (i27, tc, extra) in enumerate(rows):
        for c, corner in enumerate(weighting.CORNERS):
            out[c, s] = linear(temps, i27, tc + extra.get(corner, 0.0))
    return out


@pytest.mark.parametrize("swap", [False, True])
def test_ranking_takes_the_lower_worst_corner(targets, swap):
    # B1 cancels A exactly at tt but drifts at ss; B2 misses tt a little
    temps = np.asarray(targets.temps_c)
    rows = [(30e-9, 1000.0, {}), (20e-9, 3000.0, {"ss": 300.0}), (20e-9, 3010.0, {})]
    if swap:
        rows = [rows[0], rows[2], rows[1]]
    currents = corner_currents(temps, rows)
    loose = replace(targets, gain_max=50.0, isupply_ua=10.0, units_max=64, copy_max=1000)
    ranked = pairing.rank_pairs(currents, np.ones(3, dtype=bool), loose, say=lambda line: None)
    best = ranked[0]
    b2 = 1 if swap else 2
    assert (best.a, best.b) == (0, b2)
    assert best.worst == pytest.approx(max(best.tc.values()))


def rank_loose(targets, temps, rows):
    """rank_pairs of three stand-in subcircuits, with the gain, supply and
    unit limits out of the way."""
    loose = replace(targets, gain_max=50.0, isupply_ua=10.0, units_max=64, copy_max=1000)
    return pairing.rank_pairs(corner_currents(temps, rows), np.ones(3, dtype=bool), loose,
                            say=lambda line: None)


@pytest.mark.parametrize("corner", ["sf", "fs"])
@pytest.mark.parametrize("swap", [False, True])
def test_ranking_sees_the_worst_at_sf_and_fs(targets, corner, swap):
    # A at 1000 ppm/C and either B at 3000 give G = 1.5 and r = 0.5, so the
    # output is 30 - 10 = 20 nA and d ppm/C more on B at one corner leaves
    # 10 x d / 20 = d / 2 ppm/C there. B1 drifts 300 ppm/C at corner only,
    # 150 ppm/C out; B2 drifts 100 ppm/C at ss only, 50 ppm/C out. Over tt
    # and ss alone the B1 pair would be the flat one
    temps = np.asarray(targets.temps_c)
    rows = [(30e-9, 1000.0, {}), (20e-9, 3000.0, {corner: 300.0}), (20e-9, 3000.0, {"ss": 100.0})]
    b1, b2 = (2, 1) if swap else (1, 2)
    if swap:
        rows = [rows[0], rows[2], rows[1]]
    ranked = rank_loose(targets, temps, rows)
    assert [(p.a, p.b) for p in ranked] == [(0, b2), (0, b1)]
    assert ranked[0].worst == pytest.approx(50.0, rel=1e-3)
    assert ranked[1].worst == pytest.approx(150.0, rel=1e-3)
    assert ranked[1].tc[corner] == ranked[1].worst


@pytest.mark.parametrize("corner", ["sf", "fs"])
@pytest.mark.parametrize("tc_a, kept", [(-10.0, False), (10.0, True), (2990.0, True), (3010.0, False)])
@pytest.mark.parametrize("swap", [False, True])
def test_ranking_needs_a_flatter_and_rising_at_every_corner(targets, corner, tc_a, kept, swap):
    # A1 and A2 are equal at tt, so neither pairs with the other. A2 runs at
    # tc_a at one corner against 1000 ppm/C for A1 and 3000 for B: just past
    # or just inside zero, and just inside or just past B. A kept A2 leaves
    # 30 x tc_a - 10 x 3000 over 20 nA there, 1485 or 2985 ppm/C, behind A1
    temps = np.asarray(targets.temps_c)
    rows = [(30e-9, 1000.0, {}), (30e-9, 1000.0, {corner: tc_a - 1000.0}), (20e-9, 3000.0, {})]
    a1, a2 = (1, 0) if swap else (0, 1)
    if swap:
        rows = [rows[1], rows[0], rows[2]]
    ranked = rank_loose(targets, temps, rows)
    assert [(p.a, p.b) for p in ranked] == ([(a1, 2), (a2, 2)] if kept else [(a1, 2)])
    if kept:
        assert ranked[1].tc[corner] == pytest.approx(abs(30 * tc_a - 30000) / 20, rel=1e-3)


def ranked_one(targets, i_a=30e-9, **limits):
    temps = np.asarray(targets.temps_c)
    currents = corner_currents(temps, [(i_a, 1000.0, {}), (20e-9, 3000.0, {})])
    wide = replace(targets, **{"units_max": 64, "copy_max": 1000, **limits})
    return pairing.rank_pairs(currents, np.ones(2, dtype=bool), wide, say=lambda line: None)


@pytest.mark.parametrize("factor, kept", [(0.999, False), (1.001, True)])
def test_gain_limit(targets, factor, kept):
    # the pair needs G = 1.5
    ranked = ranked_one(targets, gain_max=1.5 * factor, isupply_ua=10.0)
    assert bool(ranked) == kept


@pytest.mark.parametrize("factor, kept", [(0.999, False), (1.001, True)])
def test_current_budget(targets, factor, kept):
    need = pairing.supply_ua(targets, 30e-9, 20e-9, 1.5)
    # by hand: 3 x 30 + 3 x 20 + 1.5 x 20 + 20 + 2 x 100 + 50 + 400 + 10 nA
    assert need == pytest.approx(0.860, rel=1e-3)
    ranked = ranked_one(targets, gain_max=9.0, isupply_ua=need * factor)
    assert bool(ranked) == kept


@pytest.mark.parametrize("limit, value, kept", [("units_max", 14, False), ("units_max", 16, True),
                                                 ("copy_max", 15, False), ("copy_max", 16, True)])
def test_ranking_keeps_buildable_weights_only(targets, limit, value, kept):
    # A of 15 nA: G = 1.5, so W_A = 1.5 x 20 / 15 = 2 and W_B = 0.5 x 20 / 20
    # = 0.5. With units_min 8, 14 mirror units give 7 copies of B, and 8
    # mirror units need 16 copies of A
    ranked = ranked_one(targets, i_a=15e-9, gain_max=9.0, isupply_ua=10.0, **{limit: value})
    assert bool(ranked) == kept


# ----------------------------------------------------------------------------
# Whole units
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("weight_a, weight_b, ok", [
    (0.4680, 1.0, False), (0.4695, 1.0, True), (8.05, 1.0, True), (8.075, 1.0, False),
    (1.0, 0.4680, False), (1.0, 0.4695, True), (1.0, 8.05, True), (1.0, 8.075, False),
])
def test_weights_buildable_edges(targets, weight_a, weight_b, ok):
    # committed limits: 16 x W must round to 8 copies or more, so W of at
    # least 7.5 / 16 = 0.46875, and 8 x W to 64 or fewer, so W of at most
    # 64.5 / 8 = 8.0625. G = 2 with 20 nA of core sets I = 40 nA / W_A for
    # A and 20 nA / W_B for B
    assert (targets.units_min, targets.units_max, targets.copy_max, targets.core_na) == (8, 16, 64, 20.0)
    i_a, i_b = 40e-9 / weight_a, 20e-9 / weight_b
    assert bool(pairing.weights_buildable(targets, 2.0, i_a, i_b)) == ok


@pytest.mark.parametrize("weight_b, fits", [(7 / 8, False), (8 / 8, True)])
def test_copy_units_floor(weight_b, fits):
    # one mirror count of 8: B rounds to 7 or 8 copy units
    if fits:
        assert rounding.whole_units(2.0, weight_b, 8, 8, 64) == [(8, 16, 8)]
    else:
        with pytest.raises(weighting.SizerError, match="fewer than 8"):
            rounding.whole_units(2.0, weight_b, 8, 8, 64)


@pytest.mark.parametrize("copy_max, fits", [(15, False), (16, True)])
def test_copy_units_ceiling(copy_max, fits):
    if fits:
        assert rounding.whole_units(2.0, 1.0, 8, 8, copy_max) == [(8, 16, 8)]
    else:
        with pytest.raises(weighting.SizerError, match=f"more than {copy_max}"):
            rounding.whole_units(2.0, 1.0, 8, 8, copy_max)


def test_whole_units_nearest_first():
    # 1.3 and 0.9 are exact with 10 units; 8 units give 7 copies of B, too few
    choices = rounding.whole_units(1.3, 0.9, 8, 12, 64)
    assert choices == [(10, 13, 9), (12, 16, 11)]


@pytest.mark.parametrize("swap", [False, True])
def test_whole_units_rank_by_the_larger_error(swap):
    # 8 x 1.23 = 9.84 rounds to 10 (+1.63 %) and 8 x 1.07 = 8.56 to 9
    # (+5.14 %); 10 x 1.23 = 12.3 rounds to 12 (-2.44 %) and 10 x 1.07 =
    # 10.7 to 11 (+2.80 %). 8 units hold the smaller error of the first
    # weight, 10 units the smaller of the larger errors
    if swap:
        assert rounding.whole_units(1.07, 1.23, 8, 10, 64) == [(10, 11, 12), (8, 9, 10)]
    else:
        assert rounding.whole_units(1.23, 1.07, 8, 10, 64) == [(10, 12, 11), (8, 10, 9)]


# ----------------------------------------------------------------------------
# Re-solve after rounding (R3)
# ----------------------------------------------------------------------------

def standin_currents(temps, b27):
    """currents_of of two stand-in cells at tt: the current falls as L^-4 and
    the TC grows with L, as the swept cells do. A has K2/K1 = 5."""
    temps = np.asarray(temps)

    def currents_of(sub):
        if not 7.0 <= sub.l5 <= 11.0:
            return None
        i27, tc = (30e-9, 1000.0) if sub.ratio == 5 else (b27, 2500.0)
        return linear(temps, i27 * (9.0 / sub.l5) ** 4, tc * sub.l5 / 9.0)
    return currents_of


SUB_A = loop.Subcircuit(5, 2, 5.0, 5, 9.0, 24, 10.0)
SUB_B = loop.Subcircuit(8, 1, 5.0, 5, 9.0, 14, 10.0)
# (G - 1) x 20 nA / I_B = 8.5 / 8 with G = 5 / 3
B27 = 40.0 / 3.0 * 8 / 8.5 * 1e-9


def test_resolve_restores_balance_from_the_middle_of_a_unit_step(targets):
    # G = 2500 / 1500, so alpha = G x 20 / 30 = 8.89 / 8, and beta = 8.5 / 8
    # lies in the middle of a unit step
    temps = np.asarray(targets.temps_c)
    k = list(temps).index(27.0)
    core = targets.core_na * 1e-9
    currents_of = standin_currents(temps, B27)
    a, b = currents_of(SUB_A), currents_of(SUB_B)
    gain, _, _ = weighting.weigh(a, b, temps)
    assert gain == pytest.approx(5 / 3, rel=1e-6)
    ideal_a, ideal_b = gain * core / a[k], (gain - 1.0) * core / b[k]
    assert 8 * ideal_b == pytest.approx(8.5, rel=1e-6)

    mirror, n_a, n_b = rounding.whole_units(ideal_a, ideal_b, 8, 8, 64)[0]
    assert (mirror, n_a, n_b) == (8, 9, 8)
    weight_a, weight_b = n_a / mirror, n_b / mirror
    rounded = weight_a * a - weight_b * b
    before = abs(weighting.box_tc(rounded, temps))

    new_a, new_b, tc = rounding.resolve(currents_of, targets, SUB_A, SUB_B, weight_a, weight_b)
    out = weight_a * currents_of(new_a) - weight_b * currents_of(new_b)
    print(f"rounding: box TC {before:.0f} ppm/C and core {rounded[k] * 1e9:.2f} nA; re-solve: "
          f"{tc:.1f} ppm/C and {out[k] * 1e9:.3f} nA with M5 of {new_a.l5} and {new_b.l5} um")
    assert before > 100.0 and abs(rounded[k] / core - 1) > 0.02
    assert tc < 100.0
    assert abs(weighting.box_tc(out, temps)) == pytest.approx(tc)
    assert out[k] == pytest.approx(core, rel=0.02)


def test_resolve_out_of_the_working_state_fails(targets):
    currents_of = standin_currents(targets.temps_c, B27)

    def narrow(sub):
        return None if sub.ratio == 8 and sub.l5 > 9.0 else currents_of(sub)
    with pytest.raises(weighting.SizerError, match="working state of B"):
        rounding.resolve(narrow, targets, SUB_A, SUB_B, 9 / 8, 8 / 8)


# ----------------------------------------------------------------------------
# Devices of the output stage
# ----------------------------------------------------------------------------

def test_gm_against_hand_figures():
    ut = 0.025865
    n = 1.3
    # weak inversion: gm / ID = 1 / (n U_T)
    assert stage.gm_per_id(1e-12, 1e-7, n, 27.0) == pytest.approx(1 / (n * ut), rel=0.01)
    # strong inversion: I = I_S (v / 2)^2, so gm = sqrt(I_S I) / (n U_T)
    assert stage.gm(1e-3, 1e-7, n, 27.0) == pytest.approx(math.sqrt(1e-7 * 1e-3) / (n * ut), rel=0.02)


@pytest.mark.parametrize("limit, stack", [(8.0, 2), (8.1, 1)])
def test_mirror_stack_at_the_gm_id_limit(limit, stack):
    # a current at which one unit runs at 8.05 /V
    specific, n = 1e-8, 1.3
    current = optimize.brentq(lambda i: stage.gm_per_id(i, specific, n, 27.0) - 8.05, 1e-12, 1e-5)
    assert stage.mirror_stack(current, specific, n, limit) == stack


def test_mirror_stack_beyond_reach_fails():
    with pytest.raises(weighting.SizerError, match="gm/ID stays above"):
        stage.mirror_stack(1e-12, 1e-8, 1.3, 8.0, most=4)


# ----------------------------------------------------------------------------
# Screened working state
# ----------------------------------------------------------------------------

def screened(targets, current=30e-9, n=1.4, g5=1.2, ratio=5):
    temps = np.asarray(targets.temps_c)
    shape = (len(weighting.CORNERS), len(temps))
    ut = 8.617333e-5 * (temps + 273.15)
    return search.screened(np.full(shape, current), np.broadcast_to(n * ut * math.log(ratio), shape),
                          np.full(shape, g5), ratio, temps, targets)


def test_screen_refuses_the_high_state(targets):
    assert screened(targets)["ok"]
    # about 500 nA with the gate of M6 near VDD
    assert not screened(targets, current=500e-9, n=3.0, g5=3.25)["ok"]


@pytest.mark.parametrize("n, ok", [(0.99, False), (1.01, True), (1.99, True), (2.01, False)])
def test_screen_vds5_window(targets, n, ok):
    assert screened(targets, n=n)["ok"] == ok


@pytest.mark.parametrize("g5, ok", [(1.99, True), (2.01, False)])
def test_screen_gate_of_m6(targets, g5, ok):
    # vdd_min is 3.0 V, so the gate must stay under 2.0 V
    assert screened(targets, g5=g5)["ok"] == ok


@pytest.mark.parametrize("current, ok", [(4.9e-9, False), (5.1e-9, True), (49.9e-9, True), (50.1e-9, False)])
def test_screen_current_window(targets, current, ok):
    assert screened(targets, current=current)["ok"] == ok


def screened_at(targets, corner, temp_c, figure, value):
    """screened() of a cell at 30 nA, n = 1.4 and 1.2 V on the gate of M6
    everywhere but at one corner and temperature."""
    temps = np.asarray(targets.temps_c)
    shape = (len(weighting.CORNERS), len(temps))
    ut = 8.617333e-5 * (temps + 273.15)
    figures = {"current": np.full(shape, 30e-9), "n": np.full(shape, 1.4), "g5": np.full(shape, 1.2)}
    figures[figure][weighting.CORNERS.index(corner), list(temps).index(temp_c)] = value
    return search.screened(figures["current"], figures["n"] * ut * math.log(5), figures["g5"], 5, temps,
                          targets)


@pytest.mark.parametrize("corner, temp_c", [("ss", -20.0), ("fs", 80.0)])
@pytest.mark.parametrize("figure, value, ok", [
    ("n", 0.99, False), ("n", 1.01, True), ("n", 1.99, True), ("n", 2.01, False),
    ("g5", 1.99, True), ("g5", 2.01, False),
    ("current", 0.9e-9, False), ("current", 1.1e-9, True), ("current", np.nan, False),
])
def test_screen_limits_at_one_corner_and_temperature(targets, corner, temp_c, figure, value, ok):
    # V_DS5 within 1 to 2 U_T ln 5, the gate under 3.0 - 1.0 = 2.0 V and the
    # current above 1 nA hold at every point; the 5 to 50 nA window is at
    # tt and 27 C only, where the cell keeps its 30 nA
    found = screened_at(targets, corner, temp_c, figure, value)
    assert found["ok"] == ok
    assert found["i27"] == 30e-9


# ----------------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------------

MIRROR = (("mp1", 14, 1), ("mp2", 14, 1), ("mp3", 14, 1), ("mp1c", 2, 1), ("mp2c", 2, 1), ("mp3c", 2, 1))


def mirror_array(rows):
    devices = [design_file.Device(name, "pmos", 10.0, m, stack) for name, m, stack in MIRROR]
    keep = set(layout.PORTS["bmult"]) | set(layout.PROBES["bmult"]) | set(layout.RAILS.values())
    return geometry.build_array("check", "pmos", "centroid", geometry.UnitShape("pmos", 1.0, 10.0),
                                devices, layout.TOPOLOGY["bmult"], rows, "VDD", keep, 0.0)


def test_rows_keep_every_unit_near_a_tie_and_square():
    rows = floorplan.rows_for("pmos", 1.0, 10.0, MIRROR, False, "centroid", "bmult")
    built = mirror_array(rows)
    _, _, ring_w, ring_h = built.ring
    assert geometry.tie_distance(built) <= geometry.TIE_REACH
    # the tap rows free the outline from the reach, so the 48 units come out near square
    assert built.taps and 0.8 < ring_w / ring_h < 1.25


def test_rows_beyond_reach_fail(monkeypatch):
    # no tap row can bring a unit of this row pitch within 1 um of a tie
    monkeypatch.setattr(geometry, "TIE_REACH", 1.0)
    floorplan.rows_for.cache_clear()
    try:
        with pytest.raises(weighting.SizerError, match="within 1 um of a tie"):
            floorplan.rows_for("pmos", 1.0, 10.0, MIRROR, False, "centroid", "bmult")
    finally:
        floorplan.rows_for.cache_clear()


# ----------------------------------------------------------------------------
# Tap rows and packing
# ----------------------------------------------------------------------------

def gap_of(rows, row_pitch, reach):
    """Largest tie-to-tie gap that tap_rows leaves."""
    after = geometry.tap_rows(rows, row_pitch, reach)
    ties, bottom = [-geometry.RING_MARGIN], 0.0
    for row in range(rows):
        top = bottom + row_pitch
        if row in after:
            ties += [top + geometry.RING_MARGIN, top + geometry.RING_MARGIN + geometry.RING_DIFF]
            top += geometry.TAP_SLOT
        bottom = top
    ties.append(bottom + geometry.RING_MARGIN)
    lows, highs = ties[0::2], ties[1::2]
    return max(high - low for low, high in zip(lows, highs)), after


@pytest.mark.parametrize("rows", [4, 10, 25])
def test_tap_rows_keep_every_gap_within_twice_the_reach(rows):
    gap, after = gap_of(rows, 5.0, geometry.TIE_REACH)
    assert gap <= 2 * geometry.TIE_REACH
    # no more tap rows than one every 2 x 19 - 5 - 3.5 = 29.5 um of rows, plus the mirror's one
    assert len(after) <= math.ceil((rows * 5.0 + 3.0) / 29.5)


def test_tap_row_just_inside_and_just_past_the_reach():
    # seven rows of 5 um fill 35 um; with the ring's 1.5 um margins the gap is 38 um
    assert geometry.tap_rows(7, 5.0, reach=19.0) == []
    # one tap row cannot sit on the centre of seven rows, so two go in, mirrored
    assert geometry.tap_rows(7, 5.0 + 0.002, reach=19.0) == [1, 4]


@pytest.mark.parametrize("rows", [6, 9, 14, 25])
def test_tap_rows_are_symmetric(rows):
    after = geometry.tap_rows(rows, 5.0, reach=12.0)
    assert after and sorted(rows - 2 - r for r in after) == after


def test_tie_distance_with_and_without_tap_rows():
    built = mirror_array(8)
    assert len(built.taps) == 2
    assert 0 < geometry.tie_distance(built) <= geometry.TIE_REACH
    # the same array without its tap row is far past the reach
    built.taps = []
    assert geometry.tie_distance(built) > geometry.TIE_REACH + 10


def test_tie_distance_by_hand():
    # one unit row between ties 40 um apart: its middle is 20 um from both
    built = mirror_array(1)
    cx, cy, w, h = built.ring
    built.ring = (cx, cy, 500.0, 40.0 + geometry.RING_DIFF)
    for site in built.sites:
        site.y = cy
    assert geometry.tie_distance(built) == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_shelves_put_the_largest_array_first(reverse):
    sizes = [(100.0, 90.0), (60.0, 60.0), (80.0, 35.0), (35.0, 37.0)]
    order = list(range(4))[::-1] if reverse else list(range(4))
    given = [sizes[k] for k in order]
    lower, upper = geometry.shelves(given)
    # the 100 x 90 array leads the lower row whatever the order given
    assert given[lower[0]] == (100.0, 90.0)
    rows = [sorted(given[k] for k in row) for row in (lower, upper)]
    assert rows == [sorted([(100.0, 90.0), (60.0, 60.0)]), sorted([(80.0, 35.0), (35.0, 37.0)])]


@pytest.mark.parametrize("reverse", [False, True])
def test_shelves_of_two_unequal_arrays(reverse):
    # side by side 142 x 50 = 7 100, one above the other 100 x 105 = 10 500
    given = [(100.0, 50.0), (40.0, 45.0)][::-1 if reverse else 1]
    lower, upper = geometry.shelves(given, gap=2.0, channel=10.0)
    assert len(lower) == 2 and upper == []
    assert given[lower[0]] == (100.0, 50.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_shelves_stack_arrays_that_do_not_fit_side_by_side(reverse):
    # stacked 100 x 130 = 13 000 beats side by side 202 x 100 = 20 200
    given = [(100.0, 100.0), (100.0, 20.0)][::-1 if reverse else 1]
    lower, upper = geometry.shelves(given, gap=2.0, channel=10.0)
    assert given[lower[0]] == (100.0, 100.0) and len(lower) == 1 and len(upper) == 1


# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("targets_garbled.toml", "not valid TOML"),
    ("targets_no_core.toml", r"no table \[core\]"),
    ("targets_string_ratio.toml", r"\[search\] ratio must be a finite number, not 'five'"),
    ("targets_no_gain_max.toml", r"\[core\] has no 'gain_max'"),
    ("targets_absent.toml", "cannot read"),
    ("targets_no_mismatch.toml", r"no table \[mismatch\]"),
    ("targets_pair_scale_zero.toml", r"\[mismatch\] pair_scale must hold whole numbers of at least 1"),
])
def test_bad_targets_fail_naming_the_file(case, message):
    with pytest.raises(weighting.SizerError, match=message) as caught:
        targets_file.load_targets(CASES / case)
    assert str(caught.value).startswith(str(CASES / case))


def targets_with(tmp_path, line, value):
    """The committed targets with one line given a new value, or removed for None."""
    text = TARGETS.read_text()
    found = [row for row in text.splitlines() if row.split("=")[0].strip() == line]
    assert len(found) == 1
    path = tmp_path / "targets.toml"
    path.write_text(text.replace(found[0] + "\n", "" if value is None else f"{line} = {value}\n"))
    return path


@pytest.mark.parametrize("line, value, expected", [
    ("vdd_max", "3.3", 3.3), ("vdd_max", "3.29", "needs vdd_min <= vdd <= vdd_max"),
    ("vdd_max", None, r"\[conditions\] has no 'vdd_max'"),
    ("pullup_na", "5.0", 5.0), ("pullup_na", "5.01", "pullup_na must be positive and at most half of startup_na"),
    ("pullup_na", "0", "pullup_na must be positive"), ("pullup_na", "'half'", "pullup_na must be a finite number"),
])
def test_startup_keys(tmp_path, line, value, expected):
    path = targets_with(tmp_path, line, value)
    if isinstance(expected, float):
        assert getattr(targets_file.load_targets(path), line) == expected
    else:
        with pytest.raises(weighting.SizerError, match=expected):
            targets_file.load_targets(path)


@pytest.mark.parametrize("value, expected", [
    ("[1]", (1,)), ("[1, 2]", (1, 2)), ("[0]", "length_scale must hold whole numbers of at least 1"),
    ("[1.5]", "length_scale must hold whole numbers of at least 1"), ("2", "length_scale must be a list"),
    (None, r"\[mismatch\] has no 'length_scale'"),
])
def test_length_scale_key(tmp_path, value, expected):
    path = targets_with(tmp_path, "length_scale", value)
    if isinstance(expected, tuple):
        assert targets_file.load_targets(path).length_scale == expected
    else:
        with pytest.raises(weighting.SizerError, match=expected):
            targets_file.load_targets(path)


@pytest.mark.parametrize("value, expected", [
    ("[8]", (8,)), ("[8, 32]", (8, 32)), ("[6]", "mirror_units 6 must be even and at least units_min = 8"),
    ("[9]", "mirror_units 9 must be even"), ("[14, 15]", "mirror_units 15 must be even"),
    ("['14']", "mirror_units must be a finite number"), (None, r"\[mismatch\] has no 'mirror_units'"),
])
def test_mirror_units_key(tmp_path, value, expected):
    path = targets_with(tmp_path, "mirror_units", value)
    if isinstance(expected, tuple):
        assert targets_file.load_targets(path).mirror_units == expected
    else:
        with pytest.raises(weighting.SizerError, match=expected):
            targets_file.load_targets(path)


@pytest.mark.parametrize("l1, scale, length", [(5.0, 2, 10.0), (10.0, 1, 10.0), (5.0, 3, None), (10.0, 2, None)])
def test_scaled_length_only_on_fitted_lengths(l1, scale, length):
    # the nMOS fit stops at 10 um, so 10 um is the last length a scale reaches
    model = targets_file.load_model(ROOT / "model" / "ekv_fit.toml")
    if length is not None:
        assert targets_file.scaled_length(model, l1, scale) == pytest.approx(length)
    else:
        with pytest.raises(weighting.SizerError,
                           match=rf"from {l1:g} to {l1 * scale:g} um, which is not a fitted length of sg13_hv_nmos"):
            targets_file.scaled_length(model, l1, scale)


def test_scaled_cells_leave_out_unfitted_lengths_with_a_message(targets):
    model = targets_file.load_model(ROOT / "model" / "ekv_fit.toml")
    short = loop.Subcircuit(5, 2, 5.0, 5, 9.0, 24, 10.0)
    long = loop.Subcircuit(5, 1, 10.0, 5, 9.0, 16, 10.0)
    said = []
    found = sizer.scaled_cells(model, replace(targets, pair_scale=(1, 2), length_scale=(1, 2)),
                               {0: short, 1: long}, said.append)
    assert sorted(found) == [(0, 1, 1), (0, 1, 2), (0, 2, 1), (0, 2, 2), (1, 2, 1)]
    assert found[(0, 2, 2)] == replace(short, m1=8, l1=10.0)
    # K = 5 with one unit of M1 puts odd counts in both devices, which no point-symmetric array holds
    assert (1, 1, 1) not in found
    assert said == ["size: left out of the mismatch front: length_scale 2 takes M1 and M2 from 10 to 20 um, "
                    "which is not a fitted length of sg13_hv_nmos (0.45, 0.6, 1, 2, 5, 10 um)"]


def test_model_without_one_corner_fails_naming_the_file():
    with pytest.raises(weighting.SizerError, match=r"sg13_hv_pmos has no fit at corners \['fs'\]") as caught:
        targets_file.load_model(CASES / "model_no_fs.toml")
    assert str(caught.value).startswith(str(CASES / "model_no_fs.toml"))


def test_committed_targets_load(targets):
    assert targets.temps_c[0] == -20 and targets.temps_c[-1] == 80 and 27.0 in targets.temps_c
    assert targets.units_min == 8


def test_committed_arrays_keep_every_unit_near_a_tie():
    design = design_file.load(ROOT / "design" / "nanobias.toml")
    for name, cell in design.cells.items():
        built = layout.build(cell, design.units)
        for array in built.arrays:
            reach = geometry.tie_distance(array)
            assert reach <= geometry.TIE_REACH, f"{name} {array.name}: {reach:.2f} um"


@pytest.mark.parametrize("name", [
    "bmult_a", "bmult_b",
    pytest.param("iref_core", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: 13 arrays in two rows with one channel of 19 buses; 1.64 times the rings"))),
    pytest.param("ibias_tree", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: two filter capacitors of about 51 um a side beside small arrays; 2.39 times the rings"))),
    pytest.param("iref_top", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: 17 arrays and two capacitors in two rows; 1.98 times the rings")))])
def test_committed_cells_within_1_6_times_their_rings(name):
    design = design_file.load(ROOT / "design" / "nanobias.toml")
    built = layout.build(design.cells[name], design.units)
    x1, y1, x2, y2 = built.bbox
    rings = sum(a.ring[2] * a.ring[3] for a in built.arrays)
    print(f"{name}: {x2 - x1:.1f} x {y2 - y1:.1f} um, {(x2 - x1) * (y2 - y1):.0f} um2, "
          f"{(x2 - x1) * (y2 - y1) / rings:.3f} times the rings' {rings:.0f} um2")
    assert (x2 - x1) * (y2 - y1) <= 1.6 * rings
