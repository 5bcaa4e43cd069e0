# ============================================================================
# ekv.py   all-region MOS model and its fit to the sweeps
# ============================================================================
# Equations C.1 to C.7 of "Research on area-efficient, low power reference
# circuit", Appendix C. Voltages are referred to the bulk, and pMOS figures
# are magnitudes.

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from . import char, noise
from . import design as design_file

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# fit window and set-up
FIT_VDS = 1.0
IC_RANGE = (1e-3, 100.0)
FIT_ROUNDS = 20
DIGITS = 4
DRIFT_LIMIT = 0.005

PARAMETERS = ("is_per_square", "n", "vt0", "rms_log_error")
TEMPERATURE_PARAMETERS = ("dvt0_dt", "mobility_m")
FLICKER_PARAMETERS = ("k_v2um2", "af")
GROUPS = (("fit", PARAMETERS), ("temperature", TEMPERATURE_PARAMETERS),
          ("flicker", FLICKER_PARAMETERS))
KEY_FIELDS = {"fit": ("corner", "temp_c", "l_um"), "temperature": ("corner", "l_um"),
              "flicker": ("l_um", "density_a")}


class FitError(Exception):
    pass


@dataclass(frozen=True)
class Params:
    is_per_square: float
    n: float
    vt0: float


# ----------------------------------------------------------------------------
# Appendix C
# ----------------------------------------------------------------------------

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def specific_current(w, l, is_per_square):
    """Equation C.5, with 2 mu n Cox U_T^2 held as one figure per square."""
    return w / l * is_per_square


def is_per_square_from(mu_cox, n, temp_c):
    """The per-square part of equation C.5, 2 mu n Cox U_T^2."""
    return 2.0 * mu_cox * n * thermal_voltage(temp_c) ** 2


def _branch(vg, vx, vt0, n, ut):
    # ln(1 + exp(x)) without overflow in strong inversion
    return np.logaddexp(0.0, ((vg - vt0) / n - vx) / (2.0 * ut)) ** 2


def forward_current(vg, vs, params, w, l, temp_c):
    """Equation C.2."""
    i_s = specific_current(w, l, params.is_per_square)
    return i_s * _branch(vg, vs, params.vt0, params.n, thermal_voltage(temp_c))


def reverse_current(vg, vd, params, w, l, temp_c):
    """Equation C.3: equation C.2 with the drain in place of the source."""
    return forward_current(vg, vd, params, w, l, temp_c)


def drain_current(vg, vd, vs, params, w, l, temp_c):
    """Equation C.1."""
    return (forward_current(vg, vs, params, w, l, temp_c)
            - reverse_current(vg, vd, params, w, l, temp_c))


def inversion_coefficient(vg, vd, vs, params, temp_c):
    """Equation C.7, IC = max(IF/IS, IR/IS)."""
    ut = thermal_voltage(temp_c)
    return np.maximum(_branch(vg, vs, params.vt0, params.n, ut),
                      _branch(vg, vd, params.vt0, params.n, ut))


# ----------------------------------------------------------------------------
# Temperature law
# ----------------------------------------------------------------------------

def at_temperature(reference, temp_ref_c, temp_c, dvt0_dt, mobility_m, n=None):
    """Parameters at another temperature: VT0 on its slope, mu as (T/T0)^-m (equation 5.15)."""
    n = reference.n if n is None else n
    ratio = (temp_c + KELVIN) / (temp_ref_c + KELVIN)
    is_sq = reference.is_per_square * (n / reference.n) * ratio ** (2.0 - mobility_m)
    return Params(is_sq, n, reference.vt0 + dvt0_dt * (temp_c - temp_ref_c))


