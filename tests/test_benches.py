# ============================================================================
# test_benches.py   bench figures and working-state checks on stand-ins
# ============================================================================

import math
import re
import tomllib

import pytest

from conftest import NOMINAL, ROOT, bench_ratios, run_bench
from truebias import design, render

TEMP = "bmult_temp.sp"
LINE = "bmult_line.sp"
PAIR = "bmult_pair.sp"

# the measure that gates each cell's figures, and the figure it gates
GATES = {
    (TEMP, "a"): ("gate_a", "i_a_na"), (TEMP, "b"): ("gate_b", "i_b_na"),
    (LINE, "a"): ("gate_a_v", "line_a_pct_v"), (LINE, "b"): ("gate_b_v", "line_b_pct_v"),
    (PAIR, "a"): ("gate_a", None), (PAIR, "b"): ("gate_b", None),
}


def holds(run, bench, cell):
    """True when the cell's gate passed, False when it refused the cell.

    The pair bench prints no figure of either cell, so there the gate's own
    printed value is read instead, and a refused cell must leave a counted
    sample with a yield of 0."""
    measure, figure = GATES[(bench, cell)]
    passed = run.passed(measure) if figure is None else figure in run.figures
    if bench == PAIR:
        assert counted(run), run.log
    if passed:
        assert not run.refused(measure), run.log
        return True
    assert run.refused(measure), run.log
    if bench == PAIR:
        assert run.figures["yield_pair"] == 0
    return False


def counted(run):
    """True when signoff would keep the pair run as a sample.

    signoff voids a run on any ngspice error, and on a failed measure that
    another line of the deck reads. A failed gate is allowed only because no
    other line reads it. The gates' lines do not depend on the weights, so
    the deck is rendered with one pair of them."""
    deck = "\n".join(line for line in pair_deck(26, 20).splitlines() if not line.startswith("*"))
    failed = re.findall(r"^\s*meas dc (\w+) .* failed!$", run.log, re.M)
    read = [name for name in failed if len(re.findall(rf"(?<![\w.]){name}\b", deck)) > 1]
    errors = [line for line in run.log.splitlines()
              if re.match(r"\s*(error|warning)", line, re.I) and not re.match(r"\s*error: measure\s", line, re.I)]
    return run.status == 0 and not read and not errors and "yield_pair" in run.figures


# ----------------------------------------------------------------------------
# Figures against hand calculation
# ----------------------------------------------------------------------------

def test_temp_figures_match_hand_calculation(tmp_path):
    run = run_bench(tmp_path, TEMP)
    figures = run.figures
    assert run.clean, run.log
    # linear in T: box TC is the slope itself, I at 27 C is i0
    assert figures["i_a_na"] == pytest.approx(30.0, rel=1e-4)
    assert figures["i_b_na"] == pytest.approx(20.0, rel=1e-4)
    assert figures["tc_a_ppm"] == pytest.approx(2000.0, rel=1e-3)
    assert figures["tc_b_ppm"] == pytest.approx(4000.0, rel=1e-3)
    assert figures["tc_gap_ppm"] == pytest.approx(2000.0, rel=1e-3)
    # 1.4 x U_T(27 C) x ln(K2/K1)
    assert figures["vds5_a_mv"] == pytest.approx(1.4 * 25.865 * math.log(NOMINAL["a_ratio"]), rel=1e-3)


@pytest.mark.parametrize("tc_a, tc_b", [(2e-3, -1e-3), (-1e-3, 2e-3)])
def test_temp_sign_follows_slope_in_both_orders(tmp_path, tc_a, tc_b):
    run = run_bench(tmp_path, TEMP, a_tc=tc_a, b_tc=tc_b)
    assert run.clean, run.log
    assert run.figures["tc_a_ppm"] == pytest.approx(tc_a * 1e6, rel=1e-3)
    assert run.figures["tc_b_ppm"] == pytest.approx(tc_b * 1e6, rel=1e-3)
    assert run.figures["tc_gap_ppm"] == pytest.approx((tc_b - tc_a) * 1e6, rel=1e-3)


