# ============================================================================
# test_benches.py   bench figures and working-state checks on stand-ins
# ============================================================================

import tomllib

import pytest

from conftest import ROOT, bench_ratios, run_bench

TEMP = "bmult_temp.sp"
LINE = "bmult_line.sp"


# ----------------------------------------------------------------------------
# Figures against hand calculation
# ----------------------------------------------------------------------------

def test_temp_figures_match_hand_calculation(tmp_path):
    figures, log = run_bench(tmp_path, TEMP)
    # linear in T: box TC is the slope itself, I at 27 C is i0
    assert figures["i_a_na"] == pytest.approx(30.0, rel=1e-4), log
    assert figures["i_b_na"] == pytest.approx(20.0, rel=1e-4), log
    assert figures["tc_a_ppm"] == pytest.approx(2000.0, rel=1e-3), log
    assert figures["tc_b_ppm"] == pytest.approx(4000.0, rel=1e-3), log
    assert figures["tc_gap_ppm"] == pytest.approx(2000.0, rel=1e-3), log
    # 1.4 x U_T(27 C) x ln 4
    assert figures["vds5_a_mv"] == pytest.approx(1.4 * 25.865 * 1.3863, rel=1e-3), log


@pytest.mark.parametrize("tc_a, tc_b", [(2e-3, -1e-3), (-1e-3, 2e-3)])
def test_temp_sign_follows_slope_in_both_orders(tmp_path, tc_a, tc_b):
    figures, log = run_bench(tmp_path, TEMP, a_tc=tc_a, b_tc=tc_b)
    assert figures["tc_a_ppm"] == pytest.approx(tc_a * 1e6, rel=1e-3), log
    assert figures["tc_b_ppm"] == pytest.approx(tc_b * 1e6, rel=1e-3), log
    assert figures["tc_gap_ppm"] == pytest.approx((tc_b - tc_a) * 1e6, rel=1e-3), log


def test_line_figures_match_hand_calculation(tmp_path):
    figures, log = run_bench(tmp_path, LINE, a_line=0.004, b_line=-0.002)
    # linear in VDD: (max - min) / (I at 3.3 V x 0.6 V) is the slope
    assert figures["line_a_pct_v"] == pytest.approx(0.4, rel=1e-3), log
    assert figures["line_b_pct_v"] == pytest.approx(0.2, rel=1e-3), log


# ----------------------------------------------------------------------------
# Working state, a case on each side of every limit
# ----------------------------------------------------------------------------

def _passes(tmp_path, bench, **overrides):
    figures, log = run_bench(tmp_path, bench, **overrides)
    return "i_a_na" in figures or "line_a_pct_v" in figures, log


# the sweep's lowest current is at -20 C, where it is i0 (1 - 47 tc)
@pytest.mark.parametrize("floor, holds", [(0.99e-9, False), (1.01e-9, True)])
def test_temp_current_floor(tmp_path, floor, holds):
    tc = 2e-3
    ok, log = _passes(tmp_path, TEMP, a_tc=tc, a_i0=floor / (1 - 47 * tc))
    assert ok == holds, log


@pytest.mark.parametrize("floor, holds", [(0.99e-9, False), (1.01e-9, True)])
def test_line_current_floor(tmp_path, floor, holds):
    # current falls with the supply, lowest at 3.0 V
    slope = 0.1
    ok, log = _passes(tmp_path, LINE, a_line=slope, a_i0=floor / (1 - 0.3 * slope))
    assert ok == holds, log


@pytest.mark.parametrize("n, holds", [(0.99, False), (1.01, True), (1.99, True), (2.01, False)])
def test_temp_vds5_window(tmp_path, n, holds):
    ok, log = _passes(tmp_path, TEMP, a_n=n)
    assert ok == holds, log


@pytest.mark.parametrize("n, holds", [(0.99, False), (2.01, False)])
def test_temp_vds5_window_of_b(tmp_path, n, holds):
    figures, log = run_bench(tmp_path, TEMP, b_n=n)
    assert ("i_b_na" in figures) == holds, log


@pytest.mark.parametrize("headroom, holds", [(0.99, False), (1.01, True)])
def test_temp_m6_headroom(tmp_path, headroom, holds):
    ok, log = _passes(tmp_path, TEMP, vdd=3.3, a_g5=3.3 - headroom)
    assert ok == holds, log


def test_temp_missing_cell_fails(tmp_path):
    figures, log = run_bench(tmp_path, TEMP, cells=("standin_bmult_a",))
    assert "i_a_na" not in figures and "i_b_na" not in figures, log


def test_temp_garbled_cell_fails(tmp_path):
    figures, log = run_bench(tmp_path, TEMP, cells=("standin_bmult_a", "standin_bmult_b_garbled"))
    assert "i_b_na" not in figures, log


# ----------------------------------------------------------------------------
# Bench constants against the design file
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", [TEMP])
def test_bench_ratios_follow_design(bench):
    design = tomllib.loads((ROOT / "design" / "nanobias.toml").read_text())
    ratios = bench_ratios(bench)
    for letter in ("a", "b"):
        devices = design["cell"][f"bmult_{letter}"]["device"]
        assert ratios[letter] == devices["m2"]["m"] / devices["m1"]["m"]
