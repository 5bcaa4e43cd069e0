# ============================================================================
# test_runs.py   failed ngspice runs of the screen and the proof
# ============================================================================
# spice.run is replaced by a stand-in that writes the wrdata tables and the
# log each case asks for, so no ngspice runs here.

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from truebias import proof, screen, spice

GM = {"gm_m1": 1.52e-07, "gm_m2": 3.07e-07, "i_m5": 4.34e-08, "vds5": 5.02e-02}
GM_LOG = "".join(f"{key} = {value:.8e}\n" for key, value in GM.items())
NODES = {"NBIAS": 0.52, "PBIAS": 2.61, "g5": 1.05, "s2": 0.10}
NETLIST = ".subckt cell vdd vss nbias pbias\n.ends cell"


# ----------------------------------------------------------------------------
# Stand-in ngspice
# ----------------------------------------------------------------------------

def wrdata(rows):
    """Rows as wrdata writes them, one number after another."""
    return "".join(" " + " ".join(f"{value:.8e}" for value in row) + " \n" for row in rows)


def stand_in(monkeypatch, tables, status=0, log=GM_LOG):
    """Replace spice.run by a run that writes tables (file name to rows or
    text) beside the deck, ends with status and returns log."""
    decks = []

    def run(deck_name, folder, deck_file, timeout_s, error):
        decks.append(Path(folder) / deck_file)
        for name, rows in tables.items():
            text = rows if isinstance(rows, str) else wrdata(rows)
            (Path(folder) / name).write_text(text)
        return subprocess.CompletedProcess(["ngspice", "-b", deck_file], status, log, ""), log

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "copy_spiceinit", lambda folder, error: (Path(folder) / ".spiceinit").write_text(""))
    return decks


def names_deck(deck):
    return re.escape(str(deck))


# ----------------------------------------------------------------------------
# Screening sweep
# ----------------------------------------------------------------------------

def screen_figures(temps):
    """Loop current, V_DS5 and gate of M6, a different value at every point."""
    temps = np.asarray(temps, dtype=float)
    return 20e-9 * (1 + 2e-3 * (temps - 27)), 0.09 + 3e-4 * temps, 1.10 - 2e-3 * temps


def screen_table(grid):
    current, vds5, vg5 = screen_figures(grid)
    return np.column_stack([grid, -3 * current, vds5, vg5])


def screen_tables():
    return {"up.txt": screen_table(screen.UP), "down.txt": screen_table(screen.DOWN)}


@pytest.fixture
def job(tmp_path):
    return screen.Job(3, "ss", NETLIST, "cell", 3.3, NODES, tmp_path / "cell_ss")


def test_screen_stand_in_returns_its_figures(monkeypatch, job):
    decks = stand_in(monkeypatch, screen_tables())
    index, corner, temps, current, vds5, vg5 = screen.run(job)
    assert decks == [job.folder / "screen.sp"]
    assert (index, corner) == (3, "ss")
    assert np.array_equal(temps, np.arange(-20, 81))
    for found, given in zip((current, vds5, vg5), screen_figures(temps)):
        assert found == pytest.approx(given, rel=1e-7)


@pytest.mark.parametrize("status", [1, -11])
def test_screen_exit_status_fails(monkeypatch, job, status):
    stand_in(monkeypatch, screen_tables(), status=status)
    with pytest.raises(screen.ScreenError, match=names_deck(job.folder / "screen.sp") + f".*status {status}"):
        screen.run(job)


@pytest.mark.parametrize("missing", ["up.txt", "down.txt"])
def test_screen_missing_table_fails(monkeypatch, job, missing):
    # a table of an earlier run in the folder must not stand in for this one
    job.folder.mkdir(parents=True)
    (job.folder / missing).write_text(wrdata(screen_tables()[missing]))
    tables = screen_tables()
    del tables[missing]
    stand_in(monkeypatch, tables)
    with pytest.raises(screen.ScreenError, match=names_deck(job.folder / "screen.sp") + ".*" + missing):
        screen.run(job)


@pytest.mark.parametrize("table", ["up.txt", "down.txt"])
@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
@pytest.mark.parametrize("column", [1, 2, 3])
def test_screen_nan_row_fails(monkeypatch, job, table, value, column):
    tables = screen_tables()
    tables[table][5, column] = value
    stand_in(monkeypatch, tables)
    with pytest.raises(screen.ScreenError,
                       match=names_deck(job.folder / "screen.sp") + f".*{table}: row 6 .*nan or inf"):
        screen.run(job)


@pytest.mark.parametrize("damage", ["short row", "missing row", "text"])
def test_screen_garbled_table_fails(monkeypatch, job, damage):
    rows = wrdata(screen_table(screen.UP)).splitlines(keepends=True)
    if damage == "short row":
        rows[7] = " 3.40000000e+01 -6.06000000e-08 \n"
    elif damage == "missing row":
        del rows[7]
    else:
        rows[7] = " 3.40000000e+01 -6.06000000e-08 0.1 $&gm1 \n"
    tables = dict(screen_tables(), **{"up.txt": "".join(rows)})
    stand_in(monkeypatch, tables)
    with pytest.raises(screen.ScreenError, match=names_deck(job.folder / "screen.sp") + ".*up.txt"):
        screen.run(job)


