# ============================================================================
# test_render.py   cell netlists rendered from the design file
# ============================================================================

import re
import shutil

import pytest

from conftest import CASES, ROOT
from truebias import design, render
from truebias.layout import pattern

PORTS = "VDD VSS NBIAS PBIAS"


@pytest.fixture(scope="module")
def nanobias():
    return design.load(ROOT / "design" / "nanobias.toml")


def instances(netlist):
    """Instance name -> (nets, parameters) of a rendered subcircuit."""
    found = {}
    for line in netlist.splitlines():
        if line.startswith("X"):
            words = line.split()
            params = dict(word.split("=") for word in words[6:])
            found[words[0][1:]] = (words[1:5], words[5], params)
    return found


@pytest.mark.parametrize("cell", ["bmult_a", "bmult_b"])
def test_title_and_port_order(nanobias, cell):
    netlist = render.render_cell(nanobias, cell)
    assert netlist.splitlines()[0].startswith(f"* {cell}:")
    assert re.search(rf"^\.subckt {cell} {PORTS}$", netlist, re.M)
    assert re.search(rf"^\.ends {cell}$", netlist, re.M)


@pytest.mark.parametrize("cell", ["bmult_a", "bmult_b"])
def test_sizes_follow_design(nanobias, cell):
    found = instances(render.render_cell(nanobias, cell))
    for name, device in nanobias.cells[cell].devices.items():
        unit = nanobias.units[device.type]
        stages = [found[name]] if device.stack == 1 else \
            [found[f"{name}_{k}"] for k in range(1, device.stack + 1)]
        for nets, model, params in stages:
            assert model == unit.model
            assert params["w"] == f"{unit.w}u"
            assert params["l"] == f"{device.l}u"
            assert params["m"] == str(device.m)


def test_stack_is_a_series_chain(nanobias):
    found = instances(render.render_cell(nanobias, "bmult_a"))
    stack = nanobias.cells["bmult_a"].devices["m6"].stack
    chain = [found[f"m6_{k}"][0] for k in range(1, stack + 1)]
    assert chain[0][0] == "g5" and chain[-1][2] == "VSS"
    for upper, lower in zip(chain, chain[1:]):
        assert upper[2] == lower[0]
    assert all(nets[1] == "g5" for nets in chain)


def test_dummies_are_tied_to_their_rail(nanobias):
    found = instances(render.render_cell(nanobias, "bmult_a"))
    dummies = {name: entry for name, entry in found.items() if name.startswith("dummy")}
    assert dummies
    for nets, model, _ in dummies.values():
        rail = "VDD" if model == "sg13_hv_pmos" else "VSS"
        assert nets == [rail] * 4


def test_no_ideal_element(nanobias):
    for cell in nanobias.cells:
        for line in render.render_cell(nanobias, cell).splitlines():
            if line and not line.startswith(("*", ".")):
                assert line[0] == "X", line


def test_changed_size_reaches_netlist(tmp_path):
    text = (ROOT / "design" / "nanobias.toml").read_text()
    line = re.search(r"^m2 .*$", text, re.M).group(0)
    units = int(re.search(r"m = (\d+)", line).group(1))
    changed = text.replace(line, line.replace(f"m = {units}", f"m = {units + 2}"), 1)
    assert changed != text
    path = tmp_path / "nanobias.toml"
    path.write_text(changed)
    found = instances(render.render_cell(design.load(path), "bmult_a"))
    assert found["m2"][2]["m"] == str(units + 2)


