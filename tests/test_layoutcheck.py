# ============================================================================
# test_layoutcheck.py   rings, LU.b and wide-line space on small GDS cases
# ============================================================================

import importlib.util
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from truebias import layoutcheck

spec = importlib.util.spec_from_file_location("layoutcheck_cases", CASES / "layoutcheck_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)
cap_spec = importlib.util.spec_from_file_location("layoutcheck_cap_cases", CASES / "layoutcheck_cap_cases.py")
cap_cases = importlib.util.module_from_spec(cap_spec)
cap_spec.loader.exec_module(cap_cases)

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"


def run(tmp_path, capsys, case, name="case"):
    gds, report = case.write(tmp_path, name)
    status = layoutcheck.main([str(gds), str(report)])
    return status, capsys.readouterr().out


def figure(out, name):
    """Value, x and y of a figure line; x and y are None without a place."""
    line = re.search(rf"^layoutcheck: case {re.escape(name)} +(.*)$", out, re.M)
    assert line, out
    found = re.search(r"(?:worst|least) (\S+) um at \((\S+), (\S+)\)", line.group(1))
    if found is None:
        return line.group(1), None, None
    return tuple(float(value) for value in found.groups())


# ----------------------------------------------------------------------------
# Kit figures
# ----------------------------------------------------------------------------

def test_layers_are_the_kits():
    lyp = KIT / "sg13g2.lyp"
    assert lyp.is_file(), f"no layer table {lyp}"
    sources = {}
    for entry in ElementTree.parse(lyp).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            sources[name] = source.split("@")[0].strip()
    for name, (layer, datatype) in layoutcheck.LAYERS.items():
        full = name if "." in name else f"{name}.drawing"
        assert sources.get(full) == f"{layer}/{datatype}", (name, sources.get(full))


def test_limits_are_the_kits():
    table = KIT / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    assert table.is_file(), f"no rule table {table}"
    text = table.read_text()

    def value(key):
        found = re.search(rf'"{key}"\s*:\s*([0-9.]+)', text)
        assert found, key
        return float(found.group(1))

    keys = {"M1.e": "M1_e", "M1.f": "M1_f", "Mn.e": "Mn_e", "Mn.f": "Mn_f", "TM2.bR": "TM2_bR"}
    for rule in layoutcheck.WIDE_RULES:
        key = keys[rule.name]
        assert (rule.width, rule.run, rule.space) == (value(f"{key}_w"), value(f"{key}_cr"), value(key))
    assert layoutcheck.LU_B == value("LU_b")


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_closed_ring_passes(tmp_path, capsys, kind):
    status, out = run(tmp_path, capsys, cases.ringed(kind))
    assert status == 0, out
    assert "ring    open 0 of 1 arrays" in out and "PASS case" in out


def test_ring_of_abutting_sides_passes(tmp_path, capsys):
    status, out = run(tmp_path, capsys, cases.ring_abutting())
    assert status == 0, out


def test_ring_with_a_gap_of_one_grid_step_fails(tmp_path, capsys):
    status, out = run(tmp_path, capsys, cases.ring_gap(0.005))
    assert status == 1
    assert "array core of case has no closed p+ tap ring, the p+ tap on its outline is open" in out


@pytest.mark.parametrize("kind, found", [("nmos", "n+"), ("pmos", "p+")])
def test_ring_of_the_wrong_tap_fails(tmp_path, capsys, kind, found):
    status, out = run(tmp_path, capsys, cases.ring_wrong_type(kind))
    assert status == 1
    want = "p+" if kind == "nmos" else "n+"
    assert f"has no closed {want} tap ring, its closed ring is {found}" in out


def test_p_plus_ring_in_the_well_is_no_tap(tmp_path, capsys):
    status, out = run(tmp_path, capsys, cases.ring_p_in_well())
    assert status == 1
    assert "has no closed n+ tap ring, no n+ tap on its outline" in out


def test_missing_ring_fails(tmp_path, capsys):
    status, out = run(tmp_path, capsys, cases.ring_missing())
    assert status == 1
    assert "has no closed p+ tap ring, no p+ tap on its outline" in out
    assert "FAIL case, ring, LU.b" in out


@pytest.mark.parametrize("grow, passes", [(0.995, True), (1.005, False), (-0.995, True), (-1.005, False)])
def test_ring_within_its_place(tmp_path, capsys, grow, passes):
    status, out = run(tmp_path, capsys, cases.ring_shifted(grow))
    assert (status == 0) == passes, out


@pytest.mark.parametrize("open_first", [True, False])
def test_open_ring_is_named_in_either_order(tmp_path, capsys, open_first):
    status, out = run(tmp_path, capsys, cases.two_arrays(open_first))
    assert status == 1
    assert "ring    open 1 of 2 arrays at right (20.000, 0.000)" in out
    assert "array right of case has no closed" in out and "array left of" not in out


# ----------------------------------------------------------------------------
# Latch-up
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reach, side", [(19.95, 1), (20.05, 1), (19.95, -1), (20.05, -1)])
def test_lu_b_on_either_side_of_the_limit(tmp_path, capsys, reach, side):
    status, out = run(tmp_path, capsys, cases.lu_strip(reach, side=side))
    value, x, y = figure(out, "LU.b")
    assert value == pytest.approx(reach, abs=0.005)
    assert x == pytest.approx(side * (cases.EDGE + reach), abs=0.05) and abs(y) <= 0.5
    assert status == (0 if reach < 20 else 1), out
    if reach > 20:
        assert "lies 20.05" in out and "from the nearest substrate tie, over 20 um" in out


@pytest.mark.parametrize("dy, passes", [(15.95, True), (16.05, False)])
def test_lu_b_is_euclidean(tmp_path, capsys, dy, passes):
    status, out = run(tmp_path, capsys, cases.lu_diagonal(12.0, dy))
    value, _, _ = figure(out, "LU.b")
    assert value == pytest.approx((12.0 ** 2 + dy ** 2) ** 0.5, abs=0.005)
    assert (status == 0) == passes, out


def test_lu_b_counts_gate_areas(tmp_path, capsys):
    status, out = run(tmp_path, capsys, cases.lu_strip(20.05, gate=True))
    assert status == 1, out
    assert figure(out, "LU.b")[0] == pytest.approx(20.05, abs=0.005)


@pytest.mark.parametrize("far_first", [True, False])
def test_lu_b_worst_in_either_order(tmp_path, capsys, far_first):
    status, out = run(tmp_path, capsys, cases.lu_two(far_first))
    assert status == 0, out
    value, x, _ = figure(out, "LU.b")
    assert value == pytest.approx(18.0, abs=0.005)
    assert x == pytest.approx(cases.EDGE + 18.0, abs=0.05)


def test_lu_b_place_is_one_of_two_equal_worst(tmp_path, capsys):
    status, out = run(tmp_path, capsys, cases.lu_even())
    assert status == 0, out
    value, x, _ = figure(out, "LU.b")
    assert value == pytest.approx(18.0, abs=0.005)
    assert abs(x) == pytest.approx(cases.EDGE + 18.0, abs=0.05)


@pytest.mark.parametrize("layer", ["pSD", "nSD.block"])
def test_activ_that_is_not_n_plus_is_left_out(tmp_path, capsys, layer):
    status, out = run(tmp_path, capsys, cases.lu_not_n_plus(layer))
    assert status == 0, out
    assert figure(out, "LU.b")[0] < 5.0


def test_tap_without_contact_is_no_tie(tmp_path, capsys):
    status, out = run(tmp_path, capsys, cases.lu_no_contact())
    assert status == 1
    assert "ring    open 0 of 1 arrays" in out
    assert "LU.b: no p+ tap with a contact outside NWell" in out


def test_n_plus_in_a_well_is_left_out(tmp_path, capsys):
    status, out = run(tmp_path, capsys, cases.lu_in_well())
    assert status == 0, out
    assert figure(out, "LU.b")[0] < 5.0


def test_cell_without_n_plus_says_so(tmp_path, capsys):
    status, out = run(tmp_path, capsys, cases.ringed("pmos"))
    assert status == 0
    assert "LU.b    none: no N+ area outside NWell" in out


# ----------------------------------------------------------------------------
# Wide lines
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rule", list(cases.WIDE))
@pytest.mark.parametrize("change, passes", [("inside", True), ("past", False), ("width", True), ("run", True)])
def test_wide_line_space(tmp_path, capsys, rule, change, passes):
    status, out = run(tmp_path, capsys, cases.wide(rule, change))
    assert (status == 0) == passes, out
    value, _, _ = figure(out, rule)
    space = cases.WIDE[rule][4]
    if change == "inside":
        assert value == pytest.approx(space, abs=1e-6)
    elif change == "past":
        assert value == pytest.approx(space - 0.005, abs=1e-6)
        assert f"{rule}: " in out and f"under {space:g} um" in out
    else:
        assert value.startswith("none"), out


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_every_upper_metal_is_checked(tmp_path, capsys, layer):
    status, out = run(tmp_path, capsys, cases.wide("Mn.e", "past", layer=layer))
    assert status == 1
    assert f"Mn.e: {layer} space 0.235 um" in out


@pytest.mark.parametrize("space, passes", [(0.24, True), (0.235, False)])
def test_space_between_two_wide_lines(tmp_path, capsys, space, passes):
    status, out = run(tmp_path, capsys, cases.wide_both(space))
    assert (status == 0) == passes, out
    assert figure(out, "Mn.e")[0] == pytest.approx(space, abs=1e-6)


@pytest.mark.parametrize("least_first", [True, False])
def test_least_space_in_either_order(tmp_path, capsys, least_first):
    status, out = run(tmp_path, capsys, cases.wide_two(least_first))
    assert status == 0, out
    value, x, y = figure(out, "Mn.e")
    assert value == pytest.approx(0.26, abs=1e-6)
    assert 0.0 < x < 4.0 and y == pytest.approx(cases.AWAY + 0.4 + 0.13, abs=0.01)


# ----------------------------------------------------------------------------
# Capacitor blocks
# ----------------------------------------------------------------------------

def test_capacitor_block_needs_no_ring(tmp_path, capsys):
    status, out = run(tmp_path, capsys, cap_cases.beside())
    assert status == 0, out
    text, _, _ = figure(out, "ring")
    assert text == "open 0 of 1 arrays, 0 of 1 capacitor blocks with Activ, limit 0"


def test_array_beside_a_capacitor_still_needs_its_ring(tmp_path, capsys):
    status, out = run(tmp_path, capsys, cap_cases.beside(ring=False))
    assert status == 1
    assert "ring: array core of case has no closed p+ tap ring, no p+ tap on its outline" in out
    assert "0 of 1 capacitor blocks with Activ" in out


def test_unit_inside_a_capacitor_block_fails(tmp_path, capsys):
    status, out = run(tmp_path, capsys, cap_cases.beside(unit_in_block=True))
    assert status == 1
    assert "ring: capacitor block filter of case holds Activ at (20.000, 0.000), which no ring encloses" in out
    assert "1 of 1 capacitor blocks with Activ" in out


@pytest.mark.parametrize("change, says", [
    (lambda caps: caps["filter"].update(type="mim"), "capacitor filter has no type cap"),
    (lambda caps: caps["filter"].pop("outline_um"), "outline_um must be four finite numbers"),
    (lambda caps: caps["filter"].update(outline_um=[10.0, -10.0, 30.0]), "outline_um must be four"),
    (lambda caps: caps["filter"].update(outline_um=[30.0, -10.0, 10.0, 10.0]), "with x1 < x2 and y1 < y2"),
    (lambda caps: caps["filter"].update(outline_um=[10.0, -10.0, 30.0, float("nan")]), "four finite numbers"),
    (lambda caps: caps.update(filter=[10.0, -10.0, 30.0, 10.0]), "capacitor filter has no type cap"),
])
def test_report_with_an_unusable_capacitor_block_fails(tmp_path, capsys, change, says):
    gds, report = cap_cases.beside().write(tmp_path, "case")
    data = json.loads(report.read_text())
    change(data["caps"])
    report.write_text(json.dumps(data))
    assert layoutcheck.main([str(gds), str(report)]) == 1
    out = capsys.readouterr().out
    assert f"FAIL {report}: " in out and says in out, out


def test_report_whose_caps_are_no_table_fails(tmp_path, capsys):
    gds, report = cap_cases.beside().write(tmp_path, "case")
    data = json.loads(report.read_text())
    data["caps"] = ["filter"]
    report.write_text(json.dumps(data))
    assert layoutcheck.main([str(gds), str(report)]) == 1
    assert f"FAIL {report}: caps must be a table of capacitor blocks" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Inputs that can't be checked
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, capsys):
    _, report = cases.ringed().write(tmp_path, "case")
    gds = tmp_path / "absent.gds"
    assert layoutcheck.main([str(gds), str(report)]) == 1
    assert f"FAIL {gds}: no such GDS" in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["empty", "junk", "truncated"])
