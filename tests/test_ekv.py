# ============================================================================
# test_ekv.py   Appendix C equations, fit and model file
# ============================================================================

import difflib
import math
import tomllib

import numpy as np
import pytest
from scipy import optimize

from conftest import CASES, ROOT
from truebias import cli, ekv

TYPICAL = ekv.Params(1.5e-7, 1.28, 0.557)
MODEL = ROOT / "model" / "ekv_fit.toml"


def charge(v):
    """q of v = 2 q + ln q, solved by bisection on ln q rather than by the model's Lambert W."""
    return math.exp(optimize.brentq(lambda u: 2 * math.exp(u) + u - v, -800.0, 10.0, xtol=1e-15, rtol=1e-15))


# ----------------------------------------------------------------------------
# Equations against hand calculation
# ----------------------------------------------------------------------------

def test_forward_current_at_threshold_is_the_join_at_zero():
    q = charge(0.0)
    assert q * q + q == pytest.approx(0.6080, abs=5e-5)
    assert ekv.shape(0.0) == pytest.approx(q * q + q, rel=1e-9, abs=0)
    i_f = ekv.forward_current(0.557, 0.0, TYPICAL, 0.5, 10.0, 27)
    assert i_f == pytest.approx(0.05 * 1.5e-7 * (q * q + q), rel=1e-9, abs=0)


@pytest.mark.parametrize("v", [-30.0, -5.0, -0.5, 0.5, 3.0, 20.0, 80.0])
def test_join_is_the_charge_sheet_relation(v):
    q = charge(v)
    assert ekv.shape(v) == pytest.approx(q * q + q, rel=1e-9, abs=0)
    assert ekv.shape_inverse(q * q + q) == pytest.approx(v, rel=1e-9, abs=1e-12)


def test_weak_and_strong_limits_of_equation_c6():
    ut = ekv.thermal_voltage(27)
    assert ut == pytest.approx(0.025865, rel=1e-4, abs=0)
    weak = ekv.forward_current(0.557 - 0.5, 0.0, TYPICAL, 1.0, 1.0, 27)
    assert weak == pytest.approx(1.5e-7 * math.exp(-0.5 / (1.28 * ut)), rel=1e-5, abs=0)

    # the join keeps the ln q term at 1.2 V of overdrive, so the square law holds for the slope of sqrt(ID)
    overdrive = 1.2
    q = charge(overdrive / (1.28 * ut))
    strong = ekv.forward_current(0.557 + overdrive, 0.0, TYPICAL, 1.0, 1.0, 27)
    assert strong == pytest.approx(1.5e-7 * (q * q + q), rel=1e-9, abs=0)
    step = 1e-3
    above, below = (ekv.forward_current(0.557 + overdrive + d, 0.0, TYPICAL, 1.0, 1.0, 27) for d in (step, -step))
    slope = (math.sqrt(above) - math.sqrt(below)) / (2 * step)
    # mu Cox (W/L) (VG - VT0)^2 / (2 n), with mu Cox = IS / (2 n U_T^2)
    mu_cox = 1.5e-7 / (2 * 1.28 * ut ** 2)
    assert slope == pytest.approx(math.sqrt(mu_cox / (2 * 1.28)), rel=0.05, abs=0)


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


# ----------------------------------------------------------------------------
# Strong-inversion law
# ----------------------------------------------------------------------------

def named_law(**values):
    return ekv.Law(**{name: values[name] for name in ekv.LAW_FIELDS})


NMOS_LAW = named_law(is_per_square=2.4e-7, n=1.36, vt0=0.588, phi_v=1.9, dn_dt=3.1e-5, dvt0_dt=-9.6e-4,
                     mobility_m=1.28)
PMOS_LAW = named_law(is_per_square=9.5e-8, n=1.49, vt0=0.655, phi_v=8.0, dn_dt=3.0e-4, dvt0_dt=-1.1e-3,
                     mobility_m=1.11)
VGS = np.arange(0, 3.001, 0.01)


def law_sweeps(law, w, l, temps=(-20, 27, 80)):
    return [(temp_c, vds, VGS, ekv.law_current(VGS, vds, 0.0, law, w, l, temp_c))
            for temp_c in temps for vds in ekv.LAW_VDS]


