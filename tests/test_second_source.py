# ============================================================================
# test_second_source.py   tables and fit against hand figures and ngspice
# ============================================================================
# These tests read the tables of make characterise and the committed model
# file. Misses that are understood are listed with their reason in
# second_source_misses.txt, and an unlisted miss fails.

import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from truebias import char, crosscheck, design, ekv, loop, proof, screen

BUILD = Path(os.environ.get("TRUEBIAS_BUILD", ROOT / "build"))
MISSES = Path(__file__).resolve().parent / "second_source_misses.txt"


def listed(kind):
    keys = {}
    for line in MISSES.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition("|")
            if key.split()[0] == kind:
                keys[key.strip()] = reason.strip()
    return keys


def check_listed(kind, found):
    """Every miss must be listed, and every listed miss must still miss."""
    expected = listed(kind)
    unlisted = sorted(set(found) - set(expected))
    stale = sorted(set(expected) - set(found))
    assert not unlisted, "unlisted misses:\n" + "\n".join(f"{k}: {found[k]}" for k in unlisted)
    assert not stale, "listed misses that no longer miss:\n" + "\n".join(stale)
    for key in sorted(found):
        print(f"listed miss {key}: {found[key]} ({expected[key]})")


@pytest.fixture(scope="module")
def units():
    return design.load(ROOT / "design" / "nanobias.toml").units


@pytest.fixture(scope="module")
def tables(units):
    return {(unit.model, corner): char.read_csv(char.table_path(BUILD, unit.model, corner))
            for unit in units.values() for corner in char.CORNERS}


@pytest.fixture(scope="module")
def model():
    return ekv.load_model(ROOT / "model" / "ekv_fit.toml")


# ----------------------------------------------------------------------------
# gm against the 1 mV central difference (design review R9)
# ----------------------------------------------------------------------------

def test_gm_agrees_with_the_central_difference(tables):
    found = {}
    for (device, corner), table in tables.items():
        misses, worst, _ = crosscheck.gm_misses(table)
        print(f"{device} {corner}: worst gm error {100 * worst:.3f} %")
        for temp_c, vds, w, l, vgs in misses:
            key = f"gm {device} {corner} temp={temp_c:g} vds={vds:g} w={w:g} l={l:g} vgs={vgs:g}"
            found[key] = "miss"
    check_listed("gm", found)


def test_gm_passes_on_the_cold_nmos_deck(tables):
    for corner in char.CORNERS:
        table = tables[("sg13_hv_nmos", corner)]
        cold = {name: column[table["temp_c"] == -20] for name, column in table.items()}
        misses, worst, _ = crosscheck.gm_misses(cold)
        assert not misses and worst < crosscheck.GM_LIMIT, f"{corner}: {100 * worst:.2f} %"


def test_gm_on_a_ten_millivolt_grid_fails(tables):
    table = tables[("sg13_hv_nmos", "tt")]
    worst = 0.0
    for vds in char.VDS:
        for w in sorted(set(table["w_um"])):
            for l in char.LENGTHS["nmos"]:
                vgs, current = ekv.select(table, -20, vds, w, l)
                rows = ((table["temp_c"] == -20) & (table["vds_v"] == vds)
                        & (table["w_um"] == w) & (table["l_um"] == l))
                gm = table["gm_s"][rows][np.argsort(table["vgs_v"][rows])]
                worst = max(worst, crosscheck.gm_on_grid(vgs, current, gm))
    print(f"worst gm error on the 10 mV grid: {100 * worst:.2f} %")
    assert worst > crosscheck.GM_LIMIT


# ----------------------------------------------------------------------------
# ID, gm and gds against a second simulation
# ----------------------------------------------------------------------------

OP_DECK = """* {model}: one bias point with its own drain source
.lib cornerMOShv.lib mos_tt
vg g 0 {vg}
vd d 0 {vd}
x1 d g 0 0 {model} w={w}u l={l}u
.control
set num_threads = 1
set numdgt = 15
op
print -i(vd)
alter vd dc = {vd_up}
op
print -i(vd)
alter vd dc = {vd}
alter vg dc = {vg_up}
op
print -i(vd)
alter vg dc = {vg_down}
op
print -i(vd)
.endc
.end
"""


