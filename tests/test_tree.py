# ============================================================================
# test_tree.py   bias tree table, gate filter window and its estimates
# ============================================================================

import math

import numpy as np
import pytest

from conftest import ROOT
from truebias import design, floorplan, layout, tree
from truebias.weighting import SizerError

FREQ = np.linspace(10.0, 1e5, 20001)


@pytest.fixture(scope="module")
def units():
    return design.load(ROOT / "design" / "nanobias.toml").units


# ----------------------------------------------------------------------------
# Filtered noise
# ----------------------------------------------------------------------------

def test_filtered_noise_of_a_flat_density_by_hand():
    # d^2 times the integral of 1 / (1 + (2 pi f tau)^2) from f1 to f2
    density = np.full_like(FREQ, 2e-12)
    tau = 20e-6
    w = 2 * math.pi * tau
    hand = 2e-12 * math.sqrt((math.atan(w * FREQ[-1]) - math.atan(w * FREQ[0])) / w)
    assert tree.filtered_noise(FREQ, density, tau) == pytest.approx(hand, rel=1e-4)
    assert tree.filtered_noise(FREQ, density, 0.0) == pytest.approx(2e-12 * math.sqrt(FREQ[-1] - FREQ[0]), rel=1e-6)
    # an uncorrelated addition
    assert tree.filtered_noise(FREQ, density, tau, 3e-10) == pytest.approx(math.hypot(hand, 3e-10), rel=1e-4)


@pytest.mark.parametrize("freq, density", [
    (FREQ[::-1], np.full_like(FREQ, 1e-12)), (FREQ, np.full(10, 1e-12)), (FREQ[:1], np.full(1, 1e-12))])
def test_filtered_noise_refuses_a_garbled_spectrum(freq, density):
    with pytest.raises(SizerError, match="rising frequencies"):
        tree.filtered_noise(freq, density, 1e-6)


def test_tau_for_noise_inside_and_past():
    density = np.full_like(FREQ, 3e-12)
    unfiltered = tree.filtered_noise(FREQ, density, 0.0)
    assert tree.tau_for_noise(FREQ, density, unfiltered * (1 + 1e-9)) == 0.0
    tau = tree.tau_for_noise(FREQ, density, 0.5 * unfiltered)
    assert tree.filtered_noise(FREQ, density, tau) <= 0.5 * unfiltered
    assert tree.filtered_noise(FREQ, density, tau * 0.999) > 0.5 * unfiltered
    with pytest.raises(SizerError, match="no filter of up to"):
        tree.tau_for_noise(FREQ, density, 1e-3 * unfiltered, most=1e-4)


# ----------------------------------------------------------------------------
# Window and choice
# ----------------------------------------------------------------------------

def test_window_ends_by_hand():
    density = np.full_like(FREQ, 3e-12)
    limit = 0.6 * tree.filtered_noise(FREQ, density, 0.0)
    win = tree.window(FREQ, density, limit, 0.0, 200e-6, 500e-6, 8.0)
    factor = math.log(8.0 * tree.STEP_V / tree.SETTLE_BAND)
    assert win.settle_factor == pytest.approx(factor)
    assert win.tau_max == pytest.approx(300e-6 / factor)
    assert win.tau_min == pytest.approx(tree.tau_for_noise(FREQ, density, limit))


@pytest.mark.parametrize("tau_min, tau_max, empty", [(10e-6, 10e-6, False), (10e-6, 10e-6 * (1 - 1e-9), True)])
def test_window_empty_just_past(tau_min, tau_max, empty):
    win = tree.Window(tau_min, tau_max, 200e-6, 6.6)
    assert win.empty is empty
    if empty:
        with pytest.raises(SizerError, match="the filter window is empty"):
            tree.choose(win, {"p": 1e6, "n": 1e6}, {"p": 1e6, "n": 1e6}, 1.0)


@pytest.mark.parametrize("order", [("p", "n"), ("n", "p")])
def test_choose_sizes_each_line_for_its_own_resistance(order):
    # unequal resistances in both orders: each line gets its own capacitor
    resistance = dict(zip(order, (2e6, 4e6)))
    win = tree.Window(10e-6, 100e-6, 200e-6, 6.6)
    series, sides, taus = tree.choose(win, resistance, resistance, 1.2)
    for kind in ("p", "n"):
        assert series[kind] == 2
        cap = sides[kind] ** 2 * tree.MIM_DENSITY
        assert taus[kind][0] == pytest.approx(2 * resistance[kind] * cap * tree.CAP_CORNERS["bcs"])
        assert taus[kind][0] == pytest.approx(12e-6, rel=0.01)
        assert taus[kind][1] == pytest.approx(taus[kind][0] * 1.1 / 0.9)
    assert sides[order[0]] > sides[order[1]]