def start_of(law):
    """A weak-inversion fit at 27 C a little off the law, as the fit rows give it."""
    return ekv.Params(law.is_per_square * 1.1, law.n + 0.02, law.vt0 - 0.01)


@pytest.mark.parametrize("truth, w, l", [(NMOS_LAW, 0.5, 5.0), (PMOS_LAW, 1.0, 10.0)])
def test_fit_law_recovers_a_known_law(truth, w, l):
    sweeps = law_sweeps(truth, w, l)
    fitted, rms, points = ekv.fit_law(sweeps, w, l, start_of(truth))
    for name in ekv.LAW_FIELDS:
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=1e-6, abs=0), name
    assert set(rms) == set(ekv.REGIONS)
    assert max(rms.values()) < 1e-9
    # the window comes from the starting fit, IC of 1e-3 to 1e3
    expected = sum(np.count_nonzero((ic > 1e-3) & (ic < 1e3))
                   for ic in (ekv.inversion_coefficient(VGS, vds, 0.0, start_of(truth), t)
                              for t, vds, _, _ in sweeps))
    assert points == expected


def test_law_at_27_c_is_its_own_row_and_m_of_2_keeps_is_flat():
    assert NMOS_LAW.at(27) == pytest.approx((NMOS_LAW.is_per_square, NMOS_LAW.n, NMOS_LAW.vt0), rel=1e-12)
    flat = named_law(is_per_square=2.4e-7, n=1.36, vt0=0.588, phi_v=1.9, dn_dt=0.0, dvt0_dt=-1e-3, mobility_m=2.0)
    is_sq, n, vt0 = flat.at(80)
    assert is_sq == pytest.approx(2.4e-7, rel=1e-12, abs=0)
    assert n == 1.36 and vt0 == pytest.approx(0.588 - 0.053, rel=1e-12, abs=0)
    # mu falls with T while U_T^2 rises, so m = 2 leaves IS per square flat here too
    moved = ekv.at_temperature(TYPICAL, 27, 80, 0.0, 2.0)
    assert moved.is_per_square == pytest.approx(TYPICAL.is_per_square, rel=1e-6, abs=0)


@pytest.mark.parametrize("temps", [(27,), (-20, 80), (27, 27)])
def test_fit_law_needs_27_c_and_one_more_temperature(temps):
    sweeps = law_sweeps(NMOS_LAW, 0.5, 5.0, temps)
    with pytest.raises(ekv.FitError, match="^case: the law needs 27 C and one more temperature$"):
        ekv.fit_law(sweeps, 0.5, 5.0, start_of(NMOS_LAW), "case")


def test_fit_law_refuses_a_current_that_is_not_a_number():
    sweeps = law_sweeps(NMOS_LAW, 0.5, 5.0)
    temp_c, vds, vgs, current = sweeps[7]
    current = current.copy()
    current[150] = np.nan
    sweeps[7] = (temp_c, vds, vgs, current)
    with pytest.raises(ekv.FitError, match=r"^case: current at 80 C, VDS = 0.1 V is not a number$"):
        ekv.fit_law(sweeps, 0.5, 5.0, start_of(NMOS_LAW), "case")


@pytest.mark.parametrize("kept, refused", [(5, False), (4, True)])
def test_fit_law_needs_five_points_in_each_sweep(kept, refused):
    sweeps = law_sweeps(NMOS_LAW, 0.5, 5.0)
    temp_c, vds, vgs, current = sweeps[3]
    ic = ekv.inversion_coefficient(vgs, vds, 0.0, start_of(NMOS_LAW), temp_c)
    window = np.flatnonzero((ic > 1e-3) & (ic < 1e3))
    current = current.copy()
    current[window[kept:]] = 0.0
    sweeps[3] = (temp_c, vds, vgs, current)
    if refused:
        with pytest.raises(ekv.FitError, match=r"^case: fewer than five points at 27 C, VDS = 0.05 V$"):
            ekv.fit_law(sweeps, 0.5, 5.0, start_of(NMOS_LAW), "case")
    else:
        ekv.fit_law(sweeps, 0.5, 5.0, start_of(NMOS_LAW), "case")


