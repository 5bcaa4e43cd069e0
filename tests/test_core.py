# ============================================================================
# test_core.py   iref_core device table and start-up pull-up sizing
# ============================================================================

import math

import numpy as np
import pytest

from conftest import ROOT
from truebias import core, design, layout, loop, mismatch, render, targets
from truebias.layout import pattern
from truebias.weighting import SizerError

TRIM = {"mirror_units": 14, "alpha_units": 22, "beta_units": 17, "output_ratio": 6}
STACKS = {"sub": 3, "nmos": 7, "pmos": 5}


@pytest.fixture(scope="module")
def nanobias():
    return design.load(ROOT / "design" / "nanobias.toml")


@pytest.fixture(scope="module")
def table(nanobias):
    return core.core_table(nanobias.cells, TRIM, STACKS, 5, nanobias.units)


# ----------------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------------

def test_every_template_device_is_in_the_table(table):
    devices, arrays = table
    assert set(devices) == set(design.CORE)
    placed = [m for _, _, _, members in arrays.values() for m in members]
    assert sorted(placed) == sorted(devices)


def test_weights_sit_in_their_cells_mirror_arrays(table):
    _, arrays = table
    assert {"alpha", "alphac"} <= set(arrays["a_mirror"][3])
    assert {"beta", "betac"} <= set(arrays["b_mirror"][3])


def test_centroid_arrays_keep_one_odd_group_at_most(table):
    devices, arrays = table
    for name, (_, style, rows, members) in arrays.items():
        if style != "centroid":
            continue
        odd = [m for m in members if devices[m][2] * devices[m][3] % 2]
        assert len(odd) <= 1, (name, odd)
        counts = {m: devices[m][2] * devices[m][3] for m in members}
        pattern.common_centroid(counts, rows)


@pytest.mark.parametrize("stack, expected", [(1, 2), (2, 2), (7, 8), (8, 8)])
def test_mirror_stacks_round_up_to_even(nanobias, stack, expected):
    devices, _ = core.core_table(nanobias.cells, TRIM, {"sub": stack, "nmos": stack, "pmos": stack}, 5,
                                 nanobias.units)
    assert devices["subd"][3] == devices["sub"][3] == expected
    assert devices["outnd"][3] == devices["outn"][3] == devices["outn1"][3] == expected
    assert devices["outpd"][3] == devices["outp"][3] == expected


def test_output_copies_follow_the_ratio(table):
    devices, _ = table
    assert devices["outn"][2] == devices["outp"][2] == TRIM["output_ratio"]
    assert devices["outnd"][2] == 1
    # the pMOS diode and its feed carry FEED times the core current, so
    # IREFP is FEED x output_ratio / FEED times the core too
    assert devices["outn1"][2] == devices["outpd"][2] == core.FEED
    assert devices["outp"][2] / devices["outpd"][2] * devices["outn1"][2] / devices["outnd"][2] == TRIM["output_ratio"]
    # each cascode carries its copy's current at the diode's density
    assert devices["outnc"][2] / devices["outndc"][2] == TRIM["output_ratio"]
    assert devices["outn1c"][2] / devices["outndc"][2] == core.FEED
    assert devices["outpc"][2] / devices["outpdc"][2] == TRIM["output_ratio"] / core.FEED


# gate area on g5, by hand: loop A, M6 24 x 0.5 x 10 um and M5 5 x 0.5 x 9.14 um,
# 142.85 um2, a quarter of it 3.57 pMOS units of 1 x 10 um; loop B, M6 14
# units and M5 5 x 0.5 x 9.13 um, 92.825 um2, 2.32 units
def test_kick_capacitor_follows_the_g5_gate_area(nanobias):
    cells = nanobias.cells
    assert core.KICK_SHARE == 0.25
    assert cells["bmult_a"].devices["m6"].units == 24 and cells["bmult_b"].devices["m6"].units == 14
    assert core.kick_units(cells["bmult_a"], nanobias.units) == 4
    assert core.kick_units(cells["bmult_b"], nanobias.units) == 3


# 80 um2 on g5 is exactly two units
@pytest.mark.parametrize("m5_l, expected", [(10.0, 2), (10.01, 3)])
def test_kick_units_round_up(nanobias, m5_l, expected):
    devices = {"m5": design.Device("m5", "nmos", m5_l, 1, 8), "m6": design.Device("m6", "nmos", 10.0, 1, 8)}
    cell = design.Cell("loop", "core", "", devices, {})
    assert core.kick_units(cell, nanobias.units) == expected


