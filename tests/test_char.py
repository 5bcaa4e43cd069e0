# ============================================================================
# test_char.py   sweep decks, simulator output and stored tables
# ============================================================================

import re

import numpy as np
import pytest

from conftest import CASES, ROOT
from truebias import char, design, ekv

NMOS = char.Deck("nmos", "sg13_hv_nmos", "tt", (char.Instance("xw0p5l10", 0.5, 10.0),))
PMOS = char.Deck("pmos", "sg13_hv_pmos", "tt", (char.Instance("xw1l10", 1.0, 10.0),))


@pytest.fixture(scope="module")
def nanobias():
    return design.load(ROOT / "design" / "nanobias.toml")


def sweep_file(path, deck, rows=None, garble=None):
    """A wrdata table of one instance made from the Appendix C equations."""
    params = ekv.Params(1.5e-7, 1.3, 0.55)
    vgs = (np.arange(char.SWEEP_POINTS) - 1) * 1e-3
    current = ekv.drain_current(vgs, 1.0, 0.0, params, 0.5, 10.0, 27)
    gm = np.gradient(current, vgs)
    sign = -1.0 if deck.kind == "pmos" else 1.0
    lines = [" v-sweep " + " ".join(char.vectors(deck))]
    lines += [f" {sign * v:.12e} {i:.12e} {g:.12e} {1e-3 * i:.12e}" for v, i, g in zip(vgs, current, gm)]
    if rows is not None:
        lines = lines[:rows + 1]
    if garble is not None:
        lines[garble] = lines[garble].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Plan and deck
# ----------------------------------------------------------------------------

def test_plan_covers_every_device_and_corner(nanobias):
    decks = char.plan(nanobias)
    assert sorted(d.name for d in decks) == sorted(
        f"{model}_{corner}" for model in ("sg13_hv_nmos", "sg13_hv_pmos") for corner in char.CORNERS)
    nmos = next(d for d in decks if d.kind == "nmos")
    pmos = next(d for d in decks if d.kind == "pmos")
    # unit width from the design file and 1 um, once each
    assert sorted({i.w for i in nmos.instances}) == [nanobias.units["nmos"].w, 1.0]
    assert sorted({i.w for i in pmos.instances}) == sorted({nanobias.units["pmos"].w, 1.0})
    assert sorted({i.l for i in nmos.instances}) == [0.45, 0.6, 1.0, 2.0, 5.0, 10.0]
    assert sorted({i.l for i in pmos.instances}) == [0.4, 0.6, 1.0, 2.0, 5.0, 10.0]


def test_unit_width_follows_the_design_file(nanobias):
    nanobias.units["nmos"].w = 0.7
    nmos = next(d for d in char.plan(nanobias) if d.kind == "nmos")
    assert sorted({i.w for i in nmos.instances}) == [0.7, 1.0]


@pytest.mark.parametrize("deck, start, stop, step", [(NMOS, "-0.001", "2.001", "0.001"),
                                                     (PMOS, "0.001", "-2.001", "-0.001")])
def test_deck_loads_one_corner_and_loops_inside(deck, start, stop, step):
    text = char.render_sweep(deck)
    assert text.startswith(f"* {deck.model} tt")
    assert re.findall(r"^\.lib (\S+) (\S+)$", text, re.M) == [("cornerMOShv.lib", "mos_tt")]
    assert f"dc vg {start} {stop} {step}" in text
    assert "set num_threads = 1" in text
    assert "foreach temp_c -20 27 80" in text
    assert "foreach vds 0.05 0.1 0.2 0.5 1.0 1.65 2.4 3.0 3.6" in text
    assert len(re.findall(rf"^x\w+ d g 0 0 {deck.model} ", text, re.M)) == len(deck.instances)


