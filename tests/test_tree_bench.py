# ============================================================================
# test_tree_bench.py   ibias_tree bench figures on a stand-in
# ============================================================================

import pytest

from conftest import printed, run_bench

BENCH = "tree.sp"
SOURCES = ["src1", "src2", "src3", "src4"]
SINKS = ["snk1", "snk2", "snk3", "snk4"]
OUTPUTS = SOURCES + SINKS
VDD = 3.3

# unequal gains, so that a swap or a repeated value shows
GAINS = [1.010, 0.985, 1.004, 0.996, 1.012, 0.990, 1.001, 0.993]
TREE = {"rd": 1e7, "rp": 1e7, "cp": 2e-12, "rn": 2e7, "cn": 2e-12,
        "notch_depth": 0.0, "notch_low": -2.0, "notch_high": -1.0}
for index, output in enumerate(OUTPUTS):
    TREE |= {f"{output}_gain": GAINS[index], f"{output}_low": -1.0, f"{output}_high": VDD + 1}


def tree_run(tmp_path, cells=("standin_ibias_tree",), **overrides):
    return run_bench(tmp_path, BENCH, vdd=VDD, cells=cells, **dict(TREE, **overrides))


# ----------------------------------------------------------------------------
# Copies
# ----------------------------------------------------------------------------

def test_copy_figures_match_hand_calculation(tmp_path):
    run = tree_run(tmp_path)
    assert run.clean, run.log
    expected = [(gain - 1) * 100 for gain in GAINS]
    assert printed(run, "copy_pct") == pytest.approx(expected, abs=1e-4)
    for output, value in zip(OUTPUTS, expected):
        assert printed(run, f"copy_i{output}_pct") == pytest.approx([value], abs=1e-4)


# ----------------------------------------------------------------------------
# Compliance
# ----------------------------------------------------------------------------

# an output that keeps its current over the whole sweep leaves no room
def test_room_on_the_rails(tmp_path):
    run = tree_run(tmp_path)
    assert run.clean, run.log
    assert printed(run, "room_vss_v") == [0.0] * 8
    assert printed(run, "room_vdd_v") == [0.0] * 8


# each output falls 100 %/V past its edge, so it leaves the 1 % band 10 mV
# beyond; the edges lie off the sweep's 10 mV grid and differ by output
HIGHS = [2.803, 2.755, 2.9, 2.61]
LOWS = [0.455, 0.301, 0.622, 0.377]


def test_source_room_to_vdd(tmp_path):
    run = tree_run(tmp_path, **{f"{output}_high": high for output, high in zip(SOURCES, HIGHS)})
    assert run.clean, run.log
    rooms = printed(run, "room_vdd_v")
    assert rooms[:4] == pytest.approx([VDD - high - 0.01 for high in HIGHS], abs=1e-4)
    assert rooms[4:] == [0.0] * 4
    assert printed(run, "room_vss_v") == [0.0] * 8
    for output, high in zip(SOURCES, HIGHS):
        assert printed(run, f"room_vdd_i{output}_v") == pytest.approx([VDD - high - 0.01], abs=1e-4)


def test_sink_room_to_vss(tmp_path):
    run = tree_run(tmp_path, **{f"{output}_low": low for output, low in zip(SINKS, LOWS)})
    assert run.clean, run.log
    rooms = printed(run, "room_vss_v")
    assert rooms[4:] == pytest.approx([low - 0.01 for low in LOWS], abs=1e-4)
    assert rooms[:4] == [0.0] * 4
    assert printed(run, "room_vdd_v") == [0.0] * 8


# the other edge of each kind: a source that sags near VSS, a sink that
# sags near VDD
def test_far_edges(tmp_path):
    run = tree_run(tmp_path, src2_low=0.404, snk3_high=3.005)
    assert run.clean, run.log
    assert printed(run, "room_vss_v") == pytest.approx([0, 0.394, 0, 0, 0, 0, 0, 0], abs=1e-4)
    assert printed(run, "room_vdd_v") == pytest.approx([0, 0, 0, 0, 0, 0, VDD - 3.015, 0], abs=1e-4)


# a notch between the nominal load and an edge at 0.255 V or 3.105 V bounds
# the range at the notch, the side nearer the nominal load
FAR_VSS, FAR_VDD = 0.245, VDD - 3.115


@pytest.mark.parametrize("notch_low, notch_high, room_vss, room_vdd", [
    (0.5, 0.605, [0.605] * 8, [FAR_VDD] * 8),
    (2.0, 2.105, [FAR_VSS] * 4 + [2.105] * 4, [VDD - 2.0] * 4 + [FAR_VDD] * 4),
])
def test_nearest_edge_bounds_the_range(tmp_path, notch_low, notch_high, room_vss, room_vdd):
    overrides = {f"{output}_low": 0.255 for output in OUTPUTS} | {f"{output}_high": 3.105 for output in OUTPUTS}
    run = tree_run(tmp_path, notch_depth=0.05, notch_low=notch_low, notch_high=notch_high, **overrides)
    assert run.clean, run.log
    assert printed(run, "room_vss_v") == pytest.approx(room_vss, abs=0.011)
    assert printed(run, "room_vdd_v") == pytest.approx(room_vdd, abs=0.011)


# a notch just inside the 1 % band leaves the range whole, one just past
# it bounds the range
@pytest.mark.parametrize("depth, bounded", [(0.009, False), (0.011, True)])
def test_band_edge(tmp_path, depth, bounded):
    run = tree_run(tmp_path, notch_depth=depth, notch_low=2.5, notch_high=2.6)
    assert run.clean, run.log
    rooms = printed(run, "room_vdd_v")
    assert rooms[:4] == pytest.approx([VDD - 2.5 if bounded else 0.0] * 4, abs=0.011)


# ----------------------------------------------------------------------------
# Gate filters
# ----------------------------------------------------------------------------

# tau = R C of each line, with the slower line on either side
@pytest.mark.parametrize("rp, rn", [(1e7, 2e7), (3e7, 1.5e7)])
def test_filter_tau_matches_rc(tmp_path, rp, rn):
    run = tree_run(tmp_path, rp=rp, rn=rn, cp=2e-12, cn=2.5e-12)
    assert run.clean, run.log
    assert printed(run, "tau_p_us") == pytest.approx([rp * 2e-12 * 1e6], rel=0.01)
    assert printed(run, "tau_n_us") == pytest.approx([rn * 2.5e-12 * 1e6], rel=0.01)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_cell_fails(tmp_path):
    run = tree_run(tmp_path, cells=())
    assert run.status != 0 and not run.figures
    assert "unknown subckt: xdut" in run.log


def test_garbled_cell_fails(tmp_path):
    run = tree_run(tmp_path, cells=("standin_ibias_tree_garbled",))
    assert run.status != 0 and not run.figures
