# ============================================================================
# test_loop.py   beta-multiplier loop against hand calculation
# ============================================================================

import math
import re
from dataclasses import replace

import numpy as np
import pytest
from scipy import optimize

from conftest import ROOT
from truebias import ekv, loop

MODEL = ROOT / "model" / "ekv_fit.toml"
W = 0.5


@pytest.fixture(scope="module")
def model():
    return ekv.load_model(MODEL)


# ----------------------------------------------------------------------------
# V_DS5 in weak inversion
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [2, 5, 8])
def test_vds5_is_ut_ln_k_with_bulk_at_vss(ratio):
    # Appendix C refers every voltage to the bulk, and M2's bulk is VSS, so
    # equal pinch-off voltages give I_S2 exp(-V_S2 / U_T) = I_S1 and no n
    ut = ekv.thermal_voltage(27.0)
    is1 = 1e-7
    current = 1e-4 * is1
    vds5, _, _ = loop._voltages(np.array([current]), ut, is1, ratio * is1, 1e-8, 1e-8,
                                1.3, 1.3, 1.3, 0.6, 0.6, 0.6, 1.0, 1.0)
    assert vds5[0] == pytest.approx(ut * math.log(ratio), rel=0.02)


@pytest.mark.parametrize("ratio", [2, 5, 8])
def test_vds5_is_n_ut_ln_k_with_bulk_on_source(ratio):
    # with M2's bulk on its own source, C.2 sees V_GS2 - V_T0 and the gate
    # drop of M2 is V_DS5 smaller than M1's, so n comes in
    one = type("P", (), {"is_per_square": 1e-7, "n": 1.3, "vt0": 0.6})
    ut = ekv.thermal_voltage(27.0)
    vg = 0.3
    i1 = ekv.forward_current(vg, 0.0, one, W, 5.0, 27.0)

    def balance(vs):
        return ekv.forward_current(vg - vs, 0.0, one, ratio * W, 5.0, 27.0) - i1

    vs = optimize.brentq(balance, 0.0, 1.0, xtol=1e-12)
    assert i1 / ekv.specific_current(W, 5.0, 1e-7) < 1e-3
    assert vs == pytest.approx(1.3 * ut * math.log(ratio), rel=0.02)


# ----------------------------------------------------------------------------
# M5 at small V_DS
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("overdrive", [-0.1, 0.2, 0.6])
def test_m5_resistance_matches_gds_of_c2_c3(overdrive):
    # gds at V_DS = 0 is I_S F'(v_p / U_T) / U_T; with F = q^2 + q and
    # v = 2 q + ln q, F'(v) = q
    one = type("P", (), {"is_per_square": 2e-7, "n": 1.25, "vt0": 0.55})
    ut = ekv.thermal_voltage(27.0)
    vg = one.vt0 + overdrive
    vp = (vg - one.vt0) / one.n / ut
    specific = ekv.specific_current(W, 9.0, one.is_per_square)
    slope = optimize.brentq(lambda q: 2 * q + math.log(q) - vp, 1e-12, 1e3, xtol=1e-14)
    gds = specific * slope / ut
    vds = 1e-4
    current = ekv.drain_current(vg, vds, 0.0, one, W, 9.0, 27.0)
    assert vds / current == pytest.approx(1.0 / gds, rel=0.01)

    # the loop's own form of I5
    vp5 = (vg - one.vt0) / one.n
    loop_current = specific * (loop.shape(vp5 / ut) - loop.shape((vp5 - vds) / ut))
    assert loop_current == pytest.approx(current, rel=1e-9)


# ----------------------------------------------------------------------------
# Working state
# ----------------------------------------------------------------------------

SIZED = loop.Subcircuit(ratio=5, m1=4, l1=5.0, s5=5, l5=9.0, s6=24, l6=10.0)


def test_gain_falls_through_zero_at_the_working_state(model):
    batch = loop.Batch(model, "tt", [SIZED], [27.0], W)
    found = batch.solve()
    assert found.ok.all()
    current = found.current[0, 0]
    assert batch.gain(np.array([[0.9 * current]]))[0, 0] > 0
    assert batch.gain(np.array([[1.1 * current]]))[0, 0] < 0
    assert abs(batch.gain(np.array([[current]]))[0, 0]) < 1e-9


