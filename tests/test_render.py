# ============================================================================
# test_render.py   cell netlists rendered from the design file
# ============================================================================

import importlib.util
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
        holding = [cell for cell in loaded.cells.values() if {name, f"a_{name}"} & set(cell.devices)]
        assert len(holding) == 4
        for cell in holding:
            # the core and the top draw both loops again under their prefixes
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


# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------

spec = importlib.util.spec_from_file_location("capmirror", CASES / "capmirror.py")
capmirror_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(capmirror_cases)


@pytest.fixture
def capmirror(monkeypatch):
    capmirror_cases.register(monkeypatch.setitem)


def capacitor_lines(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("XC")]


@pytest.mark.parametrize("case, expected", [
    ("design_capmirror.toml", [["XCfilter_1", "dm", "VSS", "cap_cmim", "w=30.0u", "l=20.0u"],
                               ["XCfilter_2", "dm", "VSS", "cap_cmim", "w=30.0u", "l=20.0u"]]),
    ("design_cap_at_mimg.toml", [["XCfilter", "dm", "VSS", "cap_cmim", "w=75.0u", "l=75.0u"]]),
])
def test_capacitor_lines_follow_the_entry(capmirror, case, expected):
    loaded = design.load(CASES / case)
    netlist = render.render_cell(loaded, "capmirror", CASES)
    assert capacitor_lines(netlist) == expected
    # and against the entry itself: one line a MIM device, top plate first
    cap = loaded.cells["capmirror"].caps["filter"]
    for words in capacitor_lines(netlist):
        assert words[1:4] == [cap.top, cap.bottom, "cap_cmim"]
        assert (words[4], words[5]) == (f"w={cap.w}u", f"l={cap.l}u")
    assert len(capacitor_lines(netlist)) == cap.count


def test_changed_capacitor_reaches_the_netlist(capmirror, tmp_path):
    text = (CASES / "design_capmirror.toml").read_text()
    changed = text.replace('w = 30.0, l = 20.0, top = "dm", bottom = "VSS", count = 2',
                           'w = 20.0, l = 30.0, top = "IN", bottom = "VSS", count = 3')
    assert changed != text
    path = tmp_path / "design_capmirror.toml"
    path.write_text(changed)
    lines = capacitor_lines(render.render_cell(design.load(path), "capmirror", CASES))
    assert lines == [[f"XCfilter_{k}", "IN", "VSS", "cap_cmim", "w=20.0u", "l=30.0u"] for k in (1, 2, 3)]


def test_capmirror_names_its_template_and_ports(capmirror):
    netlist = render.render_cell(design.load(CASES / "design_capmirror.toml"), "capmirror", CASES)
    assert "from tests/cases/design_capmirror.toml and tests/cases/capmirror.spice.j2." in netlist
    assert re.search(r"^\.subckt capmirror VSS IN OUT$", netlist, re.M)


def test_capacitor_that_the_template_leaves_out_is_refused():
    loaded = design.load(CASES / "design_cap_bmult.toml")
    assert set(loaded.cells["bmult_a"].caps) == {"filter"}
    with pytest.raises(design.DesignError) as caught:
        render.render_cell(loaded, "bmult_a")
    assert str(caught.value) == (f"{CASES / 'design_cap_bmult.toml'}: [cell.bmult_a] cap 'filter' "
                                 f"is not drawn by template 'bmult'")