def test_line_figures_match_hand_calculation(tmp_path):
    run = run_bench(tmp_path, LINE, a_line=0.004, b_line=-0.002)
    assert run.clean, run.log
    # linear in VDD: (max - min) / (I at 3.3 V x 0.6 V) is the slope
    assert run.figures["line_a_pct_v"] == pytest.approx(0.4, rel=1e-3)
    assert run.figures["line_b_pct_v"] == pytest.approx(0.2, rel=1e-3)


# ----------------------------------------------------------------------------
# Working state, a case on each side of every limit
# ----------------------------------------------------------------------------

# the temp sweep's lowest current is at -20 C, where it is i0 (1 - 47 tc)
@pytest.mark.parametrize("floor, expected", [(0.99e-9, False), (1.01e-9, True)])
def test_temp_current_floor(tmp_path, floor, expected):
    tc = 2e-3
    run = run_bench(tmp_path, TEMP, a_tc=tc, a_i0=floor / (1 - 47 * tc))
    assert holds(run, TEMP, "a") == expected


# the line sweep's lowest current is at 3.0 V when the current rises with the supply
@pytest.mark.parametrize("floor, expected", [(0.99e-9, False), (1.01e-9, True)])
def test_line_current_floor(tmp_path, floor, expected):
    slope = 0.1
    run = run_bench(tmp_path, LINE, a_line=slope, a_i0=floor / (1 - 0.3 * slope))
    assert holds(run, LINE, "a") == expected


@pytest.mark.parametrize("bench", [TEMP, LINE])
@pytest.mark.parametrize("cell", ["a", "b"])
@pytest.mark.parametrize("n, expected", [(0.99, False), (1.01, True), (1.99, True), (2.01, False)])
def test_vds5_window(tmp_path, bench, cell, n, expected):
    run = run_bench(tmp_path, bench, **{f"{cell}_n": n})
    assert holds(run, bench, cell) == expected


# temp holds the supply at 3.3 V, and line's lowest supply is 3.0 V
@pytest.mark.parametrize("bench, vdd", [(TEMP, 3.3), (LINE, 3.0)])
@pytest.mark.parametrize("headroom, expected", [(0.99, False), (1.01, True)])
def test_m6_headroom(tmp_path, bench, vdd, headroom, expected):
    run = run_bench(tmp_path, bench, a_g5=vdd - headroom)
    assert holds(run, bench, "a") == expected


@pytest.mark.parametrize("bench", [TEMP, LINE])
def test_high_state_is_refused(tmp_path, bench):
    # about 500 nA with g5 near VDD, the second state of the loop
    run = run_bench(tmp_path, bench, a_i0=500e-9, a_g5=3.25, a_n=3)
    assert not holds(run, bench, "a")
    assert holds(run, bench, "b")


@pytest.mark.parametrize("bench", [TEMP, LINE])
def test_missing_cell_fails(tmp_path, bench):
    run = run_bench(tmp_path, bench, cells=("standin_bmult_a",))
    assert run.status != 0 and not run.figures
    assert "unknown subckt: xb vddb 0 nbb pbb bmult_b" in run.log


@pytest.mark.parametrize("bench", [TEMP, LINE])
def test_garbled_cell_fails(tmp_path, bench):
    run = run_bench(tmp_path, bench, cells=("standin_bmult_a", "standin_bmult_b_garbled"))
    assert run.status != 0 and not run.figures
    assert "syntax error, in expression" in run.log


# ----------------------------------------------------------------------------
# Bench constants against the design file
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", [TEMP, LINE])
def test_bench_ratios_follow_design(bench):
    design = tomllib.loads((ROOT / "design" / "nanobias.toml").read_text())
    ratios = bench_ratios(bench)
    assert set(ratios) == {"a", "b"}
    for letter in ("a", "b"):
        devices = design["cell"][f"bmult_{letter}"]["device"]
        assert ratios[letter] == devices["m2"]["m"] / devices["m1"]["m"]


# ----------------------------------------------------------------------------
# Weighted pair bench, rendered with given units
# ----------------------------------------------------------------------------

def pair_deck(alpha, beta, mirror=14, i_trim=20.0):
    nanobias = design.load(ROOT / "design" / "nanobias.toml")
    nanobias.trim = {"mirror_units": mirror, "alpha_units": alpha, "beta_units": beta, "i_core_na": i_trim}
    return render.render_pair_bench(nanobias)