@pytest.mark.parametrize("kind, vgs", [("nmos", 0.6), ("pmos", 0.7)])
def test_table_matches_a_separate_op_deck(tmp_path, tables, units, kind, vgs):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    unit = units[kind]
    sign = -1.0 if kind == "pmos" else 1.0
    step, vd_step = 1e-3, 1e-2
    deck = OP_DECK.format(model=unit.model, w=unit.w, l=10, vg=sign * vgs, vd=sign * 1.0,
                          vd_up=sign * (1.0 + vd_step), vg_up=sign * (vgs + step),
                          vg_down=sign * (vgs - step))
    (tmp_path / "op.sp").write_text(deck)
    char.copy_spiceinit(tmp_path)
    log = char.run_ngspice(f"{unit.model} op", tmp_path, "op.sp")
    currents = [abs(float(line.split("=")[1])) for line in log.splitlines() if line.startswith("-i(vd) =")]
    assert len(currents) == 4, log
    current, current_vd, current_up, current_down = currents

    table = tables[(unit.model, "tt")]
    row = ((table["temp_c"] == 27) & (table["vds_v"] == 1.0) & (table["w_um"] == unit.w)
           & (table["l_um"] == 10.0) & np.isclose(table["vgs_v"], vgs))
    assert np.count_nonzero(row) == 1
    assert table["id_a"][row][0] == pytest.approx(current, rel=1e-3, abs=0)
    assert table["gm_s"][row][0] == pytest.approx((current_up - current_down) / (2 * step), rel=0.02, abs=0)
    assert table["gds_s"][row][0] == pytest.approx((current_vd - current) / vd_step, rel=0.05, abs=0)
    assert table["gm_id_per_v"][row][0] == pytest.approx(table["gm_s"][row][0] / current, rel=1e-3, abs=0)
    assert table["id_per_square_a"][row][0] == pytest.approx(current * 10 / unit.w, rel=1e-3, abs=0)


AVALANCHE_DECK = """* avalanche: drain terminal and channel current of the shortest hv nMOS
.lib cornerMOShv.lib mos_tt
.temp -20
vg g 0 0
vd d 0 3.6
x1 d g 0 0 sg13_hv_nmos w={w}u l=0.45u
.control
set num_threads = 1
option numdgt = 12
save @n.x1.nsg13_hv_nmos[ids] @n.x1.nsg13_hv_nmos[ide] @n.x1.nsg13_hv_nmos[gm]
dc vg -0.001 0.5 0.001
wrdata avalanche.txt @n.x1.nsg13_hv_nmos[ids] @n.x1.nsg13_hv_nmos[ide] @n.x1.nsg13_hv_nmos[gm]
.endc
.end
"""


def test_gm_follows_the_drain_terminal_current(tmp_path, units):
    """Why the tables store ide: at 3.6 V the model's gm holds the avalanche current."""
    (tmp_path / "avalanche.sp").write_text(AVALANCHE_DECK.format(w=units["nmos"].w))
    char.copy_spiceinit(tmp_path)
    char.run_ngspice("avalanche", tmp_path, "avalanche.sp")
    rows = np.loadtxt(tmp_path / "avalanche.txt")
    vgs, channel, terminal, gm = rows[:, 0], rows[:, 1], rows[:, 3], rows[:, 5]
    # the first point above the floor of the gm check
    k = int(np.flatnonzero(terminal[1:-1] > crosscheck.GM_FLOOR_A)[0]) + 1
    share = terminal[k] / channel[k] - 1
    channel_miss = crosscheck.gm_errors([terminal[k]], [gm[k]], char.central_difference(vgs, channel)[k - 1:k])[0]
    terminal_miss = crosscheck.gm_errors([terminal[k]], [gm[k]], char.central_difference(vgs, terminal)[k - 1:k])[0]
    print(f"L = 0.45 um, VDS = 3.6 V, -20 C, ID = {terminal[k]:.3g} A: avalanche {100 * share:.2f} % "
          f"of the channel current; gm against the channel slope {100 * channel_miss:.2f} %, "
          f"against the terminal slope {100 * terminal_miss:.3f} %")
    assert share > crosscheck.GM_LIMIT
    assert channel_miss > crosscheck.GM_LIMIT
    assert terminal_miss < crosscheck.GM_LIMIT


# ----------------------------------------------------------------------------
# Fit against hand figures
# ----------------------------------------------------------------------------

