# ============================================================================
# test_design_caps.py   MIM capacitors of the design file
# ============================================================================

import importlib.util
import json
import os
import re
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from truebias import design

spec = importlib.util.spec_from_file_location("capmirror", CASES / "capmirror.py")
capmirror = importlib.util.module_from_spec(spec)
spec.loader.exec_module(capmirror)

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"


@pytest.fixture(autouse=True)
def template(monkeypatch):
    capmirror.register(monkeypatch.setitem)


def test_entry_is_read():
    cell = design.load(CASES / "design_capmirror.toml").cells["capmirror"]
    assert cell.caps == {"filter": design.Capacitor("filter", 30.0, 20.0, "dm", "VSS", 2)}
    assert cell.caps["filter"].area == pytest.approx(1200.0)


@pytest.mark.parametrize("case, sides", [
    ("design_cap_at_mimg.toml", (75.0, 75.0)),
    ("design_cap_least.toml", (2.0, 2.0)),
])
def test_sides_at_the_limits_are_read(case, sides):
    cap = design.load(CASES / case).cells["capmirror"].caps["filter"]
    assert (cap.w, cap.l, cap.count) == (*sides, 1)


@pytest.mark.parametrize("case, words", [
    ("design_cap_past_mimg.toml", ["75.0 x 75.01 um covers 5625.75 um2, over 5625 um2 (MIM.g)"]),
    ("design_cap_narrow.toml", ["w = 1.99 um is under the kit's least side of 2.0 um"]),
    ("design_cap_short.toml", ["l = 1.99 um is under the kit's least side of 2.0 um"]),
    ("design_cap_inf_w.toml", ["w must be a finite number, not inf"]),
    ("design_cap_off_grid.toml", ["w = 30.005 um is no multiple of 0.01 um"]),
    ("design_cap_no_top.toml", ["missing key 'top'"]),
    ("design_cap_string_w.toml", ["key 'w' must be float, not '30'"]),
    ("design_cap_not_table.toml", ["must be a table, not 1.8e-12"]),
    ("design_cap_unknown_key.toml", ["unknown keys ['value']"]),
    ("design_cap_no_count.toml", ["key 'count' must be at least 1, not 0"]),
    ("design_cap_one_net.toml", ["top and bottom are both 'VSS'"]),
    ("design_cap_bad_net.toml", ["top 'd m' must be letters, digits and '_'"]),
    ("design_cap_instance_clash.toml", ["cap 'filter_2': instance XCfilter_2 is also that of cap 'filter'"]),
    ("design_cap_empty.toml", ["[cap] holds no capacitor"]),
])
def test_bad_entry_is_refused_naming_the_file(case, words):
    with pytest.raises(design.DesignError) as error:
        design.load(CASES / case)
    message = str(error.value)
    assert message.startswith(f"{CASES / case}: [cell.capmirror]"), message
    for word in words:
        assert word in message, message


def test_cells_without_a_cap_table_have_no_capacitor():
    nanobias = design.load(ROOT / "design" / "nanobias.toml")
    for cell in nanobias.cells.values():
        # only the tree's gate filters are capacitors
        expected = {"cp", "cn"} if cell.template in ("tree", "top") else set()
        assert set(cell.caps) == expected, cell.name


def test_limits_are_the_kits():
    deck = KIT / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    values = json.loads(deck.read_text())["drc_rules"]
    assert design.CAP_AREA_MAX == values["Mim_g"]
    # the generator's least sides lie above MIM.a and MIM.f
    assert design.CAP_SIDE_MIN >= values["Mim_a"] and design.CAP_SIDE_MIN ** 2 >= values["Mim_f"]
    generator = (KIT / "magic" / "ihp-sg13g2-cap.tcl").read_text()
    defaults = re.search(r"proc sg13g2::cap_cmim_defaults \{\} \{(.*?)\n\}", generator, re.S).group(1)
    assert float(re.search(r"\bwmin (\S+)", defaults).group(1)) == design.CAP_SIDE_MIN
    assert float(re.search(r"\blmin (\S+)", defaults).group(1)) == design.CAP_SIDE_MIN