# 105 ppm/C and 667 ppm/C, on each side of the 400 ppm/C of the yield
@pytest.mark.parametrize("alpha, beta, passes", [(26, 20, 1), (20, 12, 0)])
def test_pair_figures_match_hand_calculation(tmp_path, alpha, beta, passes):
    # stand-ins of 30 nA at 2000 ppm/C and 20 nA at 4000 ppm/C, both lines:
    # the output is a line too, so its box TC is its slope over its 27 C value
    run = run_bench(tmp_path, "bmult_pair.sp", deck_text=pair_deck(alpha, beta))
    assert run.clean, run.log
    wa, wb = alpha / 14, beta / 14
    out = wa * 30.0 - wb * 20.0
    slope = wa * 30.0 * 2000e-6 - wb * 20.0 * 4000e-6
    assert run.figures["i_pair_na"] == pytest.approx(out, rel=1e-4)
    assert run.figures["tc_pair_ppm"] == pytest.approx(abs(slope) / out * 1e6, rel=1e-3)
    assert run.figures["dev_pair_pct"] == pytest.approx((out / 20.0 - 1) * 100, rel=1e-3)
    assert run.figures["yield_pair"] == passes


def test_pair_refuses_a_cell_out_of_its_working_state(tmp_path):
    run = run_bench(tmp_path, "bmult_pair.sp", deck_text=pair_deck(26, 20), a_i0=500e-9, a_g5=3.25, a_n=3)
    assert "tc_pair_ppm" not in run.figures
    assert run.refused("gate_a")
    assert counted(run) and run.figures["yield_pair"] == 0


def test_pair_refuses_a_negative_output(tmp_path):
    # 14 / 14 x 30 nA - 28 / 14 x 20 nA = -10 nA, whose box TC would come out
    # negative and so below 400 ppm/C
    run = run_bench(tmp_path, "bmult_pair.sp", deck_text=pair_deck(14, 28))
    assert "tc_pair_ppm" not in run.figures
    assert run.refused("gate_out")
    assert counted(run) and run.figures["yield_pair"] == 0


def test_pair_bench_follows_the_trim():
    nanobias = design.load(ROOT / "design" / "nanobias.toml")
    text = render.render_pair_bench(nanobias)
    trim = nanobias.trim
    assert f"let weight_a = {int(trim['alpha_units'])}/{int(trim['mirror_units'])}" in text
    assert f"let weight_b = {int(trim['beta_units'])}/{int(trim['mirror_units'])}" in text
    ratios = dict(re.findall(r"^let ratio_(\w) = (\S+)$", text, re.M))
    assert float(ratios["a"]) == nanobias.cells["bmult_a"].ratio
    assert float(ratios["b"]) == nanobias.cells["bmult_b"].ratio


# ----------------------------------------------------------------------------
# Weighted pair bench, working state of each cell
# ----------------------------------------------------------------------------

OTHER = {"a": "b", "b": "a"}
SWEEP_END = {"cold": -20.0, "hot": 80.0}


def pair_run(tmp_path, cell, **figures):
    """Run the pair bench with the given figures of one cell."""
    overrides = {f"{cell}_{name}": value for name, value in figures.items()}
    return run_bench(tmp_path, PAIR, deck_text=pair_deck(26, 20), **overrides)


def reach(value, half, rising):
    """Figure at 27 C and slope per C that meet value at the end of one half.

    The slope is 0.005 per C towards that end, so the other end lies 0.5 back
    from value. In half "both" the figure is flat."""
    if half == "both":
        return value, 0.0
    slope = 0.005 if rising == (half == "hot") else -0.005
    return value - slope * (SWEEP_END[half] - 27), slope


@pytest.mark.parametrize("cell", ["a", "b"])
@pytest.mark.parametrize("half", ["both", "cold", "hot"])
@pytest.mark.parametrize("n, expected", [(0.99, False), (1.01, True), (1.99, True), (2.01, False)])
def test_pair_vds5_window(tmp_path, cell, half, n, expected):
    n27, slope = reach(n, half, rising=n > 1.5)
    run = pair_run(tmp_path, cell, n=n27, n_tc=slope)
    assert holds(run, PAIR, cell) == expected
    assert holds(run, PAIR, OTHER[cell])