def temperature_fit(temps_c, fits):
    """Slope of VT0 in V/K and the mobility exponent m from fits at several temperatures."""
    temps_c = np.asarray(temps_c, dtype=float)
    if len(temps_c) < 2 or len(set(temps_c)) != len(temps_c):
        raise FitError("the temperature fit needs two or more distinct temperatures")
    vt0 = np.array([fit.vt0 for fit in fits])
    slope = np.polyfit(temps_c, vt0, 1)[0]
    kelvin = temps_c + KELVIN
    mobility = np.log([fit.is_per_square / (fit.n * t ** 2) for fit, t in zip(fits, kelvin)])
    m = -np.polyfit(np.log(kelvin), mobility, 1)[0]
    return float(slope), float(m)


# ----------------------------------------------------------------------------
# Fit of one sweep
# ----------------------------------------------------------------------------

def fit_sweep(vgs, current, vds, w, l, temp_c, start, where="sweep"):
    """Least squares on ln(ID) over the IC window; returns (Params, rms, points)."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.shape != current.shape or len(vgs) < 5:
        raise FitError(f"{where}: too few points to fit")
    if np.any(~np.isfinite(current)):
        raise FitError(f"{where}: current is not a number")

    density = current * l / w
    window = (density > IC_RANGE[0] * start.is_per_square) & (density < IC_RANGE[1] * start.is_per_square)
    params, seen = start, []
    for _ in range(FIT_ROUNDS):
        params, rms = _fit_window(vgs, current, vds, w, l, temp_c, params, window, where)
        ic = inversion_coefficient(vgs, vds, 0.0, params, temp_c)
        new_window = (ic > IC_RANGE[0]) & (ic < IC_RANGE[1]) & (current > 0)
        if np.array_equal(new_window, window):
            return params, rms, int(np.count_nonzero(window))

        # An edge point can fall in and out on alternate rounds, so a repeated
        # window ends the search on the points common to the whole cycle.
        seen.append(window)
        if any(np.array_equal(new_window, old) for old in seen):
            first = next(k for k, old in enumerate(seen) if np.array_equal(new_window, old))
            common = np.logical_and.reduce(seen[first:])
            params, rms = _fit_window(vgs, current, vds, w, l, temp_c, params, common, where)
            return params, rms, int(np.count_nonzero(common))
        window = new_window
    raise FitError(f"{where}: the IC window did not settle in {FIT_ROUNDS} rounds")


def _fit_window(vgs, current, vds, w, l, temp_c, start, window, where):
    if np.count_nonzero(window) < 5 or np.any(current[window] <= 0):
        raise FitError(f"{where}: fewer than five positive points in the IC window")
    log_current = np.log(current[window])
    vg = vgs[window]

    def residual(x):
        trial = Params(math.exp(x[0]), x[1], x[2])
        return np.log(drain_current(vg, vds, 0.0, trial, w, l, temp_c)) - log_current

    result = optimize.least_squares(
        residual, [math.log(start.is_per_square), start.n, start.vt0],
        bounds=([math.log(1e-12), 1.0, -1.0], [math.log(1e-3), 3.0, 2.0]),
        x_scale=[1.0, 0.1, 0.1], xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=2000)
    if not result.success:
        raise FitError(f"{where}: least squares did not converge ({result.message})")
    params = Params(math.exp(result.x[0]), float(result.x[1]), float(result.x[2]))
    return params, float(np.sqrt(np.mean(result.fun ** 2)))


def starting_point(kind):
    return Params(1e-7 if kind == "nmos" else 3e-8, 1.3, 0.6)


# ----------------------------------------------------------------------------
# Fit of every table
# ----------------------------------------------------------------------------

def select(table, temp_c, vds, w, l):
    rows = ((table["temp_c"] == temp_c) & (table["vds_v"] == vds)
            & (table["w_um"] == w) & (table["l_um"] == l))
    order = np.argsort(table["vgs_v"][rows])
    return table["vgs_v"][rows][order], table["id_a"][rows][order]


def fit_tables(design_path, build):
    """Fits of every device, corner, temperature and length, at the unit width."""
    design = design_file.load(design_path)
    model = {}
    for kind, unit in design.units.items():
        fits, temperature = [], []
        for corner in char.CORNERS:
            table = char.read_csv(char.table_path(build, unit.model, corner))
            for l in char.LENGTHS[kind]:
                at_l = []
                for temp_c in char.TEMPS:
                    where = f"{unit.model} {corner} {temp_c} C L={l:g} um"
                    vgs, current = select(table, temp_c, FIT_VDS, unit.w, l)
                    if len(vgs) == 0:
                        raise FitError(f"{where}: the table holds no sweep at "
                                       f"W={unit.w:g} um, VDS={FIT_VDS:g} V")
                    params, rms, _ = fit_sweep(vgs, current, FIT_VDS, unit.w, l, temp_c,
                                               starting_point(kind), where)
                    at_l.append(params)
                    fits.append({"corner": corner, "temp_c": temp_c, "l_um": l,
                                 "is_per_square": params.is_per_square, "n": params.n,
                                 "vt0": params.vt0, "rms_log_error": rms})
                slope, m = temperature_fit(char.TEMPS, at_l)
                temperature.append({"corner": corner, "l_um": l, "dvt0_dt": slope, "mobility_m": m})
        model[unit.model] = {"w_um": unit.w, "vds_v": FIT_VDS, "fit": fits,
                             "temperature": temperature, "flicker": flicker(build, unit)}
    return model


def flicker(build, unit):
    """Input-referred flicker coefficient of each noise bias point."""
    path = char.noise_path(build, unit.model)
    try:
        text = path.read_text()
    except OSError:
        raise FitError(f"{path}: no noise table, run make characterise") from None
    try:
        records = noise.parse_noise(text, path.name, unit.type, unit.model, unit.w)
        result = noise.fit_flicker(records)
    except noise.NoiseError as err:
        raise FitError(str(err)) from None
    return [{"l_um": point["length"], "density_a": point["density"], "k_v2um2": point["k"],
             "af": point["af"]} for point in result["points"]]


# ----------------------------------------------------------------------------
# Model file
# ----------------------------------------------------------------------------

def significant(value, digits=DIGITS):
    return float(f"{value:.{digits - 1}e}")


def _number(value):
    return f"{significant(value):.{DIGITS - 1}e}"


def format_model(model):
    lines = ["# " + "=" * 76,
             "# ekv_fit.toml   fitted all-region model of the hv devices",
             "# " + "=" * 76,
             "# Generated by `make fit` (python -m truebias.cli fit) from the tables of",
             "# make characterise. Do not edit. Every figure has four significant",
             "# digits, pMOS figures are magnitudes, rms_log_error is on ln(ID), and",
             "# dvt0_dt is in V/K. The flicker rows hold the input-referred",
             "# coefficient K = S_vg W L f^af at tt, 27 C and VDS = 1 V, at a drain",
             "# current per square density_a.", ""]
    for device, entry in model.items():
        lines += [f"[{device}]", f"w_um  = {entry['w_um']:g}", f"vds_v = {entry['vds_v']:g}", ""]
        lines.append("fit = [")
        for fit in entry["fit"]:
            fields = [f'corner = "{fit["corner"]}"', f'temp_c = {fit["temp_c"]:>3d}',
                      f'l_um = {fit["l_um"]:>4g}']
            fields += [f"{name} = {_number(fit[name]):>10}" for name in PARAMETERS]
            lines.append("  { " + ", ".join(fields) + " },")
        lines += ["]", "", "temperature = ["]
        for fit in entry["temperature"]:
            fields = [f'corner = "{fit["corner"]}"', f'l_um = {fit["l_um"]:>4g}']
            fields += [f"{name} = {_number(fit[name]):>10}" for name in TEMPERATURE_PARAMETERS]
            lines.append("  { " + ", ".join(fields) + " },")
        lines += ["]", "", "flicker = ["]
        for fit in entry["flicker"]:
            fields = [f'l_um = {fit["l_um"]:>4g}', f'density_a = {fit["density_a"]:.0e}']
            fields += [f"{name} = {_number(fit[name]):>10}" for name in FLICKER_PARAMETERS]
            lines.append("  { " + ", ".join(fields) + " },")
        lines += ["]", ""]
    return "\n".join(lines)


def load_model(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError:
        raise FitError(f"{path}: no model file, run make fit") from None
    except tomllib.TOMLDecodeError as err:
        raise FitError(f"{path}: not valid TOML ({err})") from None
    for device in design_file.DEVICES.values():
        entry = data.get(device)
        if not isinstance(entry, dict):
            raise FitError(f"{path}: no table [{device}]")
        for name in ("w_um", "vds_v"):
            _finite(path, f"[{device}]", entry, name)
        for group, names in GROUPS:
            rows = entry.get(group)
            if not isinstance(rows, list) or not rows:
                raise FitError(f"{path}: [{device}] has no {group} rows")
            seen = {}
            for number, row in enumerate(rows, 1):
                where = f"[{device}] {group} row {number}"
                if not isinstance(row, dict):
                    raise FitError(f"{path}: {where} is not a table")
                for name in KEY_FIELDS[group]:
                    if name == "corner":
                        if not isinstance(row.get(name), str):
                            raise FitError(f"{path}: {where} has no corner name")
                    else:
                        _finite(path, where, row, name)
                key = _key(group, row)
                where = f"{where} {key}"
                if key in seen:
                    raise FitError(f"{path}: {where} repeats the key of row {seen[key]}")
                seen[key] = number
                for name in names:
                    _finite(path, where, row, name)
    return data


def _finite(path, where, table, name):
    value = table.get(name)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FitError(f"{path}: {where} has no number '{name}'")
    if not math.isfinite(value):
        raise FitError(f"{path}: {where} has {name} = {value}, not a finite number")


def _key(group, row):
    return tuple(row[name] for name in KEY_FIELDS[group])


def compare(committed, fresh, limit=DRIFT_LIMIT):
    """Relative drift of every fitted figure; returns (misses, worst)."""
    misses, worst = [], (0.0, "")
    for device in design_file.DEVICES.values():
        for name in ("w_um", "vds_v"):
            a, b = committed[device][name], fresh[device][name]
            if a != b:
                misses.append(f"{device} {name}: fitted at {a:g}, refitted at {b:g}")
        for group, names in GROUPS:
            old, new = {}, {}
            for source, model, rows in (("committed", committed, old), ("fresh", fresh, new)):
                for row in model[device][group]:
                    key = _key(group, row)
                    if key in rows:
                        misses.append(f"{device} {group} {key}: given twice in the {source} file")
                    rows.setdefault(key, row)
            for key in sorted(set(old) ^ set(new)):
                misses.append(f"{device} {group} {key}: present in only one file")
            for key in sorted(set(old) & set(new)):
                for name in names:
                    a, b = old[key][name], new[key][name]
                    drift = abs(b - a) / abs(a) if a != 0 else (0.0 if b == 0 else math.inf)
                    # nan is never greater than the limit, so it counts as infinite
                    if not math.isfinite(drift):
                        drift = math.inf
                    label = f"{device} {group} {key} {name}: {a:g} -> {b:g}"
                    if drift > worst[0] or not worst[1]:
                        worst = (drift, label)
                    if drift > limit:
                        misses.append(f"{label} ({100 * drift:.2f} %)")
    return misses, worst


def lookup(model, device, corner, temp_c, l):
    if device not in model:
        raise FitError(f"device '{device}' is not in the model file, only "
                       f"{sorted(k for k in model if isinstance(model[k], dict))}")
    for row in model[device]["fit"]:
        if row["corner"] == corner and row["temp_c"] == temp_c and row["l_um"] == l:
            return row
    corners = sorted({row["corner"] for row in model[device]["fit"]})
    temps = sorted({row["temp_c"] for row in model[device]["fit"]})
    lengths = sorted({row["l_um"] for row in model[device]["fit"]})
    raise FitError(f"no fit of {device} at corner {corner}, {temp_c:g} C, L = {l:g} um; "
                   f"fitted corners {corners}, temperatures {temps} C, lengths {lengths} um")