def test_nokit_design_is_refused(tmp_path):
    with pytest.raises(design.DesignError, match="nokit"):
        char.characterise(CASES / "design_nokit.toml", tmp_path, 1)


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("deck", [NMOS, PMOS])
def test_table_parses_and_keeps_every_tenth_step(tmp_path, deck):
    data = char.parse_table(sweep_file(tmp_path / "sweep1", deck), deck, 1)
    rows = char.reduce(data, deck, 27, 1.0)
    assert len(rows) == char.VGS_STOP_MV // char.STORE_EVERY + 1
    assert rows[0][4] == 0.0 and rows[-1][4] == 2.0
    # gm column of the stand-in is the numerical slope, so the difference matches it
    _, _, _, _, vgs, current, gm, _, gm_id, per_square, diff = rows[60]
    assert vgs == pytest.approx(0.6, rel=1e-6, abs=0)
    assert diff == pytest.approx(gm, rel=1e-4, abs=0)
    assert gm_id == pytest.approx(gm / current, rel=1e-6, abs=0)
    inst = deck.instances[0]
    assert per_square == pytest.approx(current * inst.l / inst.w, rel=1e-6, abs=0)


def test_truncated_table_fails(tmp_path):
    path = sweep_file(tmp_path / "sweep3", NMOS, rows=char.SWEEP_POINTS - 40)
    with pytest.raises(char.CharError, match=r"sg13_hv_nmos_tt: table 3 .*rows, expected"):
        char.parse_table(path, NMOS, 3)


def test_garbled_row_fails_naming_its_line(tmp_path):
    path = sweep_file(tmp_path / "sweep2", NMOS, garble=501)
    with pytest.raises(char.CharError, match=r"sg13_hv_nmos_tt: table 2 .*line 502 cannot be parsed"):
        char.parse_table(path, NMOS, 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(char.CharError, match="sg13_hv_nmos_tt: table 4 .*wrote no table"):
        char.parse_table(tmp_path / "sweep4", NMOS, 4)


def test_wrong_header_fails(tmp_path):
    path = sweep_file(tmp_path / "sweep1", PMOS)
    with pytest.raises(char.CharError, match="header"):
        char.parse_table(path, NMOS, 1)


def test_deck_that_writes_no_table_stops_the_stage(tmp_path, monkeypatch):
    text = char.render_sweep(NMOS)
    monkeypatch.setattr(char, "render_sweep", lambda deck: re.sub(r"^\s*wrdata .*$", "", text, flags=re.M))
    with pytest.raises(char.CharError, match="sg13_hv_nmos_tt: table 1 .*wrote no table"):
        char.run_deck(NMOS, tmp_path / "run")


def test_ngspice_error_stops_the_stage(tmp_path, monkeypatch):
    text = char.render_sweep(NMOS)
    monkeypatch.setattr(char, "render_sweep", lambda deck: text.replace("sg13_hv_nmos w=", "nokit_nmos w="))
    with pytest.raises(char.CharError, match=r"sg13_hv_nmos_tt: ngspice failed"):
        char.run_deck(NMOS, tmp_path / "run")


# ----------------------------------------------------------------------------
# Stored tables
# ----------------------------------------------------------------------------

def test_csv_round_trip(tmp_path):
    rows = [(27, 1.0, 0.5, 10.0, 0.6, 1.5e-9, 4.1e-8, 2e-12, 27.3, 3e-8, 4.1e-8)]
    char.write_csv(tmp_path / "t.csv", rows)
    table = char.read_csv(tmp_path / "t.csv")
    assert table["id_a"][0] == pytest.approx(1.5e-9, rel=1e-6, abs=0)
    assert table["gm_diff_s"][0] == pytest.approx(4.1e-8, rel=1e-6, abs=0)


@pytest.mark.parametrize("case, message", [("table_garbled.csv", "line 4 cannot be parsed"),
                                           ("table_truncated.csv", "line 3 does not hold 11 numbers"),
                                           ("table_header.csv", "header is not")])
def test_bad_csv_fails(case, message):
    with pytest.raises(char.CharError, match=message):
        char.read_csv(CASES / case)


def test_missing_csv_names_the_stage(tmp_path):
    with pytest.raises(char.CharError, match="run make characterise"):
        char.read_csv(tmp_path / "sg13_hv_nmos_tt.csv")
