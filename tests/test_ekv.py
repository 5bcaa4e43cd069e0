# ============================================================================
# test_ekv.py   Appendix C equations, fit and model file
# ============================================================================

import math
import tomllib

import numpy as np
import pytest

from conftest import CASES, ROOT
from truebias import char, cli, ekv

TYPICAL = ekv.Params(1.5e-7, 1.28, 0.557)


# ----------------------------------------------------------------------------
# Equations against hand calculation
# ----------------------------------------------------------------------------

def test_forward_current_at_threshold_is_ln2_squared():
    i_f = ekv.forward_current(0.557, 0.0, TYPICAL, 0.5, 10.0, 27)
    assert i_f == pytest.approx(0.05 * 1.5e-7 * math.log(2.0) ** 2, rel=1e-9, abs=0)


def test_weak_and_strong_limits_of_equation_c6():
    ut = ekv.thermal_voltage(27)
    assert ut == pytest.approx(0.025865, rel=1e-4, abs=0)
    weak = ekv.forward_current(0.557 - 0.5, 0.0, TYPICAL, 1.0, 1.0, 27)
    assert weak == pytest.approx(1.5e-7 * math.exp(-0.5 / (1.28 * ut)), rel=1e-3, abs=0)
    # mu Cox (W/L) (VG - VT0)^2 / (2 n), with mu Cox = IS / (2 n U_T^2)
    strong = ekv.forward_current(0.557 + 1.2, 0.0, TYPICAL, 1.0, 1.0, 27)
    mu_cox = 1.5e-7 / (2 * 1.28 * ut ** 2)
    assert strong == pytest.approx(mu_cox * 1.2 ** 2 / (2 * 1.28), rel=0.05, abs=0)


def test_reverse_current_cancels_at_zero_vds_and_sets_ic():
    assert ekv.drain_current(0.8, 0.0, 0.0, TYPICAL, 1.0, 1.0, 27) == 0.0
    saturated = ekv.drain_current(0.8, 1.0, 0.0, TYPICAL, 1.0, 1.0, 27)
    assert saturated == pytest.approx(ekv.forward_current(0.8, 0.0, TYPICAL, 1.0, 1.0, 27), rel=1e-9, abs=0)
    # IC takes the larger component, whichever terminal it is on
    forward = ekv.inversion_coefficient(0.8, 1.0, 0.0, TYPICAL, 27)
    reverse = ekv.inversion_coefficient(0.8, 0.0, 1.0, TYPICAL, 27)
    assert forward == pytest.approx(reverse, rel=1e-6, abs=0)
    assert forward == pytest.approx(ekv.forward_current(0.8, 0.0, TYPICAL, 1.0, 1.0, 27) / 1.5e-7, rel=1e-6, abs=0)


def test_specific_current_scales_with_w_over_l():
    assert ekv.specific_current(0.5, 10.0, 1.5e-7) == pytest.approx(7.5e-9, rel=1e-6, abs=0)
    assert ekv.is_per_square_from(100e-6, 1.3, 27) == pytest.approx(2 * 100e-6 * 1.3 * 0.025865 ** 2, rel=1e-4, abs=0)


# ----------------------------------------------------------------------------
# Fit of synthetic sweeps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("truth, temp_c, w, l", [
    (ekv.Params(1.5e-7, 1.28, 0.557), 27, 0.5, 10.0),
    (ekv.Params(4.0e-8, 1.45, 0.690), -20, 1.0, 2.0),
    (ekv.Params(3.0e-7, 1.15, 0.450), 80, 0.5, 0.45),
])
def test_fit_recovers_known_parameters(truth, temp_c, w, l):
    vgs = np.arange(0, 2.001, 0.01)
    current = ekv.drain_current(vgs, 1.0, 0.0, truth, w, l, temp_c)
    params, rms, points = ekv.fit_sweep(vgs, current, 1.0, w, l, temp_c, ekv.starting_point("nmos"))
    assert params.is_per_square == pytest.approx(truth.is_per_square, rel=1e-4, abs=0)
    assert params.n == pytest.approx(truth.n, rel=1e-5, abs=0)
    assert params.vt0 == pytest.approx(truth.vt0, abs=1e-5)
    assert rms < 1e-6
    # points between IC of 1e-3 and 100 only
    ic = ekv.inversion_coefficient(vgs, 1.0, 0.0, truth, temp_c)
    assert points == np.count_nonzero((ic > 1e-3) & (ic < 100))


