# ============================================================================
# test_layout.py   placement report and Magic script of the cell layouts
# ============================================================================

import importlib.util
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from truebias import design, layout, layoutcheck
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


# ----------------------------------------------------------------------------
# MIM capacitor blocks
# ----------------------------------------------------------------------------

spec = importlib.util.spec_from_file_location("capmirror", CASES / "capmirror.py")
capmirror_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(capmirror_cases)

# plates of sg13g2::cap_cmim_draw about the device's centre, written here
# apart from the layout writer: Metal5 0.6 um past the MIM, TopMetal1 0.2 um
# inside it but at least 1.64 um wide
def plates(w, l, x, y):
    half_top = (max(w / 2 - 0.2, 0.82), max(l / 2 - 0.2, 0.82))
    return {"bottom": ("metal5", x - w / 2 - 0.6, y - l / 2 - 0.6, x + w / 2 + 0.6, y + l / 2 + 0.6),
            "top": ("metal6", x - half_top[0], y - half_top[1], x + half_top[0], y + half_top[1])}


VIA_LAYERS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4"),
              "via4": ("metal4", "metal5"), "via5": ("metal5", "metal6")}


def pieces(built):
    """Connected pieces of the cell-level metal and the capacitor plates:
    a find function over the shapes, the shapes, and each bus's shape."""
    shapes = [(r.layer, r.x1, r.y1, r.x2, r.y2) for r in built.rects]
    links = []
    for kind, x, y in built.vias:
        half = geometry.TOPVIA / 2 if kind == "via5" else geometry.PAD / 2
        for layer in VIA_LAYERS[kind]:
            shapes.append((layer, x - half, y - half, x + half, y + half))
        links.append((len(shapes) - 2, len(shapes) - 1))
    plate_index = {}
    for cap in built.caps:
        for k, (x, y) in enumerate(cap.centres):
            for side, shape in plates(cap.w, cap.l, x, y).items():
                plate_index[(cap.name, k, side)] = len(shapes)
                shapes.append(shape)
    parent = list(range(len(shapes)))

    def find(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    for a, b in links:
        parent[find(a)] = find(b)
    for a, first in enumerate(shapes):
        for b in range(a):
            second = shapes[b]
            if first[0] == second[0] and first[1] <= second[3] and second[1] <= first[3] \
                    and first[2] <= second[4] and second[2] <= first[4]:
                parent[find(a)] = find(b)
    buses = {}
    for net, (y, x1, x2) in built.buses.items():
        buses[net] = shapes.index(("metal5", x1, geometry.snap(y - geometry.BUS_W / 2),
                                   x2, geometry.snap(y + geometry.BUS_W / 2)))
    return find, plate_index, buses


# the capacitor in the lower row, alone in one row, small and in the upper row
CAP_CASES = ["design_capmirror.toml", "design_cap_at_mimg.toml", "design_cap_least.toml", "design_cap_upper.toml"]


@pytest.fixture
def capmirror(monkeypatch):
    capmirror_cases.register(monkeypatch.setitem)


def build_case(case):
    loaded = design.load(CASES / case)
    return loaded.cells["capmirror"], layout.build(loaded.cells["capmirror"], loaded.units)


@pytest.mark.parametrize("case", CAP_CASES)
def test_plates_reach_the_bus_of_their_own_net(capmirror, case):
    cell, built = build_case(case)
    find, plate_index, buses = pieces(built)
    cap = cell.caps["filter"]
    assert set(buses) >= {cap.top, cap.bottom}
    for k in range(cap.count):
        for side, net in (("top", cap.top), ("bottom", cap.bottom)):
            piece = find(plate_index[("filter", k, side)])
            reached = sorted(name for name, shape in buses.items() if find(shape) == piece)
            assert reached == [net], (k, side, reached)


def test_plate_on_a_port_net_reaches_that_port(capmirror, tmp_path):
    text = (CASES / "design_capmirror.toml").read_text().replace('top = "dm"', 'top = "IN"')
    path = tmp_path / "design_capmirror.toml"
    path.write_text(text)
    loaded = design.load(path)
    built = layout.build(loaded.cells["capmirror"], loaded.units)
    find, plate_index, buses = pieces(built)
    assert "dm" not in buses and find(buses["IN"]) != find(buses["VSS"])
    for k in range(2):
        assert find(plate_index[("filter", k, "top")]) == find(buses["IN"])
        assert find(plate_index[("filter", k, "bottom")]) == find(buses["VSS"])


@pytest.mark.parametrize("case", CAP_CASES)
def test_plate_metal5_keeps_off_the_channel(capmirror, case):
    _, built = build_case(case)
    low = min(y for y, _, _ in built.buses.values()) - geometry.BUS_W / 2
    high = max(y for y, _, _ in built.buses.values()) + geometry.BUS_W / 2
    for cap in built.caps:
        for x, y in cap.centres:
            _, _, y1, _, y2 = plates(cap.w, cap.l, x, y)["bottom"]
            # Mn.f, 0.6 um beside a line wider than 10 um
            assert y2 + 0.6 <= low or high + 0.6 <= y1, (y1, y2, low, high)


def test_script_places_the_kits_capacitor_without_a_ring(capmirror):
    cell, built = build_case("design_capmirror.toml")
    script = tcl.write(built, "x.gds")
    assert "set cap_w30_l20 [magic::gencell_makecell sg13g2::cap_cmim w 30 l 20 nx 1 ny 1 doports 0 guard 0]" \
        in script
    placed = [tuple(float(word) for word in line.split()[2:]) for line in script.splitlines()
              if line.startswith("place $cap_w30_l20 ")]
    assert placed == built.caps[0].centres and len(placed) == 2
    assert ring_faults(cell, script) == []


def test_report_lists_the_capacitor_block(capmirror):
    _, built = build_case("design_capmirror.toml")
    placed = layout.report(built)
    assert set(placed["arrays"]) == {"mirror"}
    entry = placed["caps"]["filter"]
    assert entry["type"] == "cap" and entry["count"] == 2
    assert entry["plates"] == {"top": "dm", "bottom": "VSS"}
    assert entry["mim_um2"] == pytest.approx(2 * 30.0 * 20.0)
    assert entry["metal5_um2"] == pytest.approx(2 * 31.2 * 21.2, abs=0.05)
    x1, y1, x2, y2 = entry["outline_um"]
    for x, y in entry["centres_um"]:
        assert x1 + 15.6 < x < x2 - 15.6 and y1 + 10.6 < y < y2 - 10.6
    bx1, by1, bx2, by2 = placed["bbox_um"]
    assert bx1 <= x1 and by1 <= y1 and x2 <= bx2 and y2 <= by2


def test_plate_on_a_net_of_its_own_is_refused(capmirror):
    loaded = design.load(CASES / "design_cap_floating.toml")
    with pytest.raises(ValueError, match="capmirror: capacitor filter has its plate on dn, "
                                         "which is no port and meets no array"):
        layout.build(loaded.cells["capmirror"], loaded.units)


@pytest.mark.parametrize("cell", ["bmult_a", "bmult_b", "iref_core"])
def test_cells_without_capacitors_draw_none(nanobias, cell):
    built = layout.build(nanobias.cells[cell], nanobias.units)
    assert built.caps == [] and "caps" not in layout.report(built)
    script = tcl.write(built, "x.gds")
    assert "cap_cmim" not in script and "via5" not in script


@pytest.mark.parametrize("case, above", [("design_capmirror.toml", False), ("design_cap_upper.toml", True)])
def test_capacitor_takes_either_row(capmirror, case, above):
    _, built = build_case(case)
    _, y1, _, y2 = built.caps[0].outline
    buses = [y for y, _, _ in built.buses.values()]
    assert (y1 > max(buses)) if above else (y2 < min(buses))


def test_capmirror_build_writes_netlist_script_and_report(capmirror, tmp_path):
    capmirror_cases.write(tmp_path)
    assert "XCfilter_2 dm VSS cap_cmim" in (tmp_path / "cells" / "capmirror.spice").read_text()
    assert (tmp_path / "mag" / "capmirror.tcl").read_text().rstrip().endswith("quit -noprompt")
    assert set(json.loads((tmp_path / "layout" / "capmirror.json").read_text())["caps"]) == {"filter"}


def test_capmirror_passes_drc_lvs_and_pex(capmirror, tmp_path):
    for tool in ("magic", "signoff"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    capmirror_cases.write(tmp_path)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    rcfile = kit / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    magic = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "capmirror.tcl"],
                           cwd=tmp_path / "mag", stdin=subprocess.DEVNULL, capture_output=True, text=True,
                           timeout=300)
    gds = tmp_path / "gds" / "capmirror.gds"
    assert magic.returncode == 0 and gds.is_file(), magic.stdout[-2000:] + magic.stderr[-2000:]

    run = subprocess.run(["signoff", "run", str(CASES / "signoff_capmirror.toml"), "-D", f"build={tmp_path}",
                          "--only", "drc,lvs,pex", "-j", "1", "--out", str(tmp_path / "signoff")],
                         cwd=ROOT, capture_output=True, text=True, timeout=900)
    passed = {line.split()[1] for line in run.stdout.splitlines() if line.startswith("PASS ")}
    assert run.returncode == 0 and passed == {"drc", "lvs", "pex"}, run.stdout + run.stderr
    assert layoutcheck.main([str(gds), str(tmp_path / "layout" / "capmirror.json")]) == 0
