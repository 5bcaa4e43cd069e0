# ============================================================================
# targets.py   sizer targets and model files
# ============================================================================

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design as design_file, ekv
from .weighting import CORNERS, SizerError


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Targets:
    path: Path
    vdd: float
    vdd_min: float
    temps_c: tuple
    ratio: tuple
    m1_units: tuple
    m1_length: tuple
    m5_stack: tuple
    m6_stack: tuple
    m5_length: float
    m6_length: float
    current_na: tuple
    core_na: float
    output_na: float
    gain_max: float
    units_min: int
    units_max: int
    copy_max: int
    gm_id_max: float
    resolve: tuple
    isupply_ua: float
    cascode_na: float
    tree_na: float
    startup_na: float
    area_um2: float
    pair_scale: tuple
    length_scale: tuple
    mirror_units: tuple
    candidates: int
    tc_margin_ppm: float
    vdd_max: float
    pullup_na: float
    noise_na: float
    startup_us: float
    filter_margin: float


SECTIONS = {
    "conditions": ("vdd", "vdd_min", "vdd_max", "temp_low", "temp_high", "temp_step"),
    "search": ("ratio", "m1_units", "m1_length", "m5_stack", "m5_length", "m6_stack", "m6_length",
               "current_na"),
    "core": ("core_na", "output_na", "gain_max", "units_min", "units_max", "copy_max", "gm_id_max",
             "resolve"),
    "budget": ("isupply_ua", "cascode_na", "tree_na", "startup_na", "pullup_na"),
    "mismatch": ("area_um2", "pair_scale", "length_scale", "mirror_units", "candidates", "tc_margin_ppm"),
    "tree": ("noise_na", "startup_us", "filter_margin"),
}
INTEGER_LISTS = ("ratio", "m1_units", "m5_stack", "m6_stack", "pair_scale", "length_scale", "mirror_units")
PAIRS = ("current_na", "resolve")


def load_targets(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as err:
        raise SizerError(f"{path}: cannot read ({err.strerror})") from None
    except tomllib.TOMLDecodeError as err:
        raise SizerError(f"{path}: not valid TOML ({err})") from None

    values = {}
    unknown = sorted(set(data) - set(SECTIONS))
    if unknown:
        raise SizerError(f"{path}: unknown tables {unknown}, expected {sorted(SECTIONS)}")
    for section, names in SECTIONS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise SizerError(f"{path}: no table [{section}]")
        extra = sorted(set(table) - set(names))
        if extra:
            raise SizerError(f"{path}: [{section}] has unknown keys {extra}")
        for name in names:
            if name not in table:
                raise SizerError(f"{path}: [{section}] has no '{name}'")
            values[name] = _value(path, section, name, table[name])

    temps = np.arange(values["temp_low"], values["temp_high"] + values["temp_step"] / 2,
                      values["temp_step"])
    if values["temp_step"] <= 0 or len(temps) < 3 or 27 not in set(temps.tolist()) \
            and not values["temp_low"] < 27 < values["temp_high"]:
        raise SizerError(f"{path}: [conditions] gives no temperature grid around 27 C")
    temps = tuple(sorted(set(temps.tolist()) | {27.0}))
    for name in ("units_min", "units_max", "copy_max", "candidates"):
        if values[name] != int(values[name]) or values[name] < 1:
            raise SizerError(f"{path}: {name} must be a whole number of at least 1")
    if values["units_min"] > values["units_max"]:
        raise SizerError(f"{path}: [core] units_min exceeds units_max")
    for count in values["mirror_units"]:
        if count < values["units_min"] or count % 2:
            raise SizerError(f"{path}: [mismatch] mirror_units {count} must be even and at least "
                             f"units_min = {int(values['units_min'])}")
    if values["core_na"] <= 0 or values["output_na"] <= 0 or values["gain_max"] <= 1:
        raise SizerError(f"{path}: [core] needs positive currents and gain_max above 1")
    if not values["vdd_min"] <= values["vdd"] <= values["vdd_max"]:
        raise SizerError(f"{path}: [conditions] needs vdd_min <= vdd <= vdd_max")
    if values["noise_na"] <= 0 or values["startup_us"] <= 0 or values["filter_margin"] < 1:
        raise SizerError(f"{path}: [tree] needs positive noise_na and startup_us and a filter_margin of 1 or more")
    if not 0 < values["pullup_na"] <= values["startup_na"] / 2:
        raise SizerError(f"{path}: [budget] pullup_na must be positive and at most half of startup_na, "
                         "which holds both loops")
    return Targets(path, values["vdd"], values["vdd_min"], temps,
                   *(tuple(values[n]) for n in ("ratio", "m1_units", "m1_length", "m5_stack", "m6_stack")),
                   values["m5_length"], values["m6_length"], tuple(values["current_na"]), values["core_na"],
                   values["output_na"], values["gain_max"], int(values["units_min"]),
                   int(values["units_max"]), int(values["copy_max"]), values["gm_id_max"], tuple(values["resolve"]),
                   values["isupply_ua"], values["cascode_na"], values["tree_na"], values["startup_na"],
                   values["area_um2"], tuple(values["pair_scale"]), tuple(values["length_scale"]),
                   tuple(values["mirror_units"]), int(values["candidates"]),
                   values["tc_margin_ppm"], values["vdd_max"], values["pullup_na"], values["noise_na"],
                   values["startup_us"], values["filter_margin"])


def _value(path, section, name, value):
    where = f"{path}: [{section}] {name}"
    if name in INTEGER_LISTS or name == "m1_length" or name in PAIRS:
        if not isinstance(value, list) or not value:
            raise SizerError(f"{where} must be a list of numbers, not {value!r}")
        for item in value:
            _number(where, item, whole=name in INTEGER_LISTS)
        if name in PAIRS and (len(value) != 2 or value[0] >= value[1]):
            raise SizerError(f"{where} must be [low, high] with low below high")
        if name == "ratio" and min(value) < 2:
            raise SizerError(f"{where}: K2/K1 must be at least 2")
        return [float(v) if name not in INTEGER_LISTS else int(v) for v in value]
    return _number(where, value)


def _number(where, value, whole=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizerError(f"{where} must be a finite number, not {value!r}")
    if whole and (not isinstance(value, int) or value < 1):
        raise SizerError(f"{where} must hold whole numbers of at least 1, not {value!r}")
    return float(value)


# ----------------------------------------------------------------------------
# Model file
# ----------------------------------------------------------------------------

def scaled_length(model, l, scale, device=design_file.DEVICES["nmos"]):
    """Length of M1 and M2 after a length_scale, which must be a length the
    model is fitted at, because the sensitivities come from the fit rows."""
    fitted = sorted({float(row["l_um"]) for row in model[device]["fit"]})
    length = l * scale
    if not any(math.isclose(length, x, rel_tol=1e-9) for x in fitted):
        raise SizerError(f"length_scale {scale} takes M1 and M2 from {l:g} to {length:g} um, which is not "
                         f"a fitted length of {device} ({', '.join(f'{x:g}' for x in fitted)} um)")
    return length


def load_model(path):
    try:
        model = ekv.load_model(path)
    except ekv.FitError as err:
        raise SizerError(str(err)) from None
    for device in design_file.DEVICES.values():
        for group, label in (("fit", "fit"), ("temperature", "strong-inversion law")):
            missing = sorted(set(CORNERS) - {row["corner"] for row in model[device][group]})
            if missing:
                raise SizerError(f"{path}: {device} has no {label} at corners {missing}")
    return model