# ----------------------------------------------------------------------------
# Region RMS
# ----------------------------------------------------------------------------

# saturation points by IC, either side of each region edge, and where each belongs
SATURATION_IC = {"weak": (0.003, 0.05, 0.0999), "moderate": (0.1001, 1.0, 9.99), "strong": (10.01, 100.0, 800.0)}
TRIODE_IC = (0.01, 1.0, 100.0)


def gate_at(law, ic, temp_c):
    _, n, vt0 = law.at(temp_c)
    vp = ekv.thermal_voltage(temp_c) * ekv.shape_inverse(np.asarray(ic, dtype=float))
    return vt0 + ekv.gate_overdrive(vp, n, law.phi_v)


def region_points(law, w, l, offsets, regions=ekv.REGIONS):
    """Exact ln(ID) of the law, moved by offsets[region] in each region."""
    points = []
    for temp_c in (-20, 27, 80):
        for region, ics in SATURATION_IC.items():
            if region in regions:
                vg = gate_at(law, ics, temp_c)
                log_id = np.log(ekv.law_current(vg, 1.0, 0.0, law, w, l, temp_c)) + offsets.get(region, 0.0)
                points.append((temp_c, 1.0, vg, log_id))
        for vds in (0.05, 0.1) if "triode" in regions else ():
            vg = gate_at(law, TRIODE_IC, temp_c)
            log_id = np.log(ekv.law_current(vg, vds, 0.0, law, w, l, temp_c)) + offsets.get("triode", 0.0)
            points.append((temp_c, vds, vg, log_id))
    return points


def test_region_edges_fall_where_the_points_say():
    for temp_c in (-20, 27, 80):
        for ics in SATURATION_IC.values():
            assert ekv.law_ic(gate_at(NMOS_LAW, ics, temp_c), NMOS_LAW, temp_c) == pytest.approx(ics, rel=1e-9)
    assert ekv.REGION_IC == (0.1, 10.0)


@pytest.mark.parametrize("region", ekv.REGIONS)
def test_region_rms_moves_only_the_region_with_the_error(region):
    rms = ekv.region_rms(NMOS_LAW, region_points(NMOS_LAW, 0.5, 5.0, {region: 0.1}), 0.5, 5.0)
    assert rms[region] == pytest.approx(0.1, rel=1e-9, abs=0)
    assert all(value < 1e-9 for name, value in rms.items() if name != region)


def test_region_rms_keeps_four_errors_apart():
    offsets = {"weak": 0.01, "moderate": -0.02, "strong": 0.03, "triode": -0.04}
    rms = ekv.region_rms(PMOS_LAW, region_points(PMOS_LAW, 1.0, 10.0, offsets), 1.0, 10.0)
    assert rms == pytest.approx({region: abs(offset) for region, offset in offsets.items()}, rel=1e-9, abs=0)


@pytest.mark.parametrize("region", ekv.REGIONS)
def test_region_rms_refuses_an_empty_region(region):
    others = tuple(name for name in ekv.REGIONS if name != region)
    points = region_points(NMOS_LAW, 0.5, 5.0, {}, others)
    with pytest.raises(ekv.FitError, match=rf"^case: no point in the {region} region$"):
        ekv.region_rms(NMOS_LAW, points, 0.5, 5.0, "case")


def test_every_region_has_a_limit():
    assert tuple(ekv.RMS_LIMIT) == ekv.REGIONS
    assert ekv.RMS_LIMIT == {"weak": 0.12, "moderate": 0.12, "strong": 0.08, "triode": 0.08}


def within(scale_region=None, value=None):
    rms = {region: 0.5 * limit for region, limit in ekv.RMS_LIMIT.items()}
    if scale_region:
        rms[scale_region] = value
    return rms


@pytest.mark.parametrize("region", ekv.REGIONS)
@pytest.mark.parametrize("step", [0.0, -1e-9])
def test_check_rms_passes_just_inside_the_limit(region, step):
    ekv.check_rms(within(region, ekv.RMS_LIMIT[region] + step), "case")