def test_reasons_of_a_refused_state(model, monkeypatch):
    # a loop at its working state, refused once the window is moved past it
    good = loop.solve(model, "tt", [SIZED], [27.0], W)
    factor = good.vds5[0, 0] / (ekv.thermal_voltage(27.0) * math.log(SIZED.ratio))
    monkeypatch.setattr(loop, "VDS5_WINDOW", (factor * 1.01, 2.0))
    refused = loop.solve(model, "tt", [SIZED], [27.0], W)
    assert not refused.ok.any()
    assert refused.reason[0, 0] == "V_DS5 outside 1 to 2 U_T ln(K2/K1)"
    assert np.isnan(refused.current[0, 0])

    monkeypatch.setattr(loop, "VDS5_WINDOW", (factor * 0.99, 2.0))
    assert loop.solve(model, "tt", [SIZED], [27.0], W).ok.all()


@pytest.mark.parametrize("offset, expected", [(-0.01, False), (0.01, True)])
def test_gate_of_m6_headroom(model, monkeypatch, offset, expected):
    good = loop.solve(model, "tt", [SIZED], [27.0], W)
    vg5 = good.vg5[0, 0]
    # VDD_MIN - G5_HEADROOM just under or just over the gate of M6
    monkeypatch.setattr(loop, "VDD_MIN", vg5 + loop.G5_HEADROOM + offset)
    found = loop.solve(model, "tt", [SIZED], [27.0], W)
    assert bool(found.ok.all()) == expected
    if not expected:
        assert found.reason[0, 0] == "gate of M6 less than 1 V below VDD"


def test_working_state_is_the_first_fall_from_the_low_end(model):
    # the circuit's high state, with the pMOS mirror out of saturation, is
    # not in the model; bench and screen refuse it by the gate of M6
    batch = loop.Batch(model, "tt", [SIZED], [27.0], W)
    found = batch.solve()
    gains = batch.gain(loop.CURRENT_GRID[None, :])[0]
    falls = np.flatnonzero((gains[:-1] > 0) & (gains[1:] <= 0))
    assert len(falls) >= 1
    assert found.current[0, 0] <= loop.CURRENT_GRID[falls[0] + 1]


def test_missing_corner_fails(model):
    broken = {device: dict(table) for device, table in model.items()}
    broken[loop.NMOS] = dict(broken[loop.NMOS],
                             fit=[row for row in model[loop.NMOS]["fit"] if row["corner"] != "fs"])
    with pytest.raises(loop.LoopError, match="no corner fs for sg13_hv_nmos"):
        loop.solve(broken, "fs", [SIZED], [27.0], W)


def test_length_outside_the_fit_fails(model):
    with pytest.raises(loop.LoopError, match="outside the fitted lengths"):
        loop.solve(model, "tt", [replace(SIZED, l5=12.0)], [27.0], W)


# ----------------------------------------------------------------------------
# Working-state window at one temperature
# ----------------------------------------------------------------------------

SWEEP = [-20.0, 27.0, 80.0]


def sweep_figures(model):
    """V_DS5 / (U_T ln(K2/K1)) and the gate of M6 of SIZED at tt over SWEEP,
    worked as Batch.solve works them."""
    batch = loop.Batch(model, "tt", [SIZED], SWEEP, W)
    found = batch.solve()
    assert found.ok.all()
    return (found.vds5 / (batch.ut * np.log(batch.ratio)))[0], found.vg5[0]


def check_one_point_refused(model, edge, edge_ok):
    """Solve SIZED over SWEEP; only the point edge may leave the window."""
    found = loop.solve(model, "tt", [SIZED], SWEEP, W)
    expected = [True] * len(SWEEP)
    expected[edge] = edge_ok
    assert found.ok[0].tolist() == expected
    if not edge_ok:
        assert found.reason[0, edge] == "V_DS5 outside 1 to 2 U_T ln(K2/K1)"
        assert np.isnan(found.current[0, edge])


