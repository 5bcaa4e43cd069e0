# ============================================================================
# test_model_file.py   model file refusals in fit-check and the sizer
# ============================================================================

import math

import pytest

from conftest import ROOT
from truebias import char, cli, ekv, targets as targets_file
from truebias.weighting import SizerError

DESIGN = ROOT / "design" / "nanobias.toml"
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
LOADERS = ("ekv", "fit-check", "sizer")

FIT = {"is_per_square": 2.265e-7, "n": 1.368, "vt0": 0.5859, "rms_log_error": 0.02708}
LAW_VALUES = {"is_per_square": 2.378e-7, "n": 1.391, "vt0": 0.5892, "phi_v": 1.542, "dn_dt": 3.577e-5,
              "dvt0_dt": -9.665e-4, "mobility_m": 1.149, "rms_weak": 0.08138,
              "rms_moderate": 0.05737, "rms_strong": 0.02931, "rms_triode": 0.05352}
LAW = {name: LAW_VALUES[name] for name in ekv.TEMPERATURE_PARAMETERS}


def full_model():
    """Every corner at one length, so that the sizer's loader takes it too."""
    model = {}
    for device in (NMOS, PMOS):
        model[device] = {"w_um": 0.5, "vds_v": 1.0,
                         "fit": [{"corner": corner, "temp_c": temp_c, "l_um": 10.0, **FIT}
                                 for corner in char.CORNERS for temp_c in char.TEMPS],
                         "temperature": [{"corner": corner, "l_um": 10.0, **LAW} for corner in char.CORNERS],
                         "flicker": [{"l_um": 10.0, "density_a": density, "k_v2um2": 4.9e-10, "af": 1.0}
                                     for density in (1e-8, 1e-7)]}
    return model