@pytest.mark.parametrize("region", ekv.REGIONS)
def test_check_rms_fails_just_past_the_limit(region):
    limit = ekv.RMS_LIMIT[region]
    with pytest.raises(ekv.FitError) as caught:
        ekv.check_rms(within(region, limit + 1e-9), "case")
    assert str(caught.value) == (f"case: RMS error on ln(ID) of {limit:.4f} in the {region} region "
                                 f"passes {limit:g}")


@pytest.mark.parametrize("region", ekv.REGIONS)
@pytest.mark.parametrize("value", [None, math.nan, math.inf, -math.inf, "0.05", True])
def test_check_rms_fails_on_a_missing_region(region, value):
    rms = within()
    if value is None:
        del rms[region]
    else:
        rms[region] = value
    with pytest.raises(ekv.FitError, match=rf"^case: no RMS error for the {region} region$"):
        ekv.check_rms(rms, "case")


@pytest.mark.parametrize("region", ekv.REGIONS)
def test_check_rms_fails_on_a_negative_error(region):
    with pytest.raises(ekv.FitError, match=rf"^case: RMS error of -1e-09 in the {region} region is negative$"):
        ekv.check_rms(within(region, -1e-9), "case")


def test_check_rms_names_the_first_region_past_its_limit_in_either_order():
    for first, second in (("weak", "strong"), ("strong", "weak")):
        rms = within(first, 1.0)
        rms[second] = 2.0
        with pytest.raises(ekv.FitError, match="in the weak region"):
            ekv.check_rms(rms, "case")


# ----------------------------------------------------------------------------
# Model file and its drift check
# ----------------------------------------------------------------------------

LAW_VALUES = {"is_per_square": 2.378e-7, "n": 1.391, "vt0": 0.5892, "phi_v": 1.542, "dn_dt": 3.577e-5,
              "dvt0_dt": -9.665e-4, "mobility_m": 1.149, "rms_weak": 0.08138,
              "rms_moderate": 0.05737, "rms_strong": 0.02931, "rms_triode": 0.05352}
LAW_ROW = {name: LAW_VALUES[name] for name in ekv.TEMPERATURE_PARAMETERS}


def small_model(scale=1.0, vt0=0.557, corners=("tt",)):
    model = {}
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        model[device] = {"w_um": 0.5, "vds_v": 1.0,
                         "fit": [{"corner": corner, "temp_c": 27, "l_um": 10.0,
                                  "is_per_square": 1.5e-7 * scale, "n": 1.28, "vt0": vt0,
                                  "rms_log_error": 0.037} for corner in corners],
                         "temperature": [{"corner": corner, "l_um": 10.0, **LAW_ROW} for corner in corners],
                         "flicker": [{"l_um": 10.0, "density_a": 1e-7, "k_v2um2": 4.9e-10,
                                      "af": 1.0}]}
    return model


def test_model_file_round_trip(tmp_path):
    path = tmp_path / "fit.toml"
    path.write_text(ekv.format_model(small_model()))
    model = ekv.load_model(path)
    row = ekv.lookup(model, "sg13_hv_nmos", "tt", 27, 10)
    assert row["is_per_square"] == 1.5e-7 and row["vt0"] == 0.557
    law = model["sg13_hv_pmos"]["temperature"][0]
    assert {name: law[name] for name in ekv.TEMPERATURE_PARAMETERS} == LAW_ROW
    assert ekv.law_of_row(law) == ekv.Law(**{name: LAW_ROW[name] for name in ekv.LAW_FIELDS})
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


@pytest.mark.parametrize("name", ekv.TEMPERATURE_PARAMETERS)
@pytest.mark.parametrize("step, missed", [(0.0049, False), (0.0051, True), (-0.0049, False), (-0.0051, True)])
def test_drift_of_each_law_figure_just_past_the_limit_fails(name, step, missed):
    fresh = small_model()
    row = fresh["sg13_hv_nmos"]["temperature"][0]
    row[name] *= 1 + step
    misses, (drift, label) = ekv.compare(small_model(), fresh)
    assert drift == pytest.approx(abs(step), rel=1e-6, abs=0)
    assert label == f"sg13_hv_nmos temperature ('tt', 10.0) {name}: {LAW_ROW[name]:g} -> {row[name]:g}"
    assert misses == ([f"{label} ({100 * abs(step):.2f} %)"] if missed else [])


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


