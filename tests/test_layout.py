# ============================================================================
# test_layout.py   placement report and Magic script of the cell layouts
# ============================================================================

import json

import pytest

from conftest import ROOT
from truebias import design, layout
from truebias.layout import geometry, tcl


@pytest.fixture(scope="module")
def nanobias():
    return design.load(ROOT / "design" / "nanobias.toml")


@pytest.mark.parametrize("cell", ["bmult_a", "bmult_b", "iref_core"])
def test_matched_groups_share_the_array_centre(nanobias, cell):
    built = layout.build(nanobias.cells[cell], nanobias.units)
    report = layout.report(built)
    for array in built.arrays:
        if nanobias.cells[cell].arrays[array.name].style != "centroid":
            continue
        centroids = report["arrays"][array.name]["centroid_um"]
        xs = {round(x, 6) for x, _ in centroids.values()}
        ys = {round(y, 6) for _, y in centroids.values()}
        assert len(xs) == 1 and len(ys) == 1, centroids


@pytest.mark.parametrize("cell", ["bmult_a", "bmult_b", "iref_core"])
def test_every_array_sits_inside_its_ring(nanobias, cell):
    built = layout.build(nanobias.cells[cell], nanobias.units)
    for array in built.arrays:
        x1, y1, x2, y2 = array.bbox
        cx, cy, width, height = array.ring
        inner = geometry.RING_MARGIN
        assert cx - width / 2 + inner <= x1 + 1e-6 and x2 <= cx + width / 2 - inner + 1e-6
        assert cy - height / 2 + inner <= y1 + 1e-6 and y2 <= cy + height / 2 - inner + 1e-6


# kit layers of each ring, written here apart from the layout writer
RING_LAYERS = {"nmos": {"plus_diff_type": "hvpsd", "plus_contact_type": "hvpsc", "sub_type": "psub"},
               "pmos": {"plus_diff_type": "hvnsd", "plus_contact_type": "hvnsc", "sub_type": "nwell"}}


def script_rings(script):
    """Ring parameters, centre, size and placed origins of each array, read from the Tcl."""
    rings, name, centre = {}, None, None
    for line in script.splitlines():
        words = line.split()
        if line.startswith("# array "):
            name = words[2]
            rings[name] = {"places": [], "nwell": None}
        elif name is None or not words:
            continue
        elif words[0] == "place":
            rings[name]["places"].append((float(words[2]), float(words[3])))
        elif words[0] == "rect" and words[1] == "nwell":
            rings[name]["nwell"] = tuple(float(word) for word in words[2:6])
        elif words[0] == "box":
            centre = (float(words[2].removesuffix("um")), float(words[3].removesuffix("um")))
        elif words[0] == "sg13g2::guard_ring":
            params = line.split("dict create ")[1].rstrip("]").split()
            rings[name].update(params=dict(zip(params[::2], params[1::2])), centre=centre,
                               size=(float(words[1]), float(words[2])))
        elif line.startswith("# "):
            name = None
    return rings


def ring_faults(cell, script):
    """Every way the script's rings differ from the arrays' device types."""
    rings = script_rings(script)
    faults = [f"arrays {sorted(cell.arrays)} against rings {sorted(rings)}"] \
        if set(rings) != set(cell.arrays) else []
    for name, array in cell.arrays.items():
        ring = rings.get(name, {})
        for key, value in RING_LAYERS[array.type].items():
            if ring.get("params", {}).get(key) != value:
                faults.append(f"{name}: {key} is not {value}")
        (cx, cy), (width, height) = ring["centre"], ring["size"]
        box = (cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)
        faults += [f"{name}: unit at {x}, {y} outside the ring" for x, y in ring["places"]
                   if not (box[0] < x < box[2] and box[1] < y < box[3])]
        covered = ring["nwell"] is not None and all(abs(a - b) < 0.01 for a, b in zip(ring["nwell"], box))
        if covered != (array.type == "pmos"):
            faults.append(f"{name}: NWell {ring['nwell']} does not suit a {array.type} ring")
    return faults


@pytest.mark.parametrize("cell", ["bmult_a", "bmult_b", "iref_core"])
def test_script_rings_match_device_type(nanobias, cell):
    script = tcl.write(layout.build(nanobias.cells[cell], nanobias.units), "x.gds")
    assert ring_faults(nanobias.cells[cell], script) == []


def test_swapped_ring_layers_are_caught(nanobias, monkeypatch):
    nmos, pmos = tcl.RINGS["nmos"], tcl.RINGS["pmos"]
    monkeypatch.setitem(tcl.RINGS, "nmos", pmos)
    monkeypatch.setitem(tcl.RINGS, "pmos", nmos)
    cell = nanobias.cells["bmult_a"]
    faults = ring_faults(cell, tcl.write(layout.build(cell, nanobias.units), "x.gds"))
    assert "pair: plus_diff_type is not hvpsd" in faults
    assert "mirror: plus_diff_type is not hvnsd" in faults


@pytest.mark.parametrize("cell, expected", [
    ("bmult_a", ["VDD", "VSS", "NBIAS", "PBIAS"]), ("iref_core", ["VDD", "VSS", "IREFN", "IREFP"])])
def test_ports_are_labelled_in_order(nanobias, cell, expected):
    script = tcl.write(layout.build(nanobias.cells[cell], nanobias.units), "x.gds")
    ports = []
    lines = script.splitlines()
    for k, line in enumerate(lines):
        if line.startswith("port make"):
            ports.append((lines[k - 2].split()[1], int(line.split()[2])))
    assert ports == [(name, k + 1) for k, name in enumerate(expected)]


def test_core_probes_are_labelled_in_the_top_cell(nanobias):
    script = tcl.write(layout.build(nanobias.cells["iref_core"], nanobias.units), "x.gds")
    labelled = {line.split()[1] for line in script.splitlines() if line.startswith("label ")}
    assert set(layout.PROBES["core"]) <= labelled


def test_units_come_from_the_kit_generators(nanobias):
    script = tcl.write(layout.build(nanobias.cells["bmult_a"], nanobias.units), "x.gds")
    assert "magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.5" in script
    assert "magic::gencell_makecell sg13g2::sg13_hv_pmos w 1" in script


def test_main_writes_script_and_report(tmp_path):
    layout.main(ROOT / "design" / "nanobias.toml", tmp_path)
    report = json.loads((tmp_path / "layout" / "bmult_b.json").read_text())
    planned = design.load(ROOT / "design" / "nanobias.toml").cells["bmult_b"].arrays
    assert set(report["arrays"]) == set(planned) == {"mirror", "pair", "triode", "bias"}
    assert (tmp_path / "mag" / "bmult_b.tcl").read_text().rstrip().endswith("quit -noprompt")


def test_report_gives_area_rings_and_gates(nanobias):
    built = layout.build(nanobias.cells["bmult_a"], nanobias.units)
    placed = layout.report(built)
    x1, y1, x2, y2 = placed["bbox_um"]
    assert placed["area_um2"] == pytest.approx((x2 - x1) * (y2 - y1), abs=0.1)
    rings = sum(a["ring"]["size_um"][0] * a["ring"]["size_um"][1] for a in placed["arrays"].values())
    assert placed["ring_area_um2"] == pytest.approx(rings, abs=0.1)
    # by hand from the design file: every unit's W L, units = m x stack
    cell = nanobias.cells["bmult_a"]
    gates = sum(d.m * d.stack * nanobias.units[d.type].w * d.l for d in cell.devices.values())
    assert placed["gate_area_um2"] == pytest.approx(gates, abs=0.1)