def toml(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return str(value).lower()
    if isinstance(value, float) and not math.isfinite(value):
        return "nan" if math.isnan(value) else "inf" if value > 0 else "-inf"
    return repr(value)


def write_model(path, model):
    lines = []
    for device, entry in model.items():
        lines.append(f"[{device}]")
        lines += [f"{name} = {toml(value)}" for name, value in entry.items() if not isinstance(value, list)]
        for group in ("fit", "temperature", "flicker"):
            lines.append(f"{group} = [")
            lines += ["  { " + ", ".join(f"{name} = {toml(value)}" for name, value in row.items()) + " },"
                      for row in entry[group]]
            lines.append("]")
        lines.append("")
    path.write_text("\n".join(lines))
    return path


def refusal(loader, path, tmp_path, capsys):
    """The error with which a loader refuses the model file at path."""
    if loader == "fit-check":
        build = tmp_path / "build"
        status = cli.main(["fit-check", "--design", str(DESIGN), "--build", str(build),
                           "--committed", str(path), "--jobs", "1"])
        err = capsys.readouterr().err
        assert status == 1 and not (build / "model").exists()
        assert err.startswith("truebias fit-check: ") and err.count("\n") == 1
        return err.removeprefix("truebias fit-check: ").removesuffix("\n")
    load, error = (ekv.load_model, ekv.FitError) if loader == "ekv" else (targets_file.load_model, SizerError)
    with pytest.raises(error) as caught:
        load(path)
    return str(caught.value)


# ----------------------------------------------------------------------------
# The model as written loads
# ----------------------------------------------------------------------------

def test_full_model_loads_in_every_loader(tmp_path, capsys):
    path = write_model(tmp_path / "fit.toml", full_model())
    assert ekv.load_model(path) == full_model()
    assert targets_file.load_model(path) == full_model()
    # fit-check takes the file and goes on to the refit, which has no tables here
    message = refusal("fit-check", path, tmp_path, capsys)
    assert message == f"{tmp_path / 'build' / 'char' / 'sg13_hv_nmos_tt.csv'}: no such table, run make characterise"


def test_committed_model_loads_and_its_laws_are_within_the_rms_limits():
    model = targets_file.load_model(ROOT / "model" / "ekv_fit.toml")
    for device in (NMOS, PMOS):
        for row in model[device]["temperature"]:
            ekv.check_rms({region: row[f"rms_{region}"] for region in ekv.REGIONS},
                          f"{device} {row['corner']} {row['l_um']}")


# ----------------------------------------------------------------------------
# Law figures that are not finite numbers
# ----------------------------------------------------------------------------

NOT_A_NUMBER = [
    ("nan", math.nan, "has {name} = nan, not a finite number"),
    ("inf", math.inf, "has {name} = inf, not a finite number"),
    ("-inf", -math.inf, "has {name} = -inf, not a finite number"),
    ("missing", None, "has no number '{name}'"),
    ("text", "0.5", "has no number '{name}'"),
    ("boolean", True, "has no number '{name}'"),
]


def damaged_law(tmp_path, device, index, name, value):
    """A model file whose law row index has name set to value, or dropped for None."""
    model = full_model()
    row = model[device]["temperature"][index]
    if value is None:
        del row[name]
    else:
        row[name] = value
    return write_model(tmp_path / "fit.toml", model)


@pytest.mark.parametrize("loader", LOADERS)
@pytest.mark.parametrize("kind, value, text", NOT_A_NUMBER, ids=[kind for kind, _, _ in NOT_A_NUMBER])
@pytest.mark.parametrize("name", ekv.TEMPERATURE_PARAMETERS)
def test_law_figure_that_is_not_a_number_is_refused(tmp_path, capsys, loader, name, kind, value, text):
    path = damaged_law(tmp_path, PMOS, 2, name, value)
    expected = f"{path}: [sg13_hv_pmos] temperature row 3 ('ff', 10.0) {text.format(name=name)}"
    assert refusal(loader, path, tmp_path, capsys) == expected


@pytest.mark.parametrize("loader", LOADERS)
@pytest.mark.parametrize("name, value, text", [
    ("corner", None, "has no corner name"),
    ("corner", 3, "has no corner name"),
    ("corner", "mos_tt", "has corner 'mos_tt', not one of ['tt', 'ss', 'ff', 'sf', 'fs']"),
    ("l_um", None, "has no number 'l_um'"),
    ("l_um", math.nan, "has l_um = nan, not a finite number"),
    ("l_um", "10", "has no number 'l_um'"),
])
def test_law_key_that_is_garbled_is_refused(tmp_path, capsys, loader, name, value, text):
    path = damaged_law(tmp_path, NMOS, 4, name, value)
    assert refusal(loader, path, tmp_path, capsys) == f"{path}: [sg13_hv_nmos] temperature row 5 {text}"


@pytest.mark.parametrize("loader", LOADERS)
@pytest.mark.parametrize("group, number, key", [
    ("fit", 8, "('ff', 27, 10.0)"),
    ("temperature", 4, "('sf', 10.0)"),
    ("flicker", 2, "(10.0, 1e-07)"),
])
def test_repeated_key_is_refused(tmp_path, capsys, loader, group, number, key):
    model = full_model()
    rows = model[NMOS][group]
    copy = dict(rows[number - 1])
    figure = dict(ekv.GROUPS)[group][0]
    copy[figure] *= 2
    rows.append(copy)
    path = write_model(tmp_path / "fit.toml", model)
    expected = f"{path}: [sg13_hv_nmos] {group} row {len(rows)} {key} repeats the key of row {number}"
    assert refusal(loader, path, tmp_path, capsys) == expected


# ----------------------------------------------------------------------------
# Finite figures out of range
# ----------------------------------------------------------------------------

def damaged(group, changes):
    """The pMOS fit row at tt, 80 C, law row at ff, second flicker row, or the table itself."""
    model = full_model()
    number = {"fit": 3, "temperature": 3, "flicker": 2}
    target = model[PMOS] if group is None else model[PMOS][group][number[group] - 1]
    target.update(changes)
    return model


# just inside each range
INSIDE = [
    ("fit", {"is_per_square": 1e-30}),
    ("fit", {"n": 1.0}),
    ("fit", {"rms_log_error": 0.0}),
    ("fit", {"l_um": 1e-3}),
    ("temperature", {"is_per_square": 1e-30}),
    ("temperature", {"n": 1.0, "dn_dt": 0.0}),
    ("temperature", {"phi_v": 1e-6}),
    ("temperature", {"l_um": 1e-3}),
    ("temperature", {"n": 1.01, "dn_dt": 0.01 / 47 * (1 - 1e-3)}),
    ("temperature", {"n": 1.01, "dn_dt": -0.01 / 53 * (1 - 1e-3)}),
    ("flicker", {"l_um": 1e-3}),
    (None, {"w_um": 1e-3}),
] + [("temperature", {f"rms_{region}": 0.0}) for region in ekv.REGIONS]

# just past each range, with the refusal
PAST = [
    ("fit", {"is_per_square": 0.0}, "fit row 3 ('tt', 80, 10.0) has is_per_square = 0, which must be above 0"),
    ("fit", {"is_per_square": -1e-30},
     "fit row 3 ('tt', 80, 10.0) has is_per_square = -1e-30, which must be above 0"),
    ("fit", {"n": 0.9999}, "fit row 3 ('tt', 80, 10.0) has n = 0.9999, which must be at least 1"),
    ("fit", {"rms_log_error": -1e-9},
     "fit row 3 ('tt', 80, 10.0) has rms_log_error = -1e-09, which must be at least 0"),
    ("fit", {"l_um": 0.0}, "fit row 3 has l_um = 0, which must be above 0"),
    ("temperature", {"is_per_square": 0.0},
     "temperature row 3 ('ff', 10.0) has is_per_square = 0, which must be above 0"),
    ("temperature", {"is_per_square": -1e-30},
     "temperature row 3 ('ff', 10.0) has is_per_square = -1e-30, which must be above 0"),
    ("temperature", {"n": 0.9999, "dn_dt": 0.0},
     "temperature row 3 ('ff', 10.0) has n = 0.9999, which must be at least 1"),
    ("temperature", {"phi_v": 0.0}, "temperature row 3 ('ff', 10.0) has phi_v = 0, which must be above 0"),
    ("temperature", {"phi_v": -1e-6}, "temperature row 3 ('ff', 10.0) has phi_v = -1e-06, which must be above 0"),
    ("temperature", {"l_um": 0.0}, "temperature row 3 has l_um = 0, which must be above 0"),
    ("temperature", {"n": 1.01, "dn_dt": 0.01 / 47 * (1 + 1e-3)},
     "temperature row 3 ('ff', 10.0) has n = 0.99999 at -20 C (dn_dt = 0.000212979), which must be at least 1"),
    ("temperature", {"n": 1.01, "dn_dt": -0.01 / 53 * (1 + 1e-3)},
     "temperature row 3 ('ff', 10.0) has n = 0.99999 at 80 C (dn_dt = -0.000188868), which must be at least 1"),
    ("flicker", {"l_um": 0.0}, "flicker row 2 has l_um = 0, which must be above 0"),
    (None, {"w_um": 0.0}, "has w_um = 0, which must be above 0"),
] + [("temperature", {f"rms_{region}": -1e-9},
      f"temperature row 3 ('ff', 10.0) has rms_{region} = -1e-09, which must be at least 0")
     for region in ekv.REGIONS]


@pytest.mark.parametrize("group, changes", INSIDE)
def test_figure_just_inside_its_range_loads(tmp_path, group, changes):
    model = damaged(group, changes)
    path = write_model(tmp_path / "fit.toml", model)
    assert ekv.load_model(path) == model
    assert targets_file.load_model(path) == model


@pytest.mark.parametrize("loader", LOADERS)
@pytest.mark.parametrize("group, changes, text", PAST)
def test_figure_just_past_its_range_is_refused(tmp_path, capsys, loader, group, changes, text):
    model = damaged(group, changes)
    path = write_model(tmp_path / "fit.toml", model)
    assert refusal(loader, path, tmp_path, capsys) == f"{path}: [sg13_hv_pmos] {text}"


# ----------------------------------------------------------------------------
# Corners the sizer needs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("group, label", [("fit", "fit"), ("temperature", "strong-inversion law")])
def test_sizer_refuses_a_corner_missing_from_one_group(tmp_path, group, label):
    model = full_model()
    model[NMOS][group] = [row for row in model[NMOS][group] if row["corner"] != "sf"]
    path = write_model(tmp_path / "fit.toml", model)
    ekv.load_model(path)
    with pytest.raises(SizerError) as caught:
        targets_file.load_model(path)
    assert str(caught.value) == f"{path}: sg13_hv_nmos has no {label} at corners ['sf']"