def test_fit_reports_its_residual():
    vgs = np.arange(0, 2.001, 0.01)
    current = ekv.drain_current(vgs, 1.0, 0.0, TYPICAL, 0.5, 10.0, 27)
    # alternate +/- 5 % steps give an RMS error on ln(ID) of about ln(1.05)
    bumped = current * np.where(np.arange(len(vgs)) % 2 == 0, 1.05, 1 / 1.05)
    _, rms, _ = ekv.fit_sweep(vgs, bumped, 1.0, 0.5, 10.0, 27, ekv.starting_point("nmos"))
    assert rms == pytest.approx(math.log(1.05), rel=0.1, abs=0)


def test_fit_refuses_a_sweep_with_no_current():
    vgs = np.arange(0, 2.001, 0.01)
    with pytest.raises(ekv.FitError, match="fewer than five"):
        ekv.fit_sweep(vgs, np.full(vgs.shape, 1e-20), 1.0, 0.5, 10.0, 27, ekv.starting_point("nmos"), "case")
    with pytest.raises(ekv.FitError, match="case: current is not a number"):
        ekv.fit_sweep(vgs, np.full(vgs.shape, np.nan), 1.0, 0.5, 10.0, 27, ekv.starting_point("nmos"), "case")


def test_temperature_law_round_trip():
    temps = (-20, 27, 80)
    fits = [ekv.at_temperature(TYPICAL, 27, t, -1.1e-3, 1.4) for t in temps]
    slope, m = ekv.temperature_fit(temps, fits)
    assert slope == pytest.approx(-1.1e-3, rel=1e-9, abs=0)
    assert m == pytest.approx(1.4, rel=1e-9, abs=0)
    # mu falls with T while U_T^2 rises, so m = 2 leaves IS per square flat
    flat = ekv.at_temperature(TYPICAL, 27, 80, 0.0, 2.0)
    assert flat.is_per_square == pytest.approx(TYPICAL.is_per_square, rel=1e-6, abs=0)


def test_temperature_fit_needs_distinct_temperatures():
    with pytest.raises(ekv.FitError, match="distinct"):
        ekv.temperature_fit((27, 27), [TYPICAL, TYPICAL])


# ----------------------------------------------------------------------------
# Model file and its drift check
# ----------------------------------------------------------------------------

def small_model(scale=1.0, vt0=0.557):
    model = {}
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        model[device] = {"w_um": 0.5, "vds_v": 1.0,
                         "fit": [{"corner": "tt", "temp_c": 27, "l_um": 10.0,
                                  "is_per_square": 1.5e-7 * scale, "n": 1.28, "vt0": vt0,
                                  "rms_log_error": 0.037}],
                         "temperature": [{"corner": "tt", "l_um": 10.0, "dvt0_dt": -9.6e-4,
                                          "mobility_m": 0.62}],
                         "flicker": [{"l_um": 10.0, "density_a": 1e-7, "k_v2um2": 4.9e-10,
                                      "af": 1.0}]}
    return model


def test_model_file_round_trip(tmp_path):
    path = tmp_path / "fit.toml"
    path.write_text(ekv.format_model(small_model()))
    model = ekv.load_model(path)
    row = ekv.lookup(model, "sg13_hv_nmos", "tt", 27, 10)
    assert row["is_per_square"] == 1.5e-7 and row["vt0"] == 0.557
    assert path.read_text().startswith("# =")
    assert "make fit" in path.read_text()


def test_rounding_keeps_four_digits():
    assert ekv.significant(1.23456e-7) == 1.235e-7
    assert ekv.significant(-9.6549e-4) == -9.655e-4


