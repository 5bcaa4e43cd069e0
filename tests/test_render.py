# ============================================================================
# test_render.py   cell netlists rendered from the design file
# ============================================================================

import re
import shutil

import pytest

from conftest import CASES, ROOT
from truebias import design, render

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
    changed = text.replace('m2   = { type = "nmos", l = 5.0, m = 4 }',
                           'm2   = { type = "nmos", l = 5.0, m = 6 }', 1)
    assert changed != text
    path = tmp_path / "nanobias.toml"
    path.write_text(changed)
    found = instances(render.render_cell(design.load(path), "bmult_a"))
    assert found["m2"][2]["m"] == "6"


# ----------------------------------------------------------------------------
# Refused design files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, words", [
    ("design_nokit.toml", ["nokit", "not supported"]),
    ("design_missing_l.toml", ["missing key 'l'", "m5"]),
    ("design_garbled.toml", ["design_garbled.toml", "not valid TOML"]),
    ("design_narrow_unit.toml", ["w = 0.29"]),
    ("design_short_l.toml", ["m1", "l = 0.44"]),
    ("design_unplaced.toml", ["m6", "in no array"]),
])
def test_refused_design(case, words):
    with pytest.raises(design.DesignError) as caught:
        design.load(CASES / case)
    for word in words:
        assert word in str(caught.value)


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
