# ============================================================================
# test_crosscheck.py   second-source checks on made-up sweeps
# ============================================================================

import math

import numpy as np
import pytest

from truebias import crosscheck, ekv

TYPICAL = ekv.Params(1.5e-7, 1.28, 0.557)


def sweep(step=1e-3, params=TYPICAL, temp_c=27, w=0.5, l=10.0):
    vgs = np.arange(0.0, 2.0 + step / 2, step)
    return vgs, ekv.drain_current(vgs, 1.0, 0.0, params, w, l, temp_c)


# ----------------------------------------------------------------------------
# gm against the central difference
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, missed", [(1.0199, False), (1.0201, True), (0.9799, True)])
def test_gm_just_past_the_limit_misses(ratio, missed):
    table = {"temp_c": np.array([27.0]), "vds_v": np.array([1.0]), "w_um": np.array([0.5]),
             "l_um": np.array([10.0]), "vgs_v": np.array([0.4]), "id_a": np.array([1e-9]),
             "gm_s": np.array([ratio * 3e-8]), "gm_diff_s": np.array([3e-8])}
    misses, worst, _ = crosscheck.gm_misses(table)
    assert bool(misses) == missed
    assert worst == pytest.approx(abs(ratio - 1.0), rel=1e-6, abs=0)


@pytest.mark.parametrize("errors", [(1.03, 1.01), (1.01, 1.03)])
def test_gm_check_picks_the_worst_row_in_both_orders(errors):
    table = {"temp_c": np.array([27.0, 27.0]), "vds_v": np.array([1.0, 1.0]),
             "w_um": np.array([0.5, 0.5]), "l_um": np.array([10.0, 10.0]),
             "vgs_v": np.array([0.4, 0.5]), "id_a": np.array([1e-9, 2e-9]),
             "gm_s": 3e-8 * np.array(errors), "gm_diff_s": np.array([3e-8, 3e-8])}
    misses, worst, row = crosscheck.gm_misses(table)
    assert worst == pytest.approx(0.03, rel=1e-6, abs=0)
    assert row == errors.index(1.03)
    assert misses == [(27.0, 1.0, 0.5, 10.0, table["vgs_v"][row])]


def test_gm_with_a_falling_leakage_is_compared_in_magnitude():
    errors = crosscheck.gm_errors([2e-13], [-1.03e-14], [-1e-14])
    assert errors[0] == pytest.approx(0.03, rel=1e-6, abs=0)
    assert crosscheck.gm_errors([2e-13], [1e-14], [-1e-14])[0] == pytest.approx(2.0, rel=1e-6, abs=0)


def test_gm_below_the_floor_is_not_checked():
    errors = crosscheck.gm_errors([5e-14, 2e-13], [2e-12, 1e-11], [1e-12, 1e-11])
    assert np.isnan(errors[0]) and errors[1] == 0.0


@pytest.mark.parametrize("current, gm, diff", [([1e-9, np.nan], [1e-8, 1e-8], [1e-8, 1e-8]),
                                               ([1e-9], [1e-8, 1e-8], [1e-8, 1e-8]),
                                               ([], [], []),
                                               ([1e-9], [1e-8], [0.0])])
def test_gm_check_refuses_garbled_columns(current, gm, diff):
    with pytest.raises(crosscheck.CheckError):
        crosscheck.gm_errors(current, gm, diff)


def test_gm_check_with_nothing_above_the_floor_fails():
    table = {"id_a": np.array([1e-15]), "gm_s": np.array([1e-14]), "gm_diff_s": np.array([1e-14])}
    with pytest.raises(crosscheck.CheckError, match="no row"):
        crosscheck.gm_misses(table)


def test_ten_millivolt_grid_misses_in_weak_inversion():
    # sinh(x)/x - 1 with x = 10 mV / (n U_T), about 2.2 % at n U_T = 27 mV
    cold = ekv.Params(1.5e-7, 1.25, 0.6)
    ut = ekv.thermal_voltage(-20)
    for step, expected in ((1e-3, 0.0), (1e-2, math.sinh(0.01 / (1.25 * ut)) / (0.01 / (1.25 * ut)) - 1)):
        vgs, current = sweep(step, cold, -20)
        gm = np.gradient(ekv.drain_current(vgs, 1.0, 0.0, cold, 0.5, 10.0, -20), vgs, edge_order=2)
        exact = (ekv.drain_current(vgs + 1e-7, 1.0, 0.0, cold, 0.5, 10.0, -20)
                 - ekv.drain_current(vgs - 1e-7, 1.0, 0.0, cold, 0.5, 10.0, -20)) / 2e-7
        worst = crosscheck.gm_on_grid(vgs, current, exact)
        assert worst == pytest.approx(expected, abs=2e-3)
        assert (worst > crosscheck.GM_LIMIT) == (step == 1e-2)
        del gm


# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("densities", [(1e-11, 1e-10), (1e-10, 1e-11)])
def test_hand_slope_factor_in_both_orders(densities):
    # equation C.2 bends by about sqrt(IC) / 2 even at IC = 1e-4, so 1 % is allowed
    vgs, current = sweep()
    n = crosscheck.hand_slope_factor(vgs, current, 0.5, 10.0, 27, densities)
    assert n == pytest.approx(1.28, rel=0.01, abs=0)


def test_hand_slope_factor_needs_points_in_range():
    vgs, current = sweep()
    with pytest.raises(crosscheck.CheckError, match="factor of 2"):
        crosscheck.hand_slope_factor(vgs, current, 0.5, 10.0, 27, (1e-25, 1e-9))


@pytest.mark.parametrize("ratio", [1.999, 1 / 1.999])
def test_nearest_point_just_inside_a_factor_of_2_is_taken(ratio):
    density = np.array([1e-10 * ratio, 1e-10 * ratio * 8])
    assert crosscheck._nearest(density, 1e-10) == 0


@pytest.mark.parametrize("ratio", [2.001, 1 / 2.001])
def test_nearest_point_just_past_a_factor_of_2_is_refused(ratio):
    density = np.array([1e-10 * ratio, 1e-10 * ratio * 8])
    with pytest.raises(crosscheck.CheckError, match="no point within a factor of 2 of 1e-10"):
        crosscheck._nearest(density, 1e-10)


@pytest.mark.parametrize("bad", [np.nan, np.inf, 0.0, -1e-10])
def test_nearest_point_refuses_a_current_that_is_not_a_positive_number(bad):
    # argmin stops at the first nan, which would otherwise be taken as the nearest point
    with pytest.raises(crosscheck.CheckError, match="not a positive number"):
        crosscheck._nearest(np.array([bad, 1e-10]), 1e-10)


def test_constant_current_threshold_by_hand():
    vgs, current = sweep()
    # IF = 100 nA x W/L at IC = 2/3, where q^2 + q = 2/3 and x / U_T = 2 q + ln q
    ut = ekv.thermal_voltage(27)
    q = (math.sqrt(1 + 4 * 1e-7 / 1.5e-7) - 1) / 2
    x = ut * (2 * q + math.log(q))
    assert crosscheck.constant_current_threshold(vgs, current, 0.5, 10.0) == pytest.approx(
        0.557 + 1.28 * x, abs=2e-4)


@pytest.mark.parametrize("current, message", [
    (np.array([1e-9, 2e-9, 1.5e-9]), "rising, positive"),
    (np.array([1e-12, 2e-12, 3e-12]), "does not reach"),
    (np.array([1e-9, np.nan, 1e-6]), "rising, positive"),
])
def test_constant_current_threshold_refuses_a_bad_sweep(current, message):
    with pytest.raises(crosscheck.CheckError, match=message):
        crosscheck.constant_current_threshold([0.1, 0.2, 0.3], current, 0.5, 10.0)


def test_hand_mobility_exponent_from_strong_inversion():
    temps = (-20, 27, 80)
    betas = []
    for temp_c in temps:
        params = ekv.at_temperature(TYPICAL, 27, temp_c, -1e-3, 1.5)
        vgs, current = sweep(params=params, temp_c=temp_c)
        betas.append(crosscheck.hand_beta(vgs, current, 0.5, 10.0, params))
    # beta = mu Cox = IS / (2 n U_T^2), read low by the square of
    # d sqrt(i) / d(v / 2) = 2 / (2 + 1 / q) of the charge-sheet join, with
    # q = 6.9 halfway up the band of IC 30 to 100
    ut = ekv.thermal_voltage(27)
    q = (math.sqrt(1 + 4 * 55.0) - 1) / 2
    assert betas[1] == pytest.approx(1.5e-7 / (2 * 1.28 * ut ** 2) * (2 / (2 + 1 / q)) ** 2, rel=0.03, abs=0)
    assert crosscheck.hand_mobility_exponent(temps, betas) == pytest.approx(1.5, rel=0.02, abs=0)