def test_choose_adds_series_units_past_one_mim_device():
    # 2 units of 0.1 Mohm need 30 pF for 6 us, past 75 um a side; 10 units need 6.7 pF
    win = tree.Window(5e-6, 100e-6, 200e-6, 6.6)
    series, sides, _ = tree.choose(win, {"p": 1e5, "n": 1e5}, {"p": 1e5, "n": 1e5}, 1.2)
    assert series["p"] == series["n"]
    assert series["p"] % 2 == 0
    cap = sides["p"] ** 2 * tree.MIM_DENSITY
    assert sides["p"] <= tree.MIM_SIDE
    assert series["p"] * 1e5 * cap * 0.9 == pytest.approx(6e-6, rel=0.01)
    assert (series["p"] - 2) * 1e5 * tree.MIM_SIDE ** 2 * tree.MIM_DENSITY * 0.9 < 6e-6


@pytest.mark.parametrize("slow, passes", [(1.0, True), (1.3, False)])
def test_choose_checks_the_start_up_end(slow, passes):
    # tau at the start-up corner is 1.1 / 0.9 times the noise corner's for equal resistance
    win = tree.Window(10e-6, 12e-6 * 1.1 / 0.9 * 1.0001, 200e-6, 6.6)
    args = (win, {"p": 2e6, "n": 2e6}, {"p": 2e6 * slow, "n": 2e6 * slow}, 1.2)
    if passes:
        tree.choose(*args)
    else:
        with pytest.raises(SizerError, match="past tau_max"):
            tree.choose(*args)


def test_choose_keeps_a_least_filter_where_noise_needs_none():
    win = tree.Window(0.0, 50e-6, 200e-6, 6.6)
    _, _, taus = tree.choose(win, {"p": 2e6, "n": 2e6}, {"p": 2e6, "n": 2e6}, 1.2)
    assert taus["p"][0] == pytest.approx(tree.TAU_LEAST, rel=0.05) or taus["p"][0] >= tree.TAU_LEAST


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def wave(excursions, final=100e-9, span=1.5e-3, step=1e-6):
    time = np.arange(0.0, span + step / 2, step)
    current = np.full_like(time, final)
    for start, stop in excursions:
        current[(time >= start) & (time < stop)] = final * 1.02
    return time, current


@pytest.mark.parametrize("excursions", [[(100e-6, 300e-6), (400e-6, 420e-6)], [(100e-6, 120e-6), (400e-6, 600e-6)]])
def test_settle_time_takes_the_last_excursion(excursions):
    time, current = wave(excursions)
    last = max(stop for _, stop in excursions)
    assert tree.settle_time(time, current) == pytest.approx(last, abs=1.5e-6)


@pytest.mark.parametrize("offset, outside", [(0.0099, False), (0.0101, True)])
def test_settle_band_just_inside_and_just_past(offset, outside):
    time, current = wave([])
    current[500] *= 1 + offset
    assert (tree.settle_time(time, current) > 0) is outside


@pytest.mark.parametrize("final, passes", [(50.1e-9, True), (49.9e-9, False)])
def test_settle_refuses_a_low_final_value(final, passes):
    time, current = wave([], final=final)
    if passes:
        assert tree.settle_time(time, current) == 0.0
    else:
        with pytest.raises(SizerError, match="under 50 nA"):
            tree.settle_time(time, current)


def ran(table_name, rows, log=""):
    """A run_deck stand-in that writes the table ngspice would and prints log."""
    def run_deck(name, text, folder):
        np.savetxt(folder / table_name, rows)
        return folder / f"{name}.sp", log
    return run_deck


def test_core_settle_takes_the_slower_output(tmp_path, monkeypatch):
    # IREFN settles at 100 us, IREFP at 400 us
    time, irefn = wave([(0.0, 100e-6)])
    _, irefp = wave([(0.0, 400e-6)])
    monkeypatch.setattr(tree, "run_deck", ran("outputs.txt", np.column_stack([time, irefn, -irefp])))
    assert tree.core_settle("", "ss", -20.0, 3.0, tmp_path) == pytest.approx(400e-6, abs=1.5e-6)


