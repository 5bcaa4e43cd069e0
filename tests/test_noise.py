# ============================================================================
# test_noise.py   noise deck, table parser and flicker fit
# ============================================================================

import os
import re
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT
from truebias import char, design, ekv, noise

NMOS = design.DEVICES["nmos"]
PMOS = design.DEVICES["pmos"]
DECK = noise.deck_file("nmos")

# widths the case logs were made at
CASE_WIDTHS = {"nmos": 0.5, "pmos": 1.0}

# pytest.approx adds an absolute tolerance of 1e-12, which swallows every
# noise density and K, so each comparison below sets abs=0.


@pytest.fixture(scope="module")
def nmos_width():
    return design.load(ROOT / "design" / "nanobias.toml").units["nmos"].w


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def test_deck_title_and_thread_count(nmos_width):
    lines = noise.render_noise("nmos", NMOS, nmos_width).splitlines()
    assert lines[0].startswith("* noise_nmos:")
    assert lines[lines.index(".control") + 1] == "set num_threads = 1"
    assert ".lib cornerMOShv.lib mos_tt" in lines
    assert ".temp 27" in lines


def test_deck_refuses_wrong_model(nmos_width):
    with pytest.raises(noise.NoiseError, match=rf"^{re.escape(DECK)}: model 'nokit_nmos'"):
        noise.render_noise("nmos", "nokit_nmos", nmos_width)


# ----------------------------------------------------------------------------
# Fit on synthetic spectra
# ----------------------------------------------------------------------------

def synthetic(a, af, b, w=0.5, length=2.0, gm=1e-6):
    """Record of S = a f^-af + b, rounded to six digits as ngspice prints it."""
    amplitude = np.sqrt(a * noise.FREQUENCIES ** -af + b)
    rounded = np.array([float(f"{value:.6g}") for value in amplitude])
    return {"deck": "synthetic.sp", "number": 1, "w": w, "length": length, "density": 1e-7,
            "vgs": 0.6, "id": 1e-7 * w / length, "gm": gm,
            "f": noise.FREQUENCIES.copy(), "s_id": rounded ** 2}


def test_fit_recovers_flicker_dominated_spectrum():
    # corner near 10 MHz, so the floor adds only about 11 % at 1 MHz
    a, af, b = 2e-24, 0.9, 1e-30
    fit = noise.fit_flicker([synthetic(a, af, b)])
    point = fit["points"][0]
    assert point["a"] == pytest.approx(a, rel=1e-3, abs=0)
    assert point["af"] == pytest.approx(af, abs=1e-3)
    assert point["b"] == pytest.approx(b, rel=0.05, abs=0)
    assert point["k"] == pytest.approx(a * 0.5 * 2.0 / 1e-6 ** 2, rel=1e-3, abs=0)
    assert fit["k_spread"] == 1.0


def test_fit_recovers_spectrum_with_thermal_floor():
    # corner near 3 kHz
    a, af, b = 1e-22, 1.15, 1e-26
    fit = noise.fit_flicker([synthetic(a, af, b, w=1.0, length=10.0, gm=3e-7)])
    point = fit["points"][0]
    assert point["a"] == pytest.approx(a, rel=1e-3, abs=0)
    assert point["af"] == pytest.approx(af, abs=1e-3)
    assert point["b"] == pytest.approx(b, rel=1e-3, abs=0)
    assert fit["k"] == pytest.approx(a * 1.0 * 10.0 / 3e-7 ** 2, rel=1e-3, abs=0)


def test_fit_without_convergence_fails(monkeypatch):
    monkeypatch.setattr(noise, "FIT_EVALUATIONS", 2)
    with pytest.raises(noise.NoiseError, match=r"^synthetic\.sp: point 1: flicker fit did not converge"):
        noise.fit_flicker([synthetic(1e-22, 1.15, 1e-26)])


def test_fit_of_wrong_shape_fails():
    record = synthetic(1e-22, 1.0, 1e-26)
    record["s_id"][30:] *= 4.0
    with pytest.raises(noise.NoiseError, match=r"^synthetic\.sp: point 1: flicker fit leaves"):
        noise.fit_flicker([record])


def rippled(size):
    """Thermal-floor spectrum times exp(+/- size), alternating row by row."""
    record = synthetic(1e-22, 1.15, 1e-26, w=1.0, length=10.0, gm=3e-7)
    signs = (-1.0) ** np.arange(len(record["s_id"]))
    record["s_id"] = record["s_id"] * np.exp(signs * size)
    return record


def test_fit_residual_just_under_limit_passes():
    fit = noise.fit_flicker([rippled(0.049)])
    residual = fit["points"][0]["residual"]
    assert residual == pytest.approx(0.049, abs=5e-4)
    assert residual < noise.FIT_RESIDUAL