def hand_figures(table, model, device, kind, w, corner, l):
    figures = {}
    betas = []
    for temp_c in char.TEMPS:
        vgs, current = ekv.select(table, temp_c, ekv.FIT_VDS, w, l)
        row = ekv.lookup(model, device, corner, temp_c, l)
        params = ekv.Params(row["is_per_square"], row["n"], row["vt0"])
        figures[("n", temp_c)] = (row["n"], crosscheck.hand_slope_factor(vgs, current, w, l, temp_c))
        figures[("vt0", temp_c)] = (row["vt0"], crosscheck.constant_current_threshold(vgs, current, w, l))
        betas.append(crosscheck.hand_beta(vgs, current, w, l, params))
    # the strong-inversion law is fitted from 2 um up only
    law_row = [r for r in model[device]["temperature"] if r["corner"] == corner and r["l_um"] == l]
    if l < ekv.LAW_LENGTH_MIN:
        assert not law_row
        return figures
    slope_row, = law_row
    cold = figures[("vt0", -20)][1]
    hot = figures[("vt0", 80)][1]
    figures[("slope",)] = (slope_row["dvt0_dt"], (hot - cold) / 100.0)
    figures[("mobility",)] = (slope_row["mobility_m"], crosscheck.hand_mobility_exponent(char.TEMPS, betas))
    return figures


LIMITS = {"n": crosscheck.N_LIMIT, "slope": crosscheck.SLOPE_LIMIT, "mobility": crosscheck.MOBILITY_LIMIT}


def test_fit_agrees_with_hand_figures(tables, model, units):
    found, worst = {}, {}
    for kind, unit in units.items():
        for corner in char.CORNERS:
            for l in char.LENGTHS[kind]:
                figures = hand_figures(tables[(unit.model, corner)], model, unit.model, kind,
                                       unit.w, corner, l)
                for key, (fitted, hand) in figures.items():
                    name = key[0]
                    if name == "vt0":
                        error, limit = abs(fitted - hand), crosscheck.VT0_LIMIT_V
                    else:
                        error, limit = crosscheck.relative(fitted, hand), LIMITS[name]
                    label = f"{name} {unit.model} {corner} l={l:g}" + (f" temp={key[1]}" if len(key) > 1 else "")
                    if error > worst.get((unit.model, name), (0.0, ""))[0]:
                        worst[(unit.model, name)] = (error, label)
                    if error > limit or math.copysign(1, fitted) != math.copysign(1, hand):
                        found[label] = f"fitted {fitted:.4g}, hand {hand:.4g}"
    for (device, name), (error, label) in sorted(worst.items()):
        print(f"worst {name} error of {device}: {error:.4g} at {label}")
    by_kind = {}
    for label, text in found.items():
        by_kind.setdefault(label.split()[0], {})[label] = text
    for name in ("n", "vt0", "slope", "mobility"):
        check_listed(name, by_kind.get(name, {}))


def triode_exponents(table, model, device, corner, w, l, overdrive=crosscheck.TRIODE_OVERDRIVE):
    """Temperature exponent of the triode current at VDS = 50 mV and a fixed
    overdrive over the law's VT0(T), from the table by hand and from the law."""
    law = loop.law(model, device, corner, l)
    hand, fitted = [], []
    for temp_c in char.TEMPS:
        vgs, current = ekv.select(table, temp_c, crosscheck.TRIODE_VDS, w, l)
        vg = float(law.at(temp_c)[2]) + overdrive
        hand.append(crosscheck.current_at(vgs, current, vg))
        fitted.append(float(ekv.law_current(vg, crosscheck.TRIODE_VDS, 0.0, law, w, l, temp_c)))
    return (crosscheck.temperature_exponent(char.TEMPS, hand),
            crosscheck.temperature_exponent(char.TEMPS, fitted))


def test_triode_exponent_agrees_with_the_tables(tables, model, units):
    found = {}
    for kind, unit in units.items():
        for corner in char.CORNERS:
            for l in [x for x in char.LENGTHS[kind] if x >= ekv.LAW_LENGTH_MIN]:
                hand, fitted = triode_exponents(tables[(unit.model, corner)], model, unit.model,
                                                corner, unit.w, l)
                label = f"triode {unit.model} {corner} l={l:g}"
                print(f"{label}: T^{hand:.3f} from the table, T^{fitted:.3f} from the law")
                try:
                    crosscheck.agree(label, fitted, hand, crosscheck.TRIODE_EXPONENT_LIMIT, absolute=True)
                except crosscheck.CheckError as error:
                    found[label] = str(error)
    check_listed("triode", found)