def test_relative_refuses_a_zero_reference():
    assert crosscheck.relative(1.1, 1.0) == pytest.approx(0.1, rel=1e-6, abs=0)
    with pytest.raises(crosscheck.CheckError, match="reference figure is zero"):
        crosscheck.relative(1.0, 0.0)


@pytest.mark.parametrize("value, reference", [(math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0)])
def test_relative_refuses_a_figure_that_is_not_finite(value, reference):
    with pytest.raises(crosscheck.CheckError, match="not finite"):
        crosscheck.relative(value, reference)


# ----------------------------------------------------------------------------
# Agreement of two figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, ok", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_agree_relative_limit(value, ok):
    if ok:
        assert crosscheck.agree("g5", value, 1.0, 0.10) == pytest.approx(abs(value - 1.0), rel=1e-9)
    else:
        with pytest.raises(crosscheck.CheckError, match=r"g5: .* past 10 %"):
            crosscheck.agree("g5", value, 1.0, 0.10)


@pytest.mark.parametrize("value, ok", [(-1.2001, True), (-1.1999, False), (-1.3999, True), (-1.4001, False)])
def test_agree_absolute_limit(value, ok):
    # the triode exponent: -1.30 by hand, 0.1 either way
    if ok:
        crosscheck.agree("triode", value, -1.30, 0.10, absolute=True)
    else:
        with pytest.raises(crosscheck.CheckError, match="past 0.1"):
            crosscheck.agree("triode", value, -1.30, 0.10, absolute=True)


@pytest.mark.parametrize("absolute", [False, True])
def test_agree_refuses_a_swapped_sign(absolute):
    # inside the absolute limit, but of the other sign
    with pytest.raises(crosscheck.CheckError, match="other sign"):
        crosscheck.agree("triode", 0.04, -0.04, 0.10, absolute=absolute)


@pytest.mark.parametrize("value, reference", [(np.nan, 1.0), (1.0, np.inf), (1.0, np.nan)])
def test_agree_refuses_a_figure_that_is_not_finite(value, reference):
    with pytest.raises(crosscheck.CheckError, match="not finite"):
        crosscheck.agree("g5", value, reference, 0.10)


# ----------------------------------------------------------------------------
# Temperature exponent
# ----------------------------------------------------------------------------

def test_temperature_exponent_by_hand():
    temps = (-20, 27, 80)
    kelvin = np.array(temps) + 273.15
    assert crosscheck.temperature_exponent(temps, 3e-8 * (kelvin / 300) ** -1.31) == pytest.approx(-1.31, abs=1e-9)
    # a rising figure has a positive exponent, so a swapped sign shows
    assert crosscheck.temperature_exponent(temps, kelvin ** 0.5) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("values", [[1e-8], [1e-8, np.nan, 2e-8], [1e-8, 0.0, 2e-8], [1e-8, -1e-9, 2e-8]])
def test_temperature_exponent_refuses_bad_figures(values):
    with pytest.raises(crosscheck.CheckError, match="two or more positive"):
        crosscheck.temperature_exponent([-20, 27, 80][:len(values)], values)


def test_current_at_interpolates_in_the_logarithm():
    # halfway between 1 nA and 100 nA in log is 10 nA, not 50.5 nA
    assert crosscheck.current_at([0.4, 0.6], [1e-9, 1e-7], 0.5) == pytest.approx(1e-8, rel=1e-9)


@pytest.mark.parametrize("vgs, current, vg, message", [
    ([0.4, 0.6], [1e-9, 1e-7], 0.61, "outside the sweep"),
    ([0.4, 0.6], [1e-9, 1e-7], 0.39, "outside the sweep"),
    ([0.4, 0.6], [1e-9, np.nan], 0.5, "positive current"),
    ([0.6, 0.4], [1e-9, 1e-7], 0.5, "rising gate sweep"),
])
def test_current_at_refuses_a_bad_sweep(vgs, current, vg, message):
    with pytest.raises(crosscheck.CheckError, match=message):
        crosscheck.current_at(vgs, current, vg)