@pytest.mark.parametrize("name", ekv.TEMPERATURE_PARAMETERS)
@pytest.mark.parametrize("side", ["committed", "fresh"])
def test_drift_check_fails_on_a_missing_law_figure(name, side):
    models = {"committed": small_model(), "fresh": small_model()}
    del models[side]["sg13_hv_pmos"]["temperature"][0][name]
    misses, (drift, label) = ekv.compare(models["committed"], models["fresh"])
    shown = ("missing", f"{LAW_ROW[name]:g}") if side == "committed" else (f"{LAW_ROW[name]:g}", "missing")
    assert misses == [f"sg13_hv_pmos temperature ('tt', 10.0) {name}: {shown[0]} -> {shown[1]} (inf %)"]
    assert drift == math.inf


@pytest.mark.parametrize("side", ["committed", "fresh"])
def test_drift_check_fails_on_a_missing_device(side):
    models = {"committed": small_model(), "fresh": small_model()}
    del models[side]["sg13_hv_pmos"]
    misses, _ = ekv.compare(models["committed"], models["fresh"])
    assert misses == [f"sg13_hv_pmos: not in the {side} file"]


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
    ("model_no_pmos.toml", "no table [sg13_hv_pmos]"),
    ("model_no_vt0.toml", "[sg13_hv_nmos] fit row 1 ('tt', 27, 10) has no number 'vt0'"),
    ("model_string_vt0.toml", "[sg13_hv_nmos] fit row 1 ('tt', 27, 10) has no number 'vt0'"),
    ("model_string_l.toml", "[sg13_hv_pmos] fit row 1 has no number 'l_um'"),
    ("model_no_width.toml", "[sg13_hv_pmos] has no number 'w_um'"),
    ("model_no_corner.toml", "[sg13_hv_pmos] temperature row 1 has no corner name"),
    ("model_row_not_table.toml", "[sg13_hv_nmos] flicker row 1 is not a table"),
])
def test_bad_model_file_fails(case, message):
    with pytest.raises(ekv.FitError) as caught:
        ekv.load_model(CASES / case)
    assert str(caught.value) == f"{CASES / case}: {message}"


def test_garbled_model_file_fails():
    with pytest.raises(ekv.FitError, match=r"model_garbled\.toml: not valid TOML \(.*line 10"):
        ekv.load_model(CASES / "model_garbled.toml")


# ----------------------------------------------------------------------------
# Damaged copies of the committed model file
# ----------------------------------------------------------------------------

COPIED = "# copied from model/ekv_fit.toml of the strong-inversion law change (HEAD bfcfafc)"

DAMAGED = [
    ("model_nan_vt0.toml", "[sg13_hv_nmos] fit row 17 ('tt', 27, 10) has vt0 = nan, not a finite number",
     ["sg13_hv_nmos fit ('tt', 27, 10) vt0: nan -> 0.5859 (inf %)"]),
    ("model_inf_n.toml", "[sg13_hv_pmos] fit row 17 ('tt', 27, 10) has n = inf, not a finite number",
     ["sg13_hv_pmos fit ('tt', 27, 10) n: inf -> 1.518 (inf %)"]),
    ("model_repeated_row.toml", "[sg13_hv_nmos] fit row 18 ('tt', 27, 10) repeats the key of row 17",
     ["sg13_hv_nmos fit ('tt', 27, 10): given twice in the committed file",
      "sg13_hv_nmos fit ('tt', 27, 10) vt0: 9 -> 0.5859 (93.49 %)"]),
    ("model_nan_phi_v.toml",
     "[sg13_hv_nmos] temperature row 3 ('tt', 10) has phi_v = nan, not a finite number",
     ["sg13_hv_nmos temperature ('tt', 10) phi_v: nan -> 1.542 (inf %)"]),
    ("model_minus_inf_dn_dt.toml",
     "[sg13_hv_pmos] temperature row 8 ('ff', 5) has dn_dt = -inf, not a finite number",
     ["sg13_hv_pmos temperature ('ff', 5) dn_dt: -inf -> 0.0003057 (inf %)"]),
    ("model_no_rms_triode.toml", "[sg13_hv_nmos] temperature row 15 ('fs', 10) has no number 'rms_triode'",
     ["sg13_hv_nmos temperature ('fs', 10) rms_triode: missing -> 0.05486 (inf %)"]),
    ("model_repeated_law.toml", "[sg13_hv_pmos] temperature row 6 ('ss', 5) repeats the key of row 5",
     ["sg13_hv_pmos temperature ('ss', 5): given twice in the committed file",
      "sg13_hv_pmos temperature ('ss', 5) mobility_m: 9 -> 1.112 (87.64 %)"]),
]