# ----------------------------------------------------------------------------
# Refused design files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, words", [
    ("design_nokit.toml", ["nokit", "not supported"]),
    ("design_missing_l.toml", ["missing key 'l'", "m5"]),
    ("design_garbled.toml", ["design_garbled.toml", "not valid TOML"]),
    ("design_narrow_unit.toml", ["[unit.nmos]", "w = 0.29 um lies outside"]),
    ("design_wide_unit.toml", ["[unit.pmos]", "w = 10.01 um lies outside"]),
    ("design_short_l.toml", ["m1", "l = 0.44 um lies outside 0.45 to 10.0 um"]),
    ("design_long_l.toml", ["m6", "l = 10.01 um lies outside 0.45 to 10.0 um"]),
    ("design_short_l_pmos.toml", ["mp1", "l = 0.39 um lies outside 0.4 to 10.0 um"]),
    ("design_long_l_pmos.toml", ["mp1", "l = 10.01 um lies outside 0.4 to 10.0 um"]),
    ("design_unplaced.toml", ["m6", "in no array"]),
    ("design_unknown_key.toml", ["device 'm6'", "unknown keys ['stak']"]),
    ("design_empty_array.toml", ["array 'triode'", "holds no device"]),
    ("design_nested_devices.toml", ["array 'triode'", "devices must be names, not ['m5', 'm6']"]),
    ("design_no_unit.toml", ["missing key 'unit'"]),
    ("design_no_cells.toml", ["[cell] holds no cell"]),
    ("design_cell_not_table.toml", ["[cell.bmult_c]", "must be a table, not 'bmult'"]),
])
def test_refused_design(case, words):
    with pytest.raises(design.DesignError) as caught:
        design.load(CASES / case)
    assert str(caught.value).startswith(f"{CASES / case}: ")
    for word in words:
        assert word in str(caught.value)


@pytest.mark.parametrize("old, new, kind, size", [
    ("w      = 0.5", "w      = 0.3", "nmos", 0.3),
    ("w      = 1.0", "w      = 10.0", "pmos", 10.0),
    ('type = "pmos", l = 10.0', 'type = "pmos", l = 0.4', "pmos", 0.4),
    ('type = "nmos", l = 5.0', 'type = "nmos", l = 0.45', "nmos", 0.45),
    ('type = "nmos", l = 5.0', 'type = "nmos", l = 10.0', "nmos", 10.0),
])
def test_sizes_on_the_limits_load(tmp_path, old, new, kind, size):
    text = (ROOT / "design" / "nanobias.toml").read_text()
    assert old in text
    path = tmp_path / "nanobias.toml"
    path.write_text(text.replace(old, new))
    loaded = design.load(path)
    if old.startswith("w"):
        assert loaded.units[kind].w == size
    else:
        name = "m1" if kind == "nmos" else "mp1"
        for cell in loaded.cells.values():
            # the core draws both loops again under their prefixes
            assert cell.devices[name if name in cell.devices else f"a_{name}"].l == size


def test_missing_design_file(tmp_path):
    with pytest.raises(design.DesignError, match="nanobias.toml: cannot read"):
        design.load(tmp_path / "nanobias.toml")


def test_cli_reports_refusal(tmp_path, capsys):
    from truebias import cli
    shutil.copy(CASES / "design_nokit.toml", tmp_path / "nanobias.toml")
    status = cli.main(["netlists", "--design", str(tmp_path / "nanobias.toml"), "--build", str(tmp_path)])
    assert status == 1
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "cells").exists()


# ----------------------------------------------------------------------------
# Dummy counts against the layout's placement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("style, units, rows", [
    ("centroid", [2, 2, 4, 4, 4, 4], 2), ("centroid", [1, 4, 2, 2], 3), ("centroid", [1, 2, 2, 2], 1),
    ("centroid", [3, 6, 4], 3), ("chain", [4, 14], 3), ("chain", [2, 10], 2), ("chain", [5, 6], 4),
])
def test_dummy_count_agrees_with_the_placement(style, units, rows):
    names = [f"d{k}" for k in range(len(units))]
    devices = {name: design.Device(name, "nmos", 10.0, count, 1) for name, count in zip(names, units)}
    array = design.Array("case", "nmos", style, rows, names)
    placed = pattern.dummy_count(style, dict(zip(names, units)), rows)
    assert render.dummy_count(array, devices) == placed