def test_kick_capacitor_sits_on_the_inverter_output(table):
    devices, arrays = table
    for side in design.LOOPS:
        assert devices[f"{side}_suk"][0] == "pmos" and f"{side}_suk" in arrays["startp"][3]
        assert layout.TOPOLOGY["core"][f"{side}_suk"] == ("VDD", f"{side}_su", "VDD")


@pytest.mark.parametrize("copies, mirror, expected", [(14, 14, 2), (15, 14, 4), (22, 14, 4), (29, 14, 6)])
def test_cascode_units(copies, mirror, expected):
    assert core.cascode_units(copies, mirror) == expected


@pytest.mark.parametrize("loop, cell", [("a", "bmult_a"), ("b", "bmult_b")])
def test_inverter_nmos_has_the_aspect_of_m1_or_more(nanobias, table, loop, cell):
    devices, _ = table
    m1 = nanobias.cells[cell].devices["m1"]
    kind, length, m, stack, _ = devices[f"{loop}_sun"]
    assert kind == "nmos" and stack == 1
    width = nanobias.units["nmos"].w
    assert m * width / length >= m1.m * width / m1.l - 1e-12
    assert (m - 1) * width / length < m1.m * width / m1.l


def test_pullups_are_diode_stacks(table):
    devices, _ = table
    for loop in design.LOOPS:
        assert devices[f"{loop}_sup"] == ("pmos", core.LENGTH, 1, 5, True)


def test_netlist_and_layout_list_the_same_devices(nanobias, table):
    cell = core.design_cell(*table)
    netlist = render.render_cell(design.Design(nanobias.path, nanobias.kit, nanobias.units,
                                               {"iref_core": cell}), "iref_core")
    drawn = {line.split()[0][1:] for line in netlist.splitlines()
             if line.startswith("X") and not line.startswith("Xdummy")}
    expected = set()
    for name, dev in cell.devices.items():
        expected |= {name} if dev.stack == 1 else {f"{name}_{k + 1}" for k in range(dev.stack)}
    assert drawn == expected
    assert set(cell.devices) == set(layout.TOPOLOGY["core"])


def test_diode_stack_units_tie_gate_to_drain(nanobias, table):
    cell = core.design_cell(*table)
    netlist = render.render_cell(design.Design(nanobias.path, nanobias.kit, nanobias.units,
                                               {"iref_core": cell}), "iref_core")
    for line in netlist.splitlines():
        if line.startswith("Xa_sup_") or line.startswith("Xb_sup_"):
            drain, gate = line.split()[1:3]
            assert drain == gate, line
    built = layout.build(cell, nanobias.units)
    for array in built.arrays:
        for site in array.sites:
            if site.group in ("a_sup", "b_sup"):
                assert site.gate in (site.left, site.right), site


def test_diode_flag_only_on_the_pullups(nanobias, table, tmp_path):
    devices, arrays = table
    text = (ROOT / "design" / "nanobias.toml").read_text()
    # the committed core is cut out, so that each case adds its own
    start = text.index("[cell.iref_core]")
    text = text[:start] + text[text.index("[prediction]", start):]
    broken = dict(devices)
    broken["sub"] = broken["sub"][:4] + (True,)
    path = tmp_path / "nanobias.toml"
    path.write_text(text + core.format_cell(broken, arrays))
    with pytest.raises(design.DesignError, match="device 'sub': diode must be left out"):
        design.load(path)
    path.write_text(text + core.format_cell(devices, arrays))
    assert design.load(path).cells["iref_core"].devices["a_sup"].diode


# ----------------------------------------------------------------------------
# Start-up pull-up
# ----------------------------------------------------------------------------

def stand_in(currents):
    """A pull-up current function from a table of stack -> (cold, hot) currents."""
    def current_of(stack, unit, vdd, temps_c, folder):
        return np.array(currents[stack])
    return current_of


@pytest.mark.parametrize("hot, expected", [(0.5e-9, 4), (0.5e-9 + 1e-15, 5)])
def test_pullup_stack_limit_inside_and_past(nanobias, tmp_path, hot, expected):
    table = {2: (1e-6, 2e-6), 3: (1e-8, 3e-8), 4: (1e-12, hot), 5: (1e-14, 1e-11)}
    stack, worst = core.pullup_stack(nanobias.units["pmos"], 3.6, [-20, 80], 0.5e-9, tmp_path, stand_in(table))
    assert stack == expected
    assert worst == max(table[expected])