def test_fit_residual_just_over_limit_fails():
    message = r"^synthetic\.sp: point 1: flicker fit leaves an rms error of 0\.051 in ln S$"
    with pytest.raises(noise.NoiseError, match=message):
        noise.fit_flicker([rippled(0.051)])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_k_spread_of_unequal_points_in_either_order(order):
    # same spectrum, so K differs by exactly the gm ratio squared
    a, af, b = 1e-22, 1.15, 1e-26
    records = [synthetic(a, af, b, gm=1e-6), synthetic(a, af, b, gm=2e-6)]
    fit = noise.fit_flicker([records[index] for index in order])
    k_high = a * 0.5 * 2.0 / 1e-6 ** 2
    assert [point["gm"] for point in fit["points"]] == [records[index]["gm"] for index in order]
    assert fit["k_spread"] == pytest.approx(4.0, rel=1e-9, abs=0)
    assert fit["k"] == pytest.approx(k_high / 2.0, rel=1e-3, abs=0)


# ----------------------------------------------------------------------------
# Broken tables
# ----------------------------------------------------------------------------

def parse_case(case, kind="nmos"):
    text = (CASES / f"{case}.txt").read_text()
    return noise.parse_noise(text, noise.deck_file(kind), kind, design.DEVICES[kind],
                             CASE_WIDTHS[kind])


@pytest.mark.parametrize("case, message", [
    ("noise_garbled", "line 192 cannot be parsed"),
    ("noise_truncated", "point 4: 17 noise rows, expected 61"),
    ("noise_missing", "no noise table in the output"),
    ("noise_negative", "line 428 has a noise density of 0"),
    ("noise_unbiased", "bias point not found, measure vgs5 failed"),
    ("noise_renumbered", "point 3 stands in place of point 2"),
    ("noise_bias_outside", "point 2: bias point not found, ID = 2.52525e-08 A "
                           "for a target of 2.5e-08 A"),
    ("noise_width", "noise table of nmos sg13_hv_nmos w = 1 um, "
                    "expected nmos sg13_hv_nmos w = 0.5 um"),
    ("noise_swapped", "noise table of pmos sg13_hv_pmos w = 1 um, "
                      "expected nmos sg13_hv_nmos w = 0.5 um"),
])
def test_broken_table_names_the_deck(case, message):
    with pytest.raises(noise.NoiseError, match=rf"^{re.escape(DECK)}: {re.escape(message)}$"):
        parse_case(case)


def test_bias_just_inside_tolerance_passes():
    records = parse_case("noise_bias_inside")
    assert records[1]["id"] == 2.52475e-08
    assert records[1]["id"] / 2.5e-08 - 1 == pytest.approx(0.0099, rel=1e-3, abs=0)


def test_swapped_log_is_a_good_pmos_log():
    records = parse_case("noise_swapped", "pmos")
    assert [(record["kind"], record["model"], record["w"]) for record in records] == \
        [("pmos", PMOS, CASE_WIDTHS["pmos"])] * 6


def test_flicker_fit_refuses_log_of_other_device(tmp_path):
    path = char.noise_path(tmp_path, NMOS)
    path.parent.mkdir()
    path.write_text((CASES / "noise_swapped.txt").read_text())
    unit = design.Unit(type="nmos", model=NMOS, w=CASE_WIDTHS["nmos"])
    message = (f"{path.name}: noise table of pmos {PMOS} w = 1 um, "
               f"expected nmos {NMOS} w = 0.5 um")
    with pytest.raises(ekv.FitError, match=rf"^{re.escape(message)}$"):
        ekv.flicker(tmp_path, unit)


def test_flicker_fit_of_own_log_matches_model_file(tmp_path):
    path = char.noise_path(tmp_path, PMOS)
    path.parent.mkdir()
    path.write_text((CASES / "noise_swapped.txt").read_text())
    rows = ekv.flicker(tmp_path, design.Unit(type="pmos", model=PMOS, w=CASE_WIDTHS["pmos"]))
    committed = ekv.load_model(ROOT / "model" / "ekv_fit.toml")[PMOS]["flicker"]
    assert len(rows) == len(committed)
    for row, model_row in zip(rows, committed):
        assert (row["l_um"], row["density_a"]) == (model_row["l_um"], model_row["density_a"])
        assert row["k_v2um2"] == pytest.approx(model_row["k_v2um2"], rel=0.01, abs=0)
        assert row["af"] == pytest.approx(model_row["af"], rel=0.01, abs=0)


# ----------------------------------------------------------------------------
# Real nMOS run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def nmos_run(tmp_path_factory, nmos_width):
    run_dir = tmp_path_factory.mktemp("noise")
    records = noise.run_noise("nmos", NMOS, nmos_width, run_dir)
    return run_dir, records, noise.fit_flicker(records)


