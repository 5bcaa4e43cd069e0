# ============================================================================
# test_noise.py   noise deck, table parser and flicker fit
# ============================================================================

import os
import re
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT
from truebias import design, noise

NMOS = design.DEVICES["nmos"]
DECK = noise.deck_file("nmos")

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


# ----------------------------------------------------------------------------
# Broken tables
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("noise_garbled", "line 188 cannot be parsed"),
    ("noise_truncated", "point 4: 17 noise rows, expected 61"),
    ("noise_missing", "no noise table in the output"),
    ("noise_negative", "line 424 has a noise density of 0"),
    ("noise_unbiased", "bias point not found, measure vgs5 failed"),
])
def test_broken_table_names_the_deck(case, message):
    text = (CASES / f"{case}.txt").read_text()
    with pytest.raises(noise.NoiseError, match=rf"^{re.escape(DECK)}: {re.escape(message)}"):
        noise.parse_noise(text, DECK)


# ----------------------------------------------------------------------------
# Real nMOS run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def nmos_run(tmp_path_factory, nmos_width):
    run_dir = tmp_path_factory.mktemp("noise")
    records = noise.run_noise("nmos", NMOS, nmos_width, run_dir)
    return run_dir, records, noise.fit_flicker(records)


def test_nmos_flicker_coefficient(nmos_run):
    _, records, fit = nmos_run
    assert len(fit["points"]) == len(noise.LENGTHS["nmos"]) * len(noise.DENSITIES)
    for point in fit["points"]:
        assert point["k"] > 0, point
        assert 0.5 < point["af"] < 1.6, point
    assert fit["k"] > 0
    assert 0.5 < fit["af"] < 1.6
    assert fit["k_spread"] >= 1.0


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
dc vg {low} {high} 1m
let id_low = abs(i(vs)[0])
let id_high = abs(i(vs)[2])
echo "hand_id $&id_low $&id_high"
.endc
.end
"""


def hand_figures(run_dir, record):
    """gm from a central difference of ID over +/- 1 mV, and the model's own S_fl at 1 Hz."""
    vgs = record["vgs"]
    text = HAND_DECK.format(model=NMOS, vds=noise.VDS, vgs=vgs, w=record["w"],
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
    assert sfl and currents, log
    low, high = (float(value) for value in currents.groups())
    return (high - low) / 2e-3, float(sfl.group(1))


@pytest.mark.parametrize("number", [1, 6])
def test_nmos_gm_and_flicker_by_hand(nmos_run, number):
    run_dir, records, fit = nmos_run
    record = records[number - 1]
    gm, sfl = hand_figures(run_dir, record)
    assert record["gm"] == pytest.approx(gm, rel=0.1, abs=0)
    # the model reports its own flicker density at 1 Hz
    assert fit["points"][number - 1]["a"] == pytest.approx(sfl, rel=0.02, abs=0)


def test_pmos_flicker_coefficient(tmp_path):
    width = design.load(ROOT / "design" / "nanobias.toml").units["pmos"].w
    records = noise.run_noise("pmos", design.DEVICES["pmos"], width, tmp_path)
    fit = noise.fit_flicker(records)
    for record, point in zip(records, fit["points"]):
        assert record["vgs"] > 0 and record["gm"] > 0, record
        assert point["k"] > 0 and 0.5 < point["af"] < 1.6, point


def test_nmos_table_at_10_hz_matches_fit(nmos_run):
    _, records, fit = nmos_run
    record, point = records[3], fit["points"][3]
    assert record["f"][10] == pytest.approx(10.0, rel=1e-4, abs=0)
    by_hand = point["a"] / 10 ** point["af"] + point["b"]
    assert record["s_id"][10] == pytest.approx(by_hand, rel=0.05, abs=0)