@pytest.mark.parametrize("scale, missed", [(1.0049, False), (1.0051, True), (0.9949, True)])
def test_drift_just_past_the_limit_fails(scale, missed):
    misses, (drift, _) = ekv.compare(small_model(), small_model(scale))
    assert bool(misses) == missed
    assert drift == pytest.approx(abs(scale - 1.0), rel=1e-6, abs=0)


@pytest.mark.parametrize("first, second", [((1.003, 0.557 * 1.004), "vt0"),
                                           ((1.004, 0.557 * 1.003), "is_per_square")])
def test_drift_reports_the_larger_of_two(first, second):
    scale, vt0 = first
    _, (drift, label) = ekv.compare(small_model(), small_model(scale, vt0))
    assert second in label
    assert drift == pytest.approx(0.004, rel=1e-6, abs=0)


def test_drift_check_fails_on_a_missing_row():
    fresh = small_model()
    fresh["sg13_hv_pmos"]["fit"][0]["l_um"] = 5.0
    misses, _ = ekv.compare(small_model(), fresh)
    assert any("only one file" in miss for miss in misses)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("side", ["committed", "fresh"])
def test_drift_that_is_not_finite_misses(value, side):
    models = {"committed": small_model(), "fresh": small_model()}
    models[side]["sg13_hv_nmos"]["fit"][0]["vt0"] = value
    misses, (drift, label) = ekv.compare(models["committed"], models["fresh"])
    assert misses == [f"{label} (inf %)"]
    assert drift == math.inf and "sg13_hv_nmos fit ('tt', 27, 10.0) vt0" in label


@pytest.mark.parametrize("side", ["committed", "fresh"])
def test_drift_check_fails_on_a_repeated_row(side):
    models = {"committed": small_model(), "fresh": small_model()}
    rows = models[side]["sg13_hv_pmos"]["temperature"]
    rows.insert(0, dict(rows[0], dvt0_dt=1.0))
    misses, _ = ekv.compare(models["committed"], models["fresh"])
    assert f"sg13_hv_pmos temperature ('tt', 10.0): given twice in the {side} file" in misses


def test_drift_check_fails_on_another_width():
    fresh = small_model()
    fresh["sg13_hv_nmos"]["w_um"] = 0.6
    misses, (drift, _) = ekv.compare(small_model(), fresh)
    assert misses == ["sg13_hv_nmos w_um: fitted at 0.5, refitted at 0.6"]
    assert drift == 0.0


@pytest.mark.parametrize("case, message", [
    ("model_garbled.toml", "not valid TOML"),
    ("model_no_pmos.toml", r"no table \[sg13_hv_pmos\]"),
    ("model_no_vt0.toml", "no number 'vt0'"),
    ("model_string_vt0.toml", r"\[sg13_hv_nmos\] fit row 1 \('tt', 27, 10\) has no number 'vt0'"),
    ("model_string_l.toml", r"\[sg13_hv_pmos\] fit row 1 has no number 'l_um'"),
    ("model_no_width.toml", r"\[sg13_hv_pmos\] has no number 'w_um'"),
    ("model_no_corner.toml", r"\[sg13_hv_pmos\] temperature row 1 has no corner name"),
    ("model_row_not_table.toml", r"\[sg13_hv_nmos\] flicker row 1 is not a table"),
])
def test_bad_model_file_fails(case, message):
    with pytest.raises(ekv.FitError, match=message):
        ekv.load_model(CASES / case)


# ----------------------------------------------------------------------------
# Damaged copies of the committed model file
# ----------------------------------------------------------------------------

DAMAGED = [
    ("model_nan_vt0.toml", "[sg13_hv_nmos] fit row 17 ('tt', 27, 10) has vt0 = nan, not a finite number",
     ["sg13_hv_nmos fit ('tt', 27, 10) vt0: nan -> 0.5569 (inf %)"]),
    ("model_inf_n.toml", "[sg13_hv_pmos] fit row 17 ('tt', 27, 10) has n = inf, not a finite number",
     ["sg13_hv_pmos fit ('tt', 27, 10) n: inf -> 1.424 (inf %)"]),
    ("model_repeated_row.toml", "[sg13_hv_nmos] fit row 18 ('tt', 27, 10) repeats the key of row 17",
     ["sg13_hv_nmos fit ('tt', 27, 10): given twice in the committed file",
      "sg13_hv_nmos fit ('tt', 27, 10) vt0: 9 -> 0.5569 (93.81 %)"]),
]