@pytest.mark.parametrize("cell", ["a", "b"])
@pytest.mark.parametrize("half", ["both", "cold", "hot"])
@pytest.mark.parametrize("headroom, expected", [(0.99, False), (1.01, True)])
def test_pair_m6_headroom(tmp_path, cell, half, headroom, expected):
    g5, slope = reach(3.3 - headroom, half, rising=True)
    run = pair_run(tmp_path, cell, g5=g5, g5_tc=slope)
    assert holds(run, PAIR, cell) == expected
    assert holds(run, PAIR, OTHER[cell])


# the current falls by 2000 ppm/C towards the named end, where it is lowest
@pytest.mark.parametrize("cell", ["a", "b"])
@pytest.mark.parametrize("half", ["cold", "hot"])
@pytest.mark.parametrize("floor, expected", [(0.99e-9, False), (1.01e-9, True)])
def test_pair_current_floor(tmp_path, cell, half, floor, expected):
    tc = 2e-3 if half == "cold" else -2e-3
    i0 = floor / (1 + tc * (SWEEP_END[half] - 27))
    run = pair_run(tmp_path, cell, i0=i0, tc=tc)
    assert holds(run, PAIR, cell) == expected
    assert holds(run, PAIR, OTHER[cell])


@pytest.mark.parametrize("cells, message", [
    (("standin_bmult_a",), "unknown subckt: xb vddb 0 nbb pbb bmult_b"),
    (("standin_bmult_a", "standin_bmult_b_garbled"), "syntax error, in expression"),
])
def test_pair_bad_cell_fails(tmp_path, cells, message):
    run = run_bench(tmp_path, PAIR, deck_text=pair_deck(26, 20), cells=cells)
    assert run.status != 0 and not run.figures
    assert message in run.log
    assert not run.passed("gate_a") and not run.passed("gate_b")


# ----------------------------------------------------------------------------
# Weighted pair bench, 0/1 yield of a sample
# ----------------------------------------------------------------------------

# with weights 26/14 and 20/14 the output at 27 C is 380/14 nA, and cell B
# keeps its 4000 ppm/C
OUT27_NA = (26 * 30.0 - 20 * 20.0) / 14


def output_slope_tc(slope_na):
    """TC of cell A that gives the weighted output this slope in nA per C."""
    return (14 * slope_na + 20 * 20.0 * NOMINAL["b_tc"]) / (26 * 30.0)


# the output is a line that ends at share x its 27 C value at one end, so it
# is negative there alone, or just above zero with a box TC far over 400
@pytest.mark.parametrize("half", ["cold", "hot"])
@pytest.mark.parametrize("share, positive", [(0.01, True), (-0.01, False)])
def test_pair_yield_counts_a_negative_end_as_lost(tmp_path, half, share, positive):
    slope = OUT27_NA * (share - 1) / (SWEEP_END[half] - 27)
    run = run_bench(tmp_path, PAIR, deck_text=pair_deck(26, 20), a_tc=output_slope_tc(slope))
    assert counted(run), run.log
    assert run.figures["yield_pair"] == 0
    assert ("tc_pair_ppm" in run.figures) == positive
    assert bool(run.refused("gate_out")) != positive
    if positive:
        assert run.figures["tc_pair_ppm"] > 10000


# a rising output is lowest at -20 C and a falling one at 80 C
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("tc_ppm, passes", [(396.0, 1), (404.0, 0)])
def test_pair_yield_tc_limit(tmp_path, sign, tc_ppm, passes):
    slope = sign * tc_ppm * 1e-6 * OUT27_NA
    run = run_bench(tmp_path, PAIR, deck_text=pair_deck(26, 20), a_tc=output_slope_tc(slope))
    assert run.clean and counted(run), run.log
    assert run.figures["tc_pair_ppm"] == pytest.approx(tc_ppm, rel=1e-3)
    assert run.figures["yield_pair"] == passes


def test_pair_yield_of_the_nominal_stand_ins(tmp_path):
    run = run_bench(tmp_path, PAIR, deck_text=pair_deck(26, 20))
    assert run.clean and counted(run), run.log
    assert run.figures["yield_pair"] == 1
