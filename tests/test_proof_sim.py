# ============================================================================
# test_proof_sim.py   R2: a planted model error against the proof and trim
# ============================================================================
# Reads build/cells (make netlists) and runs ngspice on the rendered cells.

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, ROOT
from truebias import design as design_file, ekv, proof, sizer, targets as targets_file, trim

BUILD = Path(os.environ.get("TRUEBIAS_BUILD", ROOT / "build"))


def patched_model(tmp_path, patch="model_tc_a_slope.patch"):
    """model/ekv_fit.toml with a planted error, applied to a copy."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    (tmp_path / "model").mkdir()
    shutil.copyfile(ROOT / "model" / "ekv_fit.toml", tmp_path / "model" / "ekv_fit.toml")
    result = subprocess.run(["patch", "-p1", "-i", str(CASES / patch)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return ekv.load_model(tmp_path / "model" / "ekv_fit.toml")


def test_weak_inversion_mobility_exponent_moves_tc_a_out_of_tolerance(tmp_path):
    # the predictions of a design copy are worked again from the damaged
    # model, as make size would write them, and the proof runs on the copy
    design = design_file.load(ROOT / "design" / "nanobias.toml")
    targets = targets_file.load_targets(ROOT / "design" / "targets.toml")
    planted = patched_model(tmp_path, "model_m_weak.patch")
    temps = np.asarray(targets.temps_c)
    subs = [proof.subcircuit_of(design.cells[name]) for name in ("bmult_a", "bmult_b")]
    weights = design.prediction["weight_a"], design.prediction["weight_b"]
    moved, _ = sizer.model_figures(planted, *subs, *weights, temps, design.units["nmos"].w)
    print(f"TC_A {design.prediction['tc_a_ppm']:.0f} -> {moved['tc_a_ppm']:.0f} ppm/C")

    lines, table = [], None
    for line in (ROOT / "design" / "nanobias.toml").read_text().splitlines():
        if line.startswith("["):
            table = line.strip()
        name = line.split("=")[0].strip()
        if table == "[prediction]" and name in moved and line.startswith(name):
            line = f"{name:<12} = {moved[name]:.4g}"
        lines.append(line)
    copy = tmp_path / "nanobias.toml"
    copy.write_text("\n".join(lines) + "\n")
    assert design_file.load(copy).prediction["tc_a_ppm"] == pytest.approx(moved["tc_a_ppm"], rel=1e-3)

    build = tmp_path / "build"
    (build / "cells").mkdir(parents=True)
    for name in ("bmult_a", "bmult_b"):
        shutil.copyfile(BUILD / "cells" / f"{name}.spice", build / "cells" / f"{name}.spice")
    (build / "gds").mkdir()
    shutil.copyfile(BUILD / "gds" / "iref_top.gds", build / "gds" / "iref_top.gds")
    said = []
    status = proof.main(copy, tmp_path / "model" / "ekv_fit.toml", ROOT / "design" / "targets.toml", build,
                        ROOT / "tests" / "proof_misses.txt", 2, said.append)
    print("\n".join(said))
    assert status == 1
    assert any(line.startswith("proof: unlisted miss tc_a_ppm tt") for line in said)
    # the trim's rows read the untouched [trim] table and still pass
    assert not any(line.startswith("proof: unlisted miss trim_") for line in said)
    row = next(line for line in said if line.split()[:2] == ["tc_a_ppm", "tt"])
    assert "miss" in row


def planted_rows(tmp_path):
    """Proof rows of the clean and the planted model on one set of sweeps."""
    design = design_file.load(ROOT / "design" / "nanobias.toml")
    targets = targets_file.load_targets(ROOT / "design" / "targets.toml")
    model = targets_file.load_model(ROOT / "model" / "ekv_fit.toml")
    planted = patched_model(tmp_path)
    temps = np.asarray(targets.temps_c)
    subs = [proof.subcircuit_of(design.cells[name]) for name in ("bmult_a", "bmult_b")]
    weights = design.prediction["weight_a"], design.prediction["weight_b"]
    w = design.units["nmos"].w

    # the planted model moves TC_A by 8 % and the weighted TC with it
    clean, _ = sizer.model_figures(model, *subs, *weights, temps, w)
    moved, _ = sizer.model_figures(planted, *subs, *weights, temps, w)
    shift = moved["tc_a_ppm"] / clean["tc_a_ppm"] - 1
    print(f"TC_A {clean['tc_a_ppm']:.0f} -> {moved['tc_a_ppm']:.0f} ppm/C ({100 * shift:+.1f} %), "
          f"weighted TC at tt {clean['tc_ppm_tt']:.0f} -> {moved['tc_ppm_tt']:.0f} ppm/C")
    assert shift == pytest.approx(0.08, abs=0.01)

    # simulated with the planted model's nodesets, which must not matter
    netlists = {name: (BUILD / "cells" / f"{name}.spice").read_text() for name in ("bmult_a", "bmult_b")}
    current, points = proof.sweep_cells(design, netlists, planted, targets, tmp_path / "build", 2)
    simulated = proof.figures_from(design, targets, current, points)
    # signoff's samples do not depend on the model
    folder = tmp_path / "build" / "proof" / "signoff_mc"
    proof.run_signoff_mc(ROOT / "signoff" / "nanobias.toml", folder, 2)
    mismatch, _ = proof.mc_figures(folder)
    simulated.update(mismatch)
    simulated.update(proof.simulate_core(ROOT / "signoff" / "nanobias.toml", tmp_path / "build", 2))
    simulated[("area_um2", "drawn")] = proof.drawn_area(BUILD / "gds" / "iref_top.gds")
    predicted = proof.predictions(design)
    return (design, targets, temps, (current, mismatch), points, predicted,
            proof.judge({**predicted, **clean}, simulated), proof.judge({**predicted, **moved}, simulated))


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: the planted 5 % on 2 - m moves TC_A by 8 %, inside "
                   "the 25 % of its row, and the weighted TC at tt by 95 ppm/C, inside 150 ppm/C")
def test_planted_tc_a_error_is_flagged(tmp_path):
    *_, clean_rows, moved_rows = planted_rows(tmp_path)
    listed = proof.read_misses(ROOT / "tests" / "proof_misses.txt")
    assert proof.compare(clean_rows, listed) == ([], [])
    unlisted, _ = proof.compare(moved_rows, listed)
    print(f"flagged: {unlisted}")
    assert unlisted


def test_planted_tc_a_error_is_trimmed(tmp_path):
    design, targets, temps, (current, mismatch), points, predicted, clean_rows, _ = planted_rows(tmp_path)
    listed = proof.read_misses(ROOT / "tests" / "proof_misses.txt")
    assert proof.compare(clean_rows, listed) == ([], [])

    # the trim's own figures hold on the same sweeps, and a trim with one
    # beta unit less (16/14 for 17/14) moves the core by about 18 %
    trim_rows = [row for row in clean_rows if row.kind.startswith("trim_")]
    print("trim: " + ", ".join(f"{row.key} {row.predicted:.4g} against {row.simulated:.4g}" for row in trim_rows))
    assert len(trim_rows) == 8 and not any(row.miss for row in trim_rows)
    short_design = design_file.load(ROOT / "design" / "nanobias.toml")
    short_design.trim["beta_units"] -= 1
    clean = {row.figure: row.predicted for row in clean_rows}
    short_figures = proof.figures_from(short_design, targets, current, points)
    short_figures.update(mismatch)
    # the drawn core's runs do not read the trim table
    short_figures.update({(row.figure, row.corner): row.simulated for row in clean_rows
                          if (row.figure, row.corner) not in short_figures})
    short = proof.judge({**predicted, **clean}, short_figures)
    unlisted, _ = proof.compare(short, listed)
    print(f"flagged with one beta unit less: {unlisted}")
    assert "trim_i_core_na tt" in unlisted

    # the trim reads only the simulated currents
    mirror = int(design.trim["mirror_units"])
    found = trim.choose(current[:, 0], current[:, 1], temps, mirror, targets.output_na * 1e-9,
                        trim.candidates(mirror, targets.units_min, targets.copy_max))
    print(f"trim: {found.alpha_units}/{mirror}, {found.beta_units}/{mirror}, ratio {found.output_ratio}, "
          f"box TC at tt {found.tc_ppm['tt']:.1f} ppm/C")
    assert found.tc_ppm["tt"] <= 100.0
    assert (found.alpha_units, found.beta_units, found.output_ratio) == (
        int(design.trim["alpha_units"]), int(design.trim["beta_units"]), int(design.trim["output_ratio"]))