@pytest.mark.parametrize("case, message, expected", DAMAGED)
def test_damaged_model_file_is_refused(case, message, expected):
    with pytest.raises(ekv.FitError) as caught:
        ekv.load_model(CASES / case)
    assert str(caught.value) == f"{CASES / case}: {message}"


@pytest.mark.parametrize("case, message, expected", DAMAGED)
def test_fit_check_fails_on_a_damaged_model_file(tmp_path, capsys, case, message, expected):
    # the committed file is read before the refit, so no tables are needed
    assert cli.main(["fit-check", "--design", str(ROOT / "design" / "nanobias.toml"),
                     "--build", str(tmp_path), "--committed", str(CASES / case)]) == 1
    assert capsys.readouterr().err == f"truebias fit-check: {CASES / case}: {message}\n"
    assert not (tmp_path / "model").exists()


@pytest.mark.parametrize("case, message, expected", DAMAGED)
def test_compare_misses_a_damaged_row_it_is_given(case, message, expected):
    damaged = tomllib.loads((CASES / case).read_text())
    misses, _ = ekv.compare(damaged, ekv.load_model(ROOT / "model" / "ekv_fit.toml"))
    assert misses == expected


@pytest.mark.parametrize("group, name", [("temperature", "dvt0_dt"), ("flicker", "k_v2um2"),
                                         ("flicker", "density_a"), ("fit", "l_um")])
@pytest.mark.parametrize("value, text", [(math.nan, "nan"), (math.inf, "inf"), (-math.inf, "-inf")])
def test_model_file_refuses_a_figure_that_is_not_finite(tmp_path, group, name, value, text):
    model = small_model()
    model["sg13_hv_pmos"][group][0][name] = value
    path = tmp_path / "fit.toml"
    path.write_text(ekv.format_model(model))
    with pytest.raises(ekv.FitError, match=rf"\[sg13_hv_pmos\] {group} row 1 .*{name} = {text}, not a finite"):
        ekv.load_model(path)


@pytest.mark.parametrize("group", ["fit", "temperature", "flicker"])
def test_model_file_refuses_a_repeated_key(tmp_path, group):
    model = small_model()
    rows = model["sg13_hv_nmos"][group]
    rows.append(dict(rows[0]))
    path = tmp_path / "fit.toml"
    path.write_text(ekv.format_model(model))
    with pytest.raises(ekv.FitError, match=rf"\[sg13_hv_nmos\] {group} row 2 .* repeats the key of row 1"):
        ekv.load_model(path)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(ekv.FitError, match="run make fit"):
        ekv.load_model(tmp_path / "ekv_fit.toml")


# ----------------------------------------------------------------------------
# truebias model
# ----------------------------------------------------------------------------

def test_model_command_prints_the_fitted_lines(capsys):
    assert cli.main(["model", "sg13_hv_nmos", "--corner", "tt", "--temp", "27", "--l", "10",
                     "--file", str(ROOT / "model" / "ekv_fit.toml")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(ekv.PARAMETERS)
    row = ekv.lookup(ekv.load_model(ROOT / "model" / "ekv_fit.toml"), "sg13_hv_nmos", "tt", 27, 10)
    assert float(lines[2].split(" = ")[1]) == pytest.approx(row["vt0"], rel=1e-3, abs=0)


@pytest.mark.parametrize("argv, message", [
    (["nokit", "--corner", "tt", "--temp", "27", "--l", "10"], "not one of"),
    (["sg13_hv_pmos", "--corner", "tt", "--temp", "30", "--l", "10"], "fitted corners"),
    (["sg13_hv_pmos", "--corner", "tt", "--temp", "27", "--l", "3"], "lengths"),
])
def test_model_command_refuses_what_was_not_fitted(capsys, argv, message):
    assert cli.main(["model", *argv, "--file", str(ROOT / "model" / "ekv_fit.toml")]) == 1
    assert message in capsys.readouterr().err