def test_screen_sweep_passes_a_nan_on(monkeypatch, tmp_path):
    # the sizer reads the sweep, which must raise rather than hand it a nan
    tables = screen_tables()
    tables["down.txt"][10, 1] = float("nan")
    stand_in(monkeypatch, tables)
    with pytest.raises(screen.ScreenError, match=names_deck(tmp_path / "cell_tt" / "screen.sp")):
        screen.sweep([("cell", NETLIST, {"tt": NODES})], 3.3, [0.0, 27.0, 70.0], tmp_path, 1, ("tt",))


# ----------------------------------------------------------------------------
# Wrdata tables
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("token", ["nan", "-nan", "inf", "-inf"])
@pytest.mark.parametrize("row", [0, len(screen.UP) - 1])
def test_table_with_nan_or_inf_fails(tmp_path, token, row):
    lines = wrdata(screen_table(screen.UP)).splitlines()
    fields = lines[row].split()
    fields[2] = token
    lines[row] = " " + " ".join(fields)
    path = tmp_path / "up.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(screen.ScreenError, match=names_deck(path) + f": row {row + 1} .*nan or inf"):
        spice.read_table(path, screen.UP, 4, screen.ScreenError)


def test_finite_table_reads(tmp_path):
    path = tmp_path / "up.txt"
    path.write_text(wrdata(screen_table(screen.UP)))
    data = spice.read_table(path, screen.UP, 4, screen.ScreenError)
    assert data == pytest.approx(screen_table(screen.UP), rel=1e-7)


# ----------------------------------------------------------------------------
# Operating point and supply sweep of the proof
# ----------------------------------------------------------------------------

def supply_current(supply):
    return 20e-9 * (1 + 0.04 * (np.asarray(supply) - 3.3))


def point_tables():
    return {name: np.column_stack([grid, -3 * supply_current(grid)])
            for name, grid in (("down.txt", proof.SUPPLY_DOWN), ("up.txt", proof.SUPPLY_UP))}


@pytest.fixture
def point(tmp_path):
    return ("bmult_a", NETLIST, NODES, tmp_path / "bmult_a_point")


def test_point_stand_in_returns_its_figures(monkeypatch, point):
    decks = stand_in(monkeypatch, point_tables())
    gm, supply, current = proof.run_point(point)
    assert decks == [point[3] / "point.sp"]
    assert gm == pytest.approx(GM, rel=1e-7)
    assert np.allclose(supply, np.round(np.arange(3.0, 3.605, 0.01), 2))
    assert current == pytest.approx(supply_current(supply), rel=1e-7)


@pytest.mark.parametrize("status", [1, -11])
def test_point_exit_status_fails(monkeypatch, point, status):
    stand_in(monkeypatch, point_tables(), status=status)
    with pytest.raises(proof.ProofError, match=names_deck(point[3] / "point.sp") + f".*status {status}"):
        proof.run_point(point)


def damaged_run(damage):
    """Tables and log of a point run with one damage."""
    tables, log = point_tables(), GM_LOG
    if damage.startswith("no "):
        del tables[damage[3:]]
    elif damage == "nan in up.txt":
        tables["up.txt"][4, 1] = float("nan")
    elif damage == "inf in down.txt":
        tables["down.txt"][4, 1] = float("inf")
    elif damage == "log without gm_m2":
        log = GM_LOG.splitlines()[0] + "\n"
    elif damage == "log without vds5":
        log = "".join(line + "\n" for line in GM_LOG.splitlines() if not line.startswith("vds5"))
    elif damage == "log without gm":
        log = "Note: no gm\n"
    elif damage == "gm_m1 unreadable":
        log = GM_LOG.replace("1.52000000e-07", "$&gm1")
    elif damage == "gm_m1 nan":
        log = GM_LOG.replace("1.52000000e-07", "nan")
    return tables, log


DAMAGES = ["no up.txt", "no down.txt", "nan in up.txt", "inf in down.txt",
           "log without gm_m2", "log without vds5", "log without gm", "gm_m1 unreadable"]


@pytest.mark.parametrize("damage", DAMAGES + ["gm_m1 nan"])
def test_damaged_point_run_fails(monkeypatch, point, damage):
    tables, log = damaged_run(damage)
    point[3].mkdir(parents=True)
    for name in ("up.txt", "down.txt"):
        (point[3] / name).write_text(wrdata(point_tables()[name]))
    stand_in(monkeypatch, tables, log=log)
    with pytest.raises(proof.ProofError):
        proof.run_point(point)


@pytest.mark.parametrize("damage", DAMAGES + ["gm_m1 nan"])
def test_damaged_point_run_names_the_deck(monkeypatch, point, damage):
    tables, log = damaged_run(damage)
    stand_in(monkeypatch, tables, log=log)
    with pytest.raises(proof.ProofError, match=names_deck(point[3] / "point.sp")):
        proof.run_point(point)


# ----------------------------------------------------------------------------
# Nominal sweeps
# ----------------------------------------------------------------------------

def test_nominal_deck_has_no_seed(job):
    text = screen.deck(job)
    assert ".lib cornerMOShv.lib mos_ss\n" in text and "seed" not in text