@pytest.mark.parametrize("iout, live", [(50.1e-9, True), (49.9e-9, False)])
def test_core_noise_refuses_a_core_under_50_na(tmp_path, monkeypatch, iout, live):
    spectrum = np.column_stack([FREQ[:20], np.full(20, 1e-13)])
    monkeypatch.setattr(tree, "run_deck", ran("spectrum.txt", spectrum, f"iout = {iout!r}\n"))
    if live:
        freq, density = tree.core_noise("", "ff", 80.0, 3.6, tmp_path)
        assert freq.tolist() == FREQ[:20].tolist() and np.all(density == 1e-13)
    else:
        with pytest.raises(SizerError, match="IREFN carries 49.90 nA"):
            tree.core_noise("", "ff", 80.0, 3.6, tmp_path)


# ----------------------------------------------------------------------------
# Table and ngspice estimates
# ----------------------------------------------------------------------------

def test_tree_table_matches_the_templates(units):
    devices, arrays, caps = tree.tree_table({"p": 4, "n": 6}, {"p": 50.0, "n": 40.0}, units)
    assert set(devices) == set(design.TREE) == set(layout.TOPOLOGY["tree"])
    assert sorted(m for _, _, members in arrays.values() for m in members) == sorted(devices)
    assert devices["tpr"][3] == 4 and devices["tnr"][3] == 6
    assert caps["cp"] == (50.0, 50.0, "pf", "VDD") and caps["cn"] == (40.0, 40.0, "nf", "VSS")
    rows = floorplan.with_rows(devices, arrays, units, "tree")
    for name, (kind, style, count, members) in rows.items():
        assert count >= 1 and members == arrays[name][2]


def test_series_resistance_in_ngspice(units, tmp_path):
    hot = tree.series_resistance(units, "ff", 80.0, 3.6, tmp_path / "hot")
    cold = tree.series_resistance(units, "ss", -20.0, 3.0, tmp_path / "cold")
    for kind in ("p", "n"):
        # a unit at a quarter of 100 nA: of the order of n U_T over 25 nA
        assert 0.3e6 < hot[kind] < 30e6 and 0.3e6 < cold[kind] < 30e6


def test_series_resistance_fails_on_a_broken_deck(units, tmp_path, monkeypatch):
    monkeypatch.setattr(tree, "series_deck", lambda *args: "* broken\nXu0 a b c nokit_pmos\n.end\n")
    with pytest.raises(SizerError, match="series"):
        tree.series_resistance(units, "tt", 27.0, 3.3, tmp_path)


def test_copy_line_by_hand(units):
    # a source passes its upper unit's gds at VDD - 1 V; a sink's lower pair
    # is cascoded, so it passes gds times the cascode's gds / gm
    from truebias import stage
    tables = stage.Tables(ROOT / "build")
    found = tree.copy_line(tables, units, 3.3)
    _, _, gds = tables.point("pmos", units["pmos"].w, tree.LENGTH, 2.3, 100e-9)
    assert found["src"] == pytest.approx(gds / 100e-9, rel=1e-9)
    _, _, low = tables.point("nmos", units["nmos"].w, tree.LENGTH, 1.0, 100e-9)
    _, gm_c, gds_c = tables.point("nmos", units["nmos"].w, tree.LENGTH, 1.3, 25e-9)
    assert found["snk"] == pytest.approx(low * gds_c / gm_c / 100e-9, rel=1e-9)
    # the cascode makes the sink far flatter than the source
    assert found["snk"] < found["src"] / 10


@pytest.mark.parametrize("text, message", [
    (None, "no readable table.txt"), ("1 2\n3 x\n", "no readable table.txt"),
    ("1 2\n3 4\n", "not a table of 3 finite columns"), ("1 2 3\n4 nan 6\n", "not a table of 3 finite columns"),
    ("1 2 3\n", "at least 2 rows")])
def test_read_table_refuses_a_missing_or_garbled_table(tmp_path, text, message):
    path = tmp_path / "table.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SizerError, match=message):
        tree.read_table(path, 3, 2, "deck.sp")


def test_read_table_reads_a_good_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("1 2 3\n4 5 6\n")
    assert tree.read_table(path, 3, 2, "deck.sp").tolist() == [[1, 2, 3], [4, 5, 6]]