@pytest.mark.parametrize("scale, edge_ok", [(1.001, True), (1.0, False), (0.999, False)])
def test_vds5_upper_limit_at_one_temperature_only(model, monkeypatch, scale, edge_ok):
    # the factor falls from 1.191 at -20 C to 1.178 at 27 C and 1.166 at
    # 80 C; 0.1 % under the -20 C figure is 1.190, still above 1.178, so
    # only -20 C leaves the window, and a figure on the limit is refused
    factor, _ = sweep_figures(model)
    edge = int(np.argmax(factor))
    assert np.delete(factor, edge).max() < factor[edge] * 0.999
    monkeypatch.setattr(loop, "VDS5_WINDOW", (1.0, factor[edge] * scale))
    check_one_point_refused(model, edge, edge_ok)


@pytest.mark.parametrize("scale, edge_ok", [(0.999, True), (1.0, False), (1.001, False)])
def test_vds5_lower_limit_at_one_temperature_only(model, monkeypatch, scale, edge_ok):
    # 0.1 % over the 80 C figure of 1.166 is 1.167, still under 1.178
    factor, _ = sweep_figures(model)
    edge = int(np.argmin(factor))
    assert factor[edge] * 1.001 < np.delete(factor, edge).min()
    monkeypatch.setattr(loop, "VDS5_WINDOW", (factor[edge] * scale, 2.0))
    check_one_point_refused(model, edge, edge_ok)


def test_vds5_limits_fall_at_different_temperatures(model):
    # the two limit tests above must not test the same point twice
    factor, _ = sweep_figures(model)
    assert int(np.argmax(factor)) != int(np.argmin(factor))


@pytest.mark.parametrize("offset, hot_ok", [(0.001, True), (0.0, False), (-0.001, False)])
def test_gate_of_m6_at_80_c_only(model, monkeypatch, offset, hot_ok):
    # the gate rises from 1.222 V at -20 C to 1.275 V at 27 C and 1.332 V
    # at 80 C; a limit 1 mV either side of the 80 C figure clears 27 C
    _, gate = sweep_figures(model)
    assert gate[0] < gate[1] < gate[2] - 0.002
    monkeypatch.setattr(loop, "VDD_MIN", gate[2] + loop.G5_HEADROOM + offset)
    found = loop.solve(model, "tt", [SIZED], SWEEP, W)
    assert found.ok[0].tolist() == [True, True, hot_ok]
    if not hot_ok:
        assert found.reason[0, 2] == "gate of M6 less than 1 V below VDD"


def test_window_matches_the_bench():
    # bmult_temp.sp keeps 1 < n < 2 and the gate of M6 1 V under VDD
    text = (ROOT / "benches" / "bmult_temp.sp").read_text()
    low, high = re.search(r"\(namin gt (\S+)\) and \(namax lt (\S+)\)", text).groups()
    headroom = re.search(r"\(g5amax lt vmax - (\S+)\)", text).group(1)
    assert loop.VDS5_WINDOW == (float(low), float(high)) == (1.0, 2.0)
    assert loop.G5_HEADROOM == float(headroom) == 1.0


# ----------------------------------------------------------------------------
# Drop across M5 at a given current
# ----------------------------------------------------------------------------

def test_m5_drop_at_the_working_state_is_vds5(model):
    # at the working state M5 passes the loop current at the pair's V_DS5
    batch = loop.Batch(model, "tt", [SIZED], SWEEP, W)
    found = batch.solve()
    assert batch.m5_drop(found.current) == pytest.approx(found.vds5, rel=1e-6)
    # more current needs more drop
    assert (batch.m5_drop(1.2 * found.current) > found.vds5).all()


def test_m5_drop_is_nan_past_saturation(model):
    # M5 of 40 units under M6 of 2 saturates below the current of M6
    weak = replace(SIZED, s5=40, s6=2)
    batch = loop.Batch(model, "tt", [weak, SIZED], [27.0], W)
    drop = batch.m5_drop(np.array([[40e-9], [40e-9]]))
    assert np.isnan(drop[0, 0]) and np.isfinite(drop[1, 0])