def check_against_model_file(records, fit, model):
    """K of each point by hand, and K, af and k_spread against the committed fit."""
    entry = ekv.load_model(ROOT / "model" / "ekv_fit.toml")[model]
    rows = entry["flicker"]
    assert len(fit["points"]) == len(records) == len(rows)
    for record, point, row in zip(records, fit["points"], rows):
        assert record["w"] == entry["w_um"], record
        assert (point["length"], point["density"]) == (row["l_um"], row["density_a"])
        by_hand = point["a"] * record["w"] * record["length"] / record["gm"] ** 2
        assert point["k"] == pytest.approx(by_hand, rel=1e-12, abs=0)
        assert point["k"] == pytest.approx(row["k_v2um2"], rel=0.01, abs=0)
        assert point["af"] == pytest.approx(row["af"], rel=0.01, abs=0)
        assert 0.5 < point["af"] < 1.6, point

    committed = np.array([row["k_v2um2"] for row in rows])
    assert fit["k"] == pytest.approx(np.exp(np.mean(np.log(committed))), rel=0.01, abs=0)
    assert fit["k_spread"] == pytest.approx(committed.max() / committed.min(), rel=0.01, abs=0)
    assert fit["af"] == pytest.approx(np.mean([row["af"] for row in rows]), rel=0.01, abs=0)
    assert 0.5 < fit["af"] < 1.6


def test_nmos_flicker_coefficient(nmos_run):
    _, records, fit = nmos_run
    assert len(fit["points"]) == len(noise.LENGTHS["nmos"]) * len(noise.DENSITIES)
    check_against_model_file(records, fit, NMOS)


# The default reltol of 1e-3 on each current is a few percent of a 2 mV
# difference, so the hand deck tightens it.
HAND_DECK = """\
* hand_gm: gm and flicker density of {model} by hand
.lib cornerMOShv.lib mos_tt
.temp 27
.options reltol=1e-7 abstol=1e-20
vd dd 0 {vds}
vs dd d 0
vg g 0 {vgs}
xm d g 0 0 {model} w={w}u l={length}u ng=1 m=1
.control
set num_threads = 1
op
let sfl_op = @n.xm.n{model}[sfl]
echo "hand_sfl $&sfl_op"
showmod n.xm.n{model} : efo
dc vg {low} {high} 1m
let id_low = abs(i(vs)[0])
let id_high = abs(i(vs)[2])
echo "hand_id $&id_low $&id_high"
.endc
.end
"""


def hand_figures(run_dir, record, model, sign):
    """gm from a central difference of ID over +/- 1 mV, and the model's own S_fl at 1 Hz and exponent efo."""
    vgs = sign * record["vgs"]
    text = HAND_DECK.format(model=model, vds=sign * noise.VDS, vgs=vgs, w=record["w"],
                            length=record["length"], low=vgs - 1e-3, high=vgs + 1e-3)
    deck = run_dir / f"hand_gm_{record['number']:g}.sp"
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "Error" not in log, log
    sfl = re.search(r"^hand_sfl (\S+)$", log, re.M)
    currents = re.search(r"^hand_id (\S+) (\S+)$", log, re.M)
    exponent = re.search(r"^\s+efo\s+(\S+)$", log, re.M)
    assert sfl and currents and exponent, log
    low, high = (float(value) for value in currents.groups())
    return abs(high - low) / 2e-3, float(sfl.group(1)), float(exponent.group(1))


@pytest.fixture(scope="module")
def pmos_run(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("noise_pmos")
    width = design.load(ROOT / "design" / "nanobias.toml").units["pmos"].w
    records = noise.run_noise("pmos", PMOS, width, run_dir)
    return run_dir, records, noise.fit_flicker(records)


# the exponent is compared where flicker noise rules the fitted band
@pytest.mark.parametrize("kind, number", [("nmos", 1), ("nmos", 6), ("pmos", 1), ("pmos", 6)])
def test_gm_and_flicker_by_hand(request, kind, number):
    run_dir, records, fit = request.getfixturevalue(f"{kind}_run")
    record, point = records[number - 1], fit["points"][number - 1]
    gm, sfl, exponent = hand_figures(run_dir, record, design.DEVICES[kind], noise.SIGNS[kind])
    print(f"{kind} point {number}: gm {record['gm']:.4g} against {gm:.4g} S, "
          f"A {point['a']:.4g} against S_fl(1 Hz) {sfl:.4g} A2/Hz, af {point['af']:.4g} against efo {exponent:.4g}")
    assert record["gm"] == pytest.approx(gm, rel=0.1, abs=0)
    # the model reports its own flicker density at 1 Hz and exponent
    assert point["a"] == pytest.approx(sfl, rel=0.02, abs=0)
    assert point["af"] == pytest.approx(exponent, rel=0.01, abs=0)


def test_pmos_flicker_coefficient(pmos_run):
    _, records, fit = pmos_run
    check_against_model_file(records, fit, PMOS)


def test_nmos_table_at_10_hz_matches_fit(nmos_run):
    _, records, fit = nmos_run
    record, point = records[3], fit["points"][3]
    assert record["f"][10] == pytest.approx(10.0, rel=1e-4, abs=0)
    by_hand = point["a"] / 10 ** point["af"] + point["b"]
    assert record["s_id"][10] == pytest.approx(by_hand, rel=0.05, abs=0)