@pytest.mark.parametrize("currents", [(1e-12, 0.6e-9), (0.6e-9, 1e-12)])
def test_pullup_stack_judges_the_worse_temperature_in_both_orders(nanobias, tmp_path, currents):
    table = {2: (1e-6, 1e-6), 3: currents, 4: (1e-13, 1e-12)}
    stack, worst = core.pullup_stack(nanobias.units["pmos"], 3.6, [-20, 80], 0.5e-9, tmp_path, stand_in(table))
    assert stack == 4 and worst == 1e-12


def test_pullup_stack_refuses_when_none_fits(nanobias, tmp_path):
    table = {k: (1e-6, 1e-6) for k in range(2, core.PULLUP_STACK_MOST + 1)}
    with pytest.raises(SizerError, match="no pull-up"):
        core.pullup_stack(nanobias.units["pmos"], 3.6, [-20, 80], 0.5e-9, tmp_path, stand_in(table))


def test_pullup_current_in_ngspice(nanobias, tmp_path):
    """Five units at ff and 3.6 V conduct far less than four, and more when hot."""
    four = core.pullup_current(4, nanobias.units["pmos"], 3.6, [-20, 80], tmp_path / "four")
    five = core.pullup_current(5, nanobias.units["pmos"], 3.6, [-20, 80], tmp_path / "five")
    assert np.all(five < four / 10)
    assert five[1] > five[0] and four[1] > four[0]


def test_pullup_current_fails_on_a_broken_deck(nanobias, tmp_path, monkeypatch):
    monkeypatch.setattr(core, "pullup_deck", lambda *args: "* broken\nXu0 a b c nokit_pmos\n.end\n")
    with pytest.raises(SizerError, match="no pull-up current"):
        core.pullup_current(4, nanobias.units["pmos"], 3.6, [-20, 80], tmp_path)


def test_pullup_deck_ties_each_gate_to_its_drain(nanobias):
    deck = core.pullup_deck(3, nanobias.units["pmos"], 3.6, [-20, 80], "ff")
    units = [line.split() for line in deck.splitlines() if line.startswith("Xu")]
    assert len(units) == 3
    assert [u[1] == u[2] for u in units] == [True] * 3
    assert units[0][3] == "top" and units[-1][1] == "bottom"
    assert [units[k][1] for k in range(2)] == [units[k + 1][3] for k in range(2)]
    assert math.isclose(float(deck.split("vdd top 0 ")[1].split()[0]), 3.6)


# ----------------------------------------------------------------------------
# Mismatch of the core's own mirrors
# ----------------------------------------------------------------------------

def test_subtraction_mirror_error_carries_the_subtraction_gain(nanobias, table):
    # flat cells of 40 nA with weights 5 and 4 give G = 5 x 40 / (5 x 40 - 4 x 40) = 5:
    # an error of the 1:1 mirror on beta I_B reaches the output G - 1 = 4 times
    model = targets.load_model(ROOT / "model" / "ekv_fit.toml")
    devices, _ = table
    coefficients = {loop.NMOS: (0.007, 0.005), loop.PMOS: (0.0045, 0.004)}
    mirrors = core.mismatch_mirrors(model, nanobias.units, coefficients, devices, 160e-9, 40e-9)
    assert [(m.name, m.target) for m in mirrors] == [("sub", "b"), ("outn", "out")]
    sub = mirrors[0]
    ratio = math.sqrt(sum((sub.gm_per_id * p.sigma if p.kind == "vt" else p.sigma) ** 2 for p in sub.params))

    temps = np.array([-20.0, 27.0, 80.0])
    nominal = np.full(3, 40e-9)
    zero = np.zeros(3)
    sens = {"mp2": (zero, zero)}
    cell = {side: [mismatch.Parameter(f"{side}.mp2.{kind}", "mp2", kind, 0.0) for kind in ("vt", "beta")]
            for side in "ab"}
    weights = [mismatch.Parameter(f"{name}.{kind}", name, kind, 0.0) for name in ("alpha", "beta")
               for kind in ("vt", "beta")]
    out = mismatch.sample(nominal, nominal, sens, sens, (5.0, 4.0), cell["a"], cell["b"], weights, zero, zero,
                          dies=20000, mirrors=[sub])
    assert np.std(out[:, 1]) / np.mean(out[:, 1]) == pytest.approx(4 * ratio, rel=0.03)