def test_triode_exponent_of_the_sized_length_by_hand(tables, model, units):
    # nMOS, W = 0.5 um, L = 5 um at tt: -1.30 from the table, the figure the
    # strong-inversion law must follow
    hand, fitted = triode_exponents(tables[("sg13_hv_nmos", "tt")], model, "sg13_hv_nmos", "tt",
                                    units["nmos"].w, 5.0)
    assert hand == pytest.approx(-1.30, abs=0.02)
    assert abs(fitted - hand) <= crosscheck.TRIODE_EXPONENT_LIMIT


def test_rms_error_in_the_model_file_is_recomputed(tables, model, units):
    for unit in units.values():
        for row in model[unit.model]["fit"]:
            vgs, current = ekv.select(tables[(unit.model, row["corner"])], row["temp_c"],
                                      ekv.FIT_VDS, unit.w, row["l_um"])
            params = ekv.Params(row["is_per_square"], row["n"], row["vt0"])
            ic = ekv.inversion_coefficient(vgs, ekv.FIT_VDS, 0.0, params, row["temp_c"])
            window = (ic > ekv.IC_RANGE[0]) & (ic < ekv.IC_RANGE[1])
            model_current = ekv.drain_current(vgs[window], ekv.FIT_VDS, 0.0, params, unit.w,
                                              row["l_um"], row["temp_c"])
            rms = math.sqrt(np.mean(np.log(model_current / current[window]) ** 2))
            assert rms == pytest.approx(row["rms_log_error"], rel=0.05, abs=0), row


# ----------------------------------------------------------------------------
# M5 and the M1-M2 pair against an operating point of the rendered cells
# ----------------------------------------------------------------------------

def cell_point(name, model, tmp_path):
    """ngspice figures of one rendered cell at tt, 27 C and 3.3 V, and its batch."""
    sized = design.load(ROOT / "design" / "nanobias.toml")
    sub = proof.subcircuit_of(sized.cells[name])
    w = sized.units["nmos"].w
    mirror = sized.cells[name].devices["mp2"].m
    solution = loop.solve(model, "tt", [sub], [27.0], w)
    assert solution.ok.all()
    nodes = screen.nodes_of(solution, 0, 3.3, model, "tt", mirror, sized.units)
    netlist = (BUILD / "cells" / f"{name}.spice").read_text()
    figures, _, _ = proof.run_point((name, netlist, nodes, tmp_path / name))
    return figures, loop.Batch(model, "tt", [sub], [27.0], w)


def point_errors(figures, batch):
    """M5's conductance I_D / V_DS and V_DS5, model at ngspice's current against ngspice."""
    current = np.array([[figures["i_m5"]]])
    vds5 = float(batch.voltages(current)[0][0, 0])
    drop = float(batch.m5_drop(current)[0, 0])
    return {"g5": (figures["i_m5"] / drop, figures["i_m5"] / figures["vds5"]),
            "vds5": (vds5, figures["vds5"])}


def test_m5_and_the_pair_agree_with_the_operating_point(model, tmp_path):
    found = {}
    for name in ("bmult_a", "bmult_b"):
        figures, batch = cell_point(name, model, tmp_path)
        for figure, (fitted, simulated) in point_errors(figures, batch).items():
            label = f"point {name} {figure}"
            print(f"{label}: model {fitted:.5g}, ngspice {simulated:.5g} at {1e9 * figures['i_m5']:.2f} nA")
            try:
                crosscheck.agree(label, fitted, simulated, crosscheck.OPERATING_POINT_LIMIT)
            except crosscheck.CheckError as error:
                found[label] = str(error)
    check_listed("point", found)


def test_m5_current_is_the_loop_current(model, units, tmp_path):
    # the three branches carry one current, so M5's own current and the
    # supply share must agree; a wrong probe name would not
    figures, batch = cell_point("bmult_a", model, tmp_path)
    solved = loop.solve(model, "tt", batch.subcircuits, [27.0], units["nmos"].w)
    assert figures["i_m5"] == pytest.approx(float(solved.current[0, 0]), rel=0.3)
    assert 0.01 < figures["vds5"] < 0.2