def test_unreadable_gds_fails(tmp_path, capsys, damage):
    gds, report = cases.ringed().write(tmp_path, "case")
    content = gds.read_bytes()
    gds.write_bytes({"empty": b"", "junk": b"GDS? not really\n" * 8, "truncated": content[:len(content) // 2]}[damage])
    assert layoutcheck.main([str(gds), str(report)]) == 1
    assert f"FAIL {gds}: unreadable GDS" in capsys.readouterr().out


def test_gds_without_the_cell_fails(tmp_path, capsys):
    gds, report = cases.ringed().write(tmp_path, "case")
    report.write_text(report.read_text().replace('"cell": "case"', '"cell": "bmult_z"'))
    assert layoutcheck.main([str(gds), str(report)]) == 1
    assert f"FAIL {gds}: no cell bmult_z" in capsys.readouterr().out


def test_missing_report_fails(tmp_path, capsys):
    gds, _ = cases.ringed().write(tmp_path, "case")
    report = tmp_path / "absent.json"
    assert layoutcheck.main([str(gds), str(report)]) == 1
    assert f"FAIL {report}: no such placement report" in capsys.readouterr().out


def test_garbled_report_fails(tmp_path, capsys):
    gds, report = cases.ringed().write(tmp_path, "case")
    report.write_text(report.read_text()[:-40])
    assert layoutcheck.main([str(gds), str(report)]) == 1
    assert f"FAIL {report}: unreadable placement report" in capsys.readouterr().out


def edit_report(report, change):
    data = json.loads(report.read_text())
    change(data["arrays"]["core"])
    report.write_text(json.dumps(data))


@pytest.mark.parametrize("change, says", [
    (lambda array: array.pop("ring"), "array core has no ring"),
    (lambda array: array["ring"].update(tap="n+"), "is nmos but its ring tap is 'n+'"),
    (lambda array: array["ring"].update(centre_um=[0.0, "0"]), "must be two finite numbers"),
    (lambda array: array["ring"].update(size_um=[10.0, -10.0]), "must be two finite numbers"),
    (lambda array: array.update(type="npn"), "has no type nmos or pmos"),
])
def test_report_without_a_usable_ring_fails(tmp_path, capsys, change, says):
    gds, report = cases.ringed().write(tmp_path, "case")
    edit_report(report, change)
    assert layoutcheck.main([str(gds), str(report)]) == 1
    out = capsys.readouterr().out
    assert f"FAIL {report}: " in out and says in out, out


def test_report_without_arrays_fails(tmp_path, capsys):
    gds, report = cases.ringed().write(tmp_path, "case")
    report.write_text(json.dumps({"cell": "case", "arrays": {}}))
    assert layoutcheck.main([str(gds), str(report)]) == 1
    assert f"FAIL {report}: the placement report lists no arrays" in capsys.readouterr().out


def test_crash_names_both_files(tmp_path, capsys, monkeypatch):
    gds, report = cases.ringed().write(tmp_path, "case")

    def broken(shapes):
        raise ValueError("planted")

    monkeypatch.setattr(layoutcheck, "derive", broken)
    assert layoutcheck.main([str(gds), str(report)]) == 1
    assert f"FAIL {gds} with {report}: ValueError: planted" in capsys.readouterr().out


@pytest.mark.parametrize("make, status", [(cases.ringed, 0), (cases.ring_gap, 1)])
def test_command_line_exit_status(tmp_path, make, status):
    gds, report = make().write(tmp_path, "case")
    result = subprocess.run([sys.executable, "-m", "truebias.layoutcheck", str(gds), str(report)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == status, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == ("layoutcheck: PASS case" if status == 0 else "layoutcheck: FAIL case, ring")


# ----------------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["bmult_a", "bmult_b"])
def test_built_cells_pass(capsys, cell):
    gds, report = ROOT / "build" / "gds" / f"{cell}.gds", ROOT / "build" / "layout" / f"{cell}.json"
    assert gds.is_file() and report.is_file(), f"no {gds} or {report}: run make layout first"
    status = layoutcheck.main([str(gds), str(report)])
    out = capsys.readouterr().out
    with capsys.disabled():
        print("\n" + out, end="")
    assert status == 0, out
