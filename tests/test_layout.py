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


@pytest.mark.parametrize("cell", ["bmult_a", "bmult_b"])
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


@pytest.mark.parametrize("cell", ["bmult_a", "bmult_b"])
def test_every_array_sits_inside_its_ring(nanobias, cell):
    built = layout.build(nanobias.cells[cell], nanobias.units)
    for array in built.arrays:
        x1, y1, x2, y2 = array.bbox
        cx, cy, width, height = array.ring
        inner = geometry.RING_MARGIN
        assert cx - width / 2 + inner <= x1 + 1e-6 and x2 <= cx + width / 2 - inner + 1e-6
        assert cy - height / 2 + inner <= y1 + 1e-6 and y2 <= cy + height / 2 - inner + 1e-6


def test_ring_taps_match_device_type(nanobias):
    report = layout.report(layout.build(nanobias.cells["bmult_a"], nanobias.units))
    for array in report["arrays"].values():
        assert array["ring"]["tap"] == ("p+" if array["type"] == "nmos" else "n+")


def test_ports_are_labelled_in_order(nanobias):
    script = tcl.write(layout.build(nanobias.cells["bmult_a"], nanobias.units), "x.gds")
    ports = []
    lines = script.splitlines()
    for k, line in enumerate(lines):
        if line.startswith("port make"):
            ports.append((lines[k - 2].split()[1], int(line.split()[2])))
    assert ports == [("VDD", 1), ("VSS", 2), ("NBIAS", 3), ("PBIAS", 4)]


def test_units_come_from_the_kit_generators(nanobias):
    script = tcl.write(layout.build(nanobias.cells["bmult_a"], nanobias.units), "x.gds")
    assert "magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.5" in script
    assert "magic::gencell_makecell sg13g2::sg13_hv_pmos w 1" in script


def test_main_writes_script_and_report(tmp_path):
    layout.main(ROOT / "design" / "nanobias.toml", tmp_path)
    report = json.loads((tmp_path / "layout" / "bmult_b.json").read_text())
    assert set(report["arrays"]) == {"mirror", "pair", "triode"}
    assert (tmp_path / "mag" / "bmult_b.tcl").read_text().rstrip().endswith("quit -noprompt")