@pytest.mark.parametrize("case", [case for case, _, _ in DAMAGED])
def test_damaged_copy_differs_from_the_model_file_in_one_row(case):
    lines = (CASES / case).read_text().splitlines()
    assert lines[0] == COPIED
    committed = MODEL.read_text().splitlines()
    start = "[sg13_hv_nmos]"
    changes = [op for op in difflib.SequenceMatcher(None, committed[committed.index(start):],
                                                    lines[lines.index(start):], autojunk=False).get_opcodes()
               if op[0] != "equal"]
    # a copy that has drifted from the model file needs generating again
    assert len(changes) == 1, f"{case} is not a one-row copy of {MODEL}"
    tag, i1, i2, j1, j2 = changes[0]
    assert (tag, i2 - i1, j2 - j1) in (("replace", 1, 1), ("insert", 0, 1))


@pytest.mark.parametrize("case, message, expected", DAMAGED)
def test_damaged_model_file_is_refused(case, message, expected):
    with pytest.raises(ekv.FitError) as caught:
        ekv.load_model(CASES / case)
    assert str(caught.value) == f"{CASES / case}: {message}"


@pytest.mark.parametrize("case, message, expected", DAMAGED)
def test_fit_check_fails_on_a_damaged_model_file(tmp_path, capsys, case, message, expected):
    # the committed file is read before the refit, so no tables are needed
    assert cli.main(["fit-check", "--design", str(ROOT / "design" / "nanobias.toml"),
                     "--build", str(tmp_path), "--committed", str(CASES / case), "--jobs", "1"]) == 1
    assert capsys.readouterr().err == f"truebias fit-check: {CASES / case}: {message}\n"
    assert not (tmp_path / "model").exists()


@pytest.mark.parametrize("case, message, expected", DAMAGED)
def test_compare_misses_a_damaged_row_it_is_given(case, message, expected):
    damaged = tomllib.loads((CASES / case).read_text())
    misses, _ = ekv.compare(damaged, ekv.load_model(MODEL))
    assert misses == expected


@pytest.mark.parametrize("group, name", [("temperature", "dvt0_dt"), ("temperature", "phi_v"),
                                         ("flicker", "k_v2um2"), ("flicker", "density_a"), ("fit", "l_um")])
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
                     "--file", str(MODEL)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(ekv.PARAMETERS)
    row = ekv.lookup(ekv.load_model(MODEL), "sg13_hv_nmos", "tt", 27, 10)
    assert float(lines[2].split(" = ")[1]) == pytest.approx(row["vt0"], rel=1e-3, abs=0)


@pytest.mark.parametrize("argv, message", [
    (["nokit", "--corner", "tt", "--temp", "27", "--l", "10"], "not one of"),
    (["sg13_hv_pmos", "--corner", "tt", "--temp", "30", "--l", "10"], "fitted corners"),
    (["sg13_hv_pmos", "--corner", "tt", "--temp", "27", "--l", "3"], "lengths"),
])
def test_model_command_refuses_what_was_not_fitted(capsys, argv, message):
    assert cli.main(["model", *argv, "--file", str(MODEL)]) == 1
    assert message in capsys.readouterr().err
