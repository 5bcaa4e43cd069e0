# ============================================================================
# test_trim.py   whole-unit weights chosen from simulated currents
# ============================================================================

import numpy as np
import pytest

from truebias import trim

TEMPS = np.array([-20.0, 0.0, 27.0, 50.0, 80.0])


def lines(i27, tcs_ppm):
    """Currents of shape (corners, temps), linear with one TC a corner."""
    t = TEMPS - 27.0
    return np.array([i27 * (1 + tc * 1e-6 * t) for tc in tcs_ppm])


def test_weighting_of_two_lines_by_hand():
    # 10 x 30 nA x 1000 ppm/C = 5 x 20 nA x 3000 ppm/C cancels at every corner,
    # and (10 x 30 - 5 x 20) / 10 = 20 nA is 100 nA out with a ratio of 5
    a = lines(30e-9, [1000.0] * 5)
    b = lines(20e-9, [3000.0] * 5)
    found = trim.choose(a, b, TEMPS, 10, 100e-9, [(10, 5, 5), (12, 8, 5)])
    assert (found.alpha_units, found.beta_units, found.output_ratio) == (10, 5, 5)
    assert found.worst < 1e-6
    assert found.i_out_na == pytest.approx(100.0)
    assert found.weight_a == 1.0 and found.weight_b == 0.5


@pytest.mark.parametrize("order", [0, 1])
def test_choice_between_two_weightings_in_both_orders(order):
    # A drifts to 1100 ppm/C at ff and B to 3200 ppm/C at ss. With 100 mirror
    # units, 100 / 50 leaves 150 ppm/C at ff and 100 at ss, and 104 / 55
    # leaves 198 ppm/C at ss and 65 at ff; both give 100 nA within 2 %
    a = lines(30e-9, [1000.0, 1000.0, 1100.0, 1000.0, 1000.0])
    b = lines(20e-9, [3000.0, 3200.0, 3000.0, 3000.0, 3000.0])
    even, heavy = (100, 50, 5), (104, 55, 5)
    alone = {c: trim.choose(a, b, TEMPS, 100, 100e-9, [c]) for c in (even, heavy)}
    assert max(alone[even].tc_ppm, key=alone[even].tc_ppm.get) == "ff"
    assert max(alone[heavy].tc_ppm, key=alone[heavy].tc_ppm.get) == "ss"
    assert alone[even].worst == pytest.approx(150.0, rel=1e-6)
    assert alone[heavy].worst == pytest.approx(400000 / 2020, rel=1e-6)
    choices = [even, heavy] if order == 0 else [heavy, even]
    found = trim.choose(a, b, TEMPS, 100, 100e-9, choices)
    assert (found.alpha_units, found.beta_units, found.output_ratio) == even


@pytest.mark.parametrize("ratio_out, fits", [(98.1, True), (97.9, False), (101.9, True), (102.1, False)])
def test_output_tolerance_edges(ratio_out, fits):
    # one weighting of 20 nA core, scaled so that 5 units give ratio_out nA
    scale = ratio_out / 100.0
    a = lines(30e-9 * scale, [1000.0] * 5)
    b = lines(20e-9 * scale, [3000.0] * 5)
    if fits:
        assert trim.choose(a, b, TEMPS, 10, 100e-9, [(10, 5, 5)]).output_ratio == 5
    else:
        with pytest.raises(trim.TrimError, match="within 2 %"):
            trim.choose(a, b, TEMPS, 10, 100e-9, [(10, 5, 5)])


def test_negative_output_is_refused():
    a = lines(10e-9, [1000.0] * 5)
    b = lines(20e-9, [3000.0] * 5)
    with pytest.raises(trim.TrimError, match="above zero at every corner"):
        trim.choose(a, b, TEMPS, 10, 100e-9, [(10, 10, 5)])


@pytest.mark.parametrize("core_hot, usable", [(-0.1e-9, False), (0.1e-9, True)])
def test_core_below_zero_at_ss_and_80_c_only(core_hot, usable):
    # 10 / 5 of 30 and 20 nA is 20 nA of core and 100 nA out at tt. At ss
    # and 80 C, 53 C above 27 C, half of B is 10 x (1 + 53 x 3000e-6) =
    # 11.59 nA, and A's slope s sets 30 x (1 + 53 s) - 11.59 to core_hot:
    # s = -18.51 / 1590 = -11642 ppm/C for -0.1 nA. At 50 C the core is
    # still 30 x (1 - 23 x 0.011642) - 10.69 = 11.3 nA
    slope = (core_hot + 10e-9 * (1 + 53 * 3000e-6) - 30e-9) / (30e-9 * 53) * 1e6
    a = lines(30e-9, [1000.0, slope, 1000.0, 1000.0, 1000.0])
    b = lines(20e-9, [3000.0] * 5)
    core = a - 0.5 * b
    others = np.ones(core.shape, dtype=bool)
    others[1, -1] = False
    assert core[1, -1] == pytest.approx(core_hot, rel=1e-6)
    assert core[others].min() > 10e-9
    if usable:
        found = trim.choose(a, b, TEMPS, 10, 100e-9, [(10, 5, 5)])
        assert found.i_out_na == pytest.approx(100.0)
    else:
        with pytest.raises(trim.TrimError, match="above zero at every corner"):
            trim.choose(a, b, TEMPS, 10, 100e-9, [(10, 5, 5)])


