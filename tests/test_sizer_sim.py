# ============================================================================
# test_sizer_sim.py   sizer currents against bmult_temp on the rendered cells
# ============================================================================
# Reads build/cells (make netlists) and the [prediction] table of the design
# file. Misses that are understood are listed with their reason in
# sizer_misses.txt; an unlisted miss fails, and so does a listed one that
# no longer misses.

import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT
from truebias import spice

BUILD = Path(os.environ.get("TRUEBIAS_BUILD", ROOT / "build"))
MISSES = Path(__file__).resolve().parent / "sizer_misses.txt"
TOLERANCE = 0.15
FIGURES = ("i_a_na", "i_b_na")


def listed():
    if not MISSES.is_file():
        pytest.fail(f"{MISSES} is missing")
    keys = {}
    for line in MISSES.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition("|")
            keys[key.strip()] = reason.strip()
    return keys


def simulate(folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    cells = [BUILD / "cells" / f"{name}.spice" for name in ("bmult_a", "bmult_b")]
    for cell in cells:
        if not cell.is_file():
            pytest.fail(f"{cell} is missing; run make netlists")
    text = (ROOT / "benches" / "bmult_temp.sp").read_text().splitlines()
    lines = [text[0], ".lib cornerMOShv.lib mos_tt", ".param vdd=3.3", ".temp 27"]
    lines += [f".include {cell}" for cell in cells] + text[1:]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    spice.copy_spiceinit(folder, RuntimeError)
    result, log = spice.run("bmult_temp", folder, "deck.sp", 300, RuntimeError)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", log, re.M)}
    assert result.returncode == 0, log[-2000:]
    missing = [name for name in FIGURES if name not in figures]
    assert not missing, f"bmult_temp printed no {missing}:\n{log[-2000:]}"
    return figures


def test_sizer_currents_against_bmult_temp(tmp_path):
    design = tomllib.loads((ROOT / "design" / "nanobias.toml").read_text())
    predicted = design.get("prediction", {})
    absent = [name for name in FIGURES if name not in predicted]
    assert not absent, f"design/nanobias.toml has no prediction {absent}"
    simulated = simulate(tmp_path)

    found = {}
    print(f"{'figure':<8} {'sizer':>9} {'bmult_temp':>11} {'error':>8}")
    for name in FIGURES:
        error = predicted[name] / simulated[name] - 1.0
        print(f"{name:<8} {predicted[name]:9.3f} {simulated[name]:11.3f} {100 * error:+7.1f} %")
        if abs(error) > TOLERANCE:
            found[f"{name} tt"] = f"{100 * error:+.1f} %"
    expected = listed()
    unlisted = sorted(set(found) - set(expected))
    stale = sorted(set(expected) - set(found))
    assert not unlisted, "unlisted misses:\n" + "\n".join(f"{k}: {found[k]}" for k in unlisted)
    assert not stale, "listed misses that no longer miss:\n" + "\n".join(stale)