@pytest.mark.parametrize("corner", ["sf", "fs"])
@pytest.mark.parametrize("order", [0, 1])
def test_worst_at_sf_or_fs_in_both_orders(corner, order):
    # A drifts to 1100 ppm/C at ss and B to 3200 ppm/C at corner. With 100
    # mirror units, 100 / 50 leaves 0 at tt, 150 ppm/C at ss and 100 at
    # corner. 104 / 55 gives 20.2 nA and a slope of (104 x 30 x 1000 - 55 x
    # 20 x 3000) / 100 = -1800 nA ppm/C, so 89 ppm/C at tt, ff and the other
    # of sf and fs, 1320 / 20.2 = 65 at ss and 4000 / 20.2 = 198 at corner:
    # the better at tt, ss and ff and the worse overall
    k = trim.CORNERS.index(corner)
    a = lines(30e-9, [1000.0, 1100.0, 1000.0, 1000.0, 1000.0])
    b = lines(20e-9, [3200.0 if c == k else 3000.0 for c in range(5)])
    even, heavy = (100, 50, 5), (104, 55, 5)
    alone = {c: trim.choose(a, b, TEMPS, 100, 100e-9, [c]) for c in (even, heavy)}
    assert max(alone[even].tc_ppm, key=alone[even].tc_ppm.get) == "ss"
    assert max(alone[heavy].tc_ppm, key=alone[heavy].tc_ppm.get) == corner
    assert alone[even].worst == pytest.approx(150.0, rel=1e-6)
    assert alone[heavy].worst == pytest.approx(4000 / 20.2, rel=1e-6)
    assert alone[heavy].tc_ppm["tt"] == pytest.approx(1800 / 20.2, rel=1e-6)
    choices = [even, heavy] if order == 0 else [heavy, even]
    found = trim.choose(a, b, TEMPS, 100, 100e-9, choices)
    assert (found.alpha_units, found.beta_units, found.output_ratio) == even


@pytest.mark.parametrize("order", [0, 1])
def test_equal_tc_goes_to_fewer_units_in_both_orders(order):
    # with 10 mirror units, 10 / 5 makes 20 nA of core and 50 / 25 makes
    # 100 nA, both 100 nA out with ratios 5 and 1 and both of box TC
    # (30 x 1000 - 10 x 2900) / 20 = 50 ppm/C; they hold 20 and 76 units
    a = lines(30e-9, [1000.0] * 5)
    b = lines(20e-9, [2900.0] * 5)
    small, large = (10, 5, 5), (50, 25, 1)
    choices = [small, large] if order == 0 else [large, small]
    found = trim.choose(a, b, TEMPS, 10, 100e-9, choices)
    assert (found.alpha_units, found.beta_units, found.output_ratio) == small
    assert found.worst == pytest.approx(50.0, rel=1e-6)
    assert trim.choose(a, b, TEMPS, 10, 100e-9, [large]).worst == pytest.approx(found.worst, rel=1e-9)


@pytest.mark.parametrize("damage", ["nan", "shape", "no27", "empty"])
def test_unusable_input_fails(damage):
    a = lines(30e-9, [1000.0] * 5)
    b = lines(20e-9, [3000.0] * 5)
    temps, choices = TEMPS, [(10, 5, 5)]
    if damage == "nan":
        b[2, 1] = np.nan
    elif damage == "shape":
        b = b[:4]
    elif damage == "no27":
        temps = TEMPS + 1.0
    else:
        choices = []
    with pytest.raises(trim.TrimError):
        trim.choose(a, b, temps, 10, 100e-9, choices)


def test_candidates_cover_the_unit_ranges():
    found = trim.candidates(14, 8, 10, ratios=range(4, 6))
    assert len(found) == 3 * 3 * 2
    assert (8, 10, 5) in found and (7, 8, 5) not in found


def test_output_of_each_choice_is_its_own():
    # 11 / 6 gives 21 nA of core and 105 nA out, 10 / 5 gives 20 nA and 100 nA;
    # a choice judged by another's core would refuse both or take the first
    a = lines(30e-9, [1000.0] * 5)
    b = lines(20e-9, [3000.0] * 5)
    for choices in ([(11, 6, 5), (10, 5, 5)], [(10, 5, 5), (11, 6, 5)]):
        found = trim.choose(a, b, TEMPS, 10, 100e-9, choices)
        assert (found.alpha_units, found.beta_units) == (10, 5)
        assert found.i_out_na == pytest.approx(100.0)
        assert found.i_core_na == pytest.approx(20.0)
