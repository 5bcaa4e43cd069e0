# ============================================================================
# ekv.py   all-region MOS model and its fit to the sweeps
# ============================================================================
# Equations C.1 and C.3 to C.7 of "Research on area-efficient, low power
# reference circuit", Appendix C. Voltages are referred to the bulk, and
# pMOS figures are magnitudes.
#
# C.2 joins the two limits of C.6 by ln(1 + exp(v / 2))^2. The M1-M2 pair of
# the kit in ngspice does not follow that join in moderate inversion (the
# specific current it implies changes threefold from IC 0.08 to 2.7), but
# follows the charge-sheet one, i = q^2 + q with v = 2 q + ln q, to 2 %. The
# model uses that join between the same limits, so I_S, n and VT0 keep
# their meaning.

import concurrent.futures
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, special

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

# strong-inversion law: triode rows and saturation up to IC = 1e3, all three temperatures
LAW_VDS = (0.05, 0.1, 1.0)
LAW_IC = (1e-3, 1e3)
REGIONS = ("weak", "moderate", "strong", "triode")
REGION_IC = (0.1, 10.0)
RMS_LIMIT = {"weak": 0.12, "moderate": 0.12, "strong": 0.08, "triode": 0.08}

# below 2 um DIBL bends the triode rows away from the law, and M5 and M6 are longer
LAW_LENGTH_MIN = 2.0

PARAMETERS = ("is_per_square", "n", "vt0", "rms_log_error")
TEMPERATURE_PARAMETERS = ("is_per_square", "n", "vt0", "phi_v", "dn_dt", "dvt0_dt", "mobility_m",
                          "rms_weak", "rms_moderate", "rms_strong", "rms_triode")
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


def shape(v):
    """Normalised current i of v = (VP - VS) / U_T: i = q^2 + q with v = 2 q + ln q."""
    v = np.asarray(v, dtype=float)
    log_x = v + math.log(2.0)
    # 2q = W(2 e^v), started from the principal branch and polished in the log domain
    w = np.where(log_x < 600, special.lambertw(np.exp(np.minimum(log_x, 600))).real,
                 log_x - np.log(np.maximum(log_x, 1.0)))
    w = np.maximum(w, 1e-300)
    for _ in range(2):
        w = w - (w + np.log(w) - log_x) / (1.0 + 1.0 / w)
    q = w / 2.0
    return q * q + q


def shape_inverse(i):
    """v with shape(v) = i."""
    q = 2.0 * np.asarray(i, dtype=float) / (1.0 + np.sqrt(1.0 + 4.0 * np.asarray(i, dtype=float)))
    return 2.0 * q + np.log(q)


def _branch(vg, vx, vt0, n, ut):
    return shape(((vg - vt0) / n - vx) / ut)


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
# Slope factor on the pinch-off voltage
# ----------------------------------------------------------------------------
# n(VP) = 1 + gamma / (2 sqrt(VP + phi)), with gamma set so that n(0) = n,
# so VG - VT0 = VP + gamma (sqrt(VP + phi) - sqrt(phi)) as in EKV.

def _gamma(n, phi):
    return 2.0 * (n - 1.0) * np.sqrt(phi)


def pinch_off(overdrive, n, phi):
    """VP of VG - VT0 with the slope factor on VP."""
    gamma = _gamma(n, phi)
    root = np.sqrt(phi) + gamma / 2.0
    # below the floor the channel holds no charge at all
    u = np.sqrt(np.maximum(overdrive + root ** 2, gamma ** 2 / 4.0)) - gamma / 2.0
    return u * u - phi


def gate_overdrive(vp, n, phi):
    """VG - VT0 of VP, the inverse of pinch_off."""
    return vp + _gamma(n, phi) * (np.sqrt(np.maximum(vp + phi, 0.0)) - np.sqrt(phi))


def slope_factor(vp, n, phi):
    return 1.0 + _gamma(n, phi) / (2.0 * np.sqrt(np.maximum(vp + phi, 1e-12)))


# ----------------------------------------------------------------------------
# Temperature law
# ----------------------------------------------------------------------------

LAW_TEMP_C = 27.0


@dataclass(frozen=True)
class Law:
    """Strong-inversion law of one corner and length, referred to 27 C.

    mu goes as (T / T0)^-m (equation 5.15), VT0 and n on straight lines.
    """
    is_per_square: float
    n: float
    vt0: float
    phi_v: float
    dn_dt: float
    dvt0_dt: float
    mobility_m: float

    def at(self, temp_c):
        """(I_S per square, n at VP = 0, VT0) at temp_c."""
        temp_c = np.asarray(temp_c, dtype=float)
        n = self.n + self.dn_dt * (temp_c - LAW_TEMP_C)
        ratio = (temp_c + KELVIN) / (LAW_TEMP_C + KELVIN)
        return (self.is_per_square * (n / self.n) * ratio ** (2.0 - self.mobility_m), n,
                self.vt0 + self.dvt0_dt * (temp_c - LAW_TEMP_C))


def law_current(vg, vd, vs, law, w, l, temp_c):
    """Equation C.1 with the law's parameters and VP from the slope factor on VP."""
    is_sq, n, vt0 = law.at(temp_c)
    ut = thermal_voltage(temp_c)
    vp = pinch_off(np.asarray(vg, dtype=float) - vt0, n, law.phi_v)
    return specific_current(w, l, is_sq) * (shape((vp - vs) / ut) - shape((vp - vd) / ut))


LAW_FIELDS = ("is_per_square", "n", "vt0", "phi_v", "dn_dt", "dvt0_dt", "mobility_m")


def law_of_row(row):
    return Law(*(float(row[name]) for name in LAW_FIELDS))


def law_ic(vg, law, temp_c):
    is_sq, n, vt0 = law.at(temp_c)
    return shape(pinch_off(np.asarray(vg, dtype=float) - vt0, n, law.phi_v) / thermal_voltage(temp_c))


def at_temperature(reference, temp_ref_c, temp_c, dvt0_dt, mobility_m, n=None):
    """Parameters at another temperature: VT0 on its slope, mu as (T/T0)^-m (equation 5.15)."""
    n = reference.n if n is None else n
    ratio = (temp_c + KELVIN) / (temp_ref_c + KELVIN)
    is_sq = reference.is_per_square * (n / reference.n) * ratio ** (2.0 - mobility_m)
    return Params(is_sq, n, reference.vt0 + dvt0_dt * (temp_c - temp_ref_c))


def fit_law(sweeps, w, l, start, where="law"):
    """Joint fit of the strong-inversion law over every temperature.

    sweeps holds (temp_c, vds, vgs, id) rows, start the 27 C fit of the
    weak-inversion window, which also sets each row's window of points.
    Returns (Law, rms by region, points).
    """
    temps = sorted({sweep[0] for sweep in sweeps})
    if len(temps) < 2 or LAW_TEMP_C not in temps:
        raise FitError(f"{where}: the law needs 27 C and one more temperature")
    points = []
    for temp_c, vds, vgs, current in sweeps:
        vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
        if np.any(~np.isfinite(current)):
            raise FitError(f"{where}: current at {temp_c} C, VDS = {vds:g} V is not a number")
        ic = inversion_coefficient(vgs, vds, 0.0, start, temp_c)
        keep = (ic > LAW_IC[0]) & (ic < LAW_IC[1]) & (current > 0)
        if np.count_nonzero(keep) < 5:
            raise FitError(f"{where}: fewer than five points at {temp_c} C, VDS = {vds:g} V")
        points.append((temp_c, vds, vgs[keep], np.log(current[keep])))

    def law_of(x):
        return Law(math.exp(x[0]), x[1], x[2], x[3], x[4], x[5], x[6])

    def residual(x):
        law = law_of(x)
        return np.concatenate([np.log(np.maximum(law_current(vg, vds, 0.0, law, w, l, t), 1e-300)) - log_id
                               for t, vds, vg, log_id in points])

    x0 = [math.log(start.is_per_square), start.n, start.vt0, 1.0, 0.0, -1e-3, 1.3]
    result = optimize.least_squares(
        residual, x0,
        bounds=([math.log(1e-12), 1.0, -1.0, 0.05, -5e-3, -5e-3, -1.0],
                [math.log(1e-3), 3.0, 2.0, 50.0, 5e-3, 0.0, 3.0]),
        x_scale=[0.1, 0.01, 0.01, 0.1, 1e-4, 1e-4, 0.1], xtol=1e-10, ftol=1e-10, gtol=1e-10,
        max_nfev=4000)
    if not result.success:
        raise FitError(f"{where}: least squares of the law did not converge ({result.message})")
    law = law_of(result.x)
    return law, region_rms(law, points, w, l, where), sum(len(p[2]) for p in points)


def region_rms(law, points, w, l, where="law"):
    """RMS error on ln(ID) in weak, moderate and strong saturation and in triode."""
    errors = {region: [] for region in REGIONS}
    for temp_c, vds, vg, log_id in points:
        error = np.log(np.maximum(law_current(vg, vds, 0.0, law, w, l, temp_c), 1e-300)) - log_id
        if vds < FIT_VDS:
            errors["triode"].append(error)
            continue
        ic = law_ic(vg, law, temp_c)
        errors["weak"].append(error[ic < REGION_IC[0]])
        errors["moderate"].append(error[(ic >= REGION_IC[0]) & (ic < REGION_IC[1])])
        errors["strong"].append(error[ic >= REGION_IC[1]])
    rms = {}
    for region, parts in errors.items():
        values = np.concatenate(parts) if parts else np.array([])
        if values.size == 0:
            raise FitError(f"{where}: no point in the {region} region")
        rms[region] = float(np.sqrt(np.mean(values ** 2)))
    return rms


def check_rms(rms, where, limits=RMS_LIMIT):
    """Refuse a law whose error passes the limit of a region."""
    for region in REGIONS:
        value = rms.get(region)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{where}: no RMS error for the {region} region")
        if value < 0:
            raise FitError(f"{where}: RMS error of {value:g} in the {region} region is negative")
        if value > limits[region]:
            raise FitError(f"{where}: RMS error on ln(ID) of {value:.4f} in the {region} "
                           f"region passes {limits[region]:g}")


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


def fit_tables(design_path, build, jobs=1):
    """Fits of every device, corner, temperature and length, at the unit width."""
    design = design_file.load(design_path)
    model, tasks = {}, []
    for kind, unit in design.units.items():
        fits = []
        for corner in char.CORNERS:
            table = char.read_csv(char.table_path(build, unit.model, corner))
            for l in char.LENGTHS[kind]:
                at_l = {}
                for temp_c in char.TEMPS:
                    where = f"{unit.model} {corner} {temp_c} C L={l:g} um"
                    vgs, current = select(table, temp_c, FIT_VDS, unit.w, l)
                    if len(vgs) == 0:
                        raise FitError(f"{where}: the table holds no sweep at "
                                       f"W={unit.w:g} um, VDS={FIT_VDS:g} V")
                    params, rms, _ = fit_sweep(vgs, current, FIT_VDS, unit.w, l, temp_c,
                                               starting_point(kind), where)
                    at_l[temp_c] = params
                    fits.append({"corner": corner, "temp_c": temp_c, "l_um": l,
                                 "is_per_square": params.is_per_square, "n": params.n,
                                 "vt0": params.vt0, "rms_log_error": rms})
                if l < LAW_LENGTH_MIN:
                    continue
                tasks.append((unit.model, law_sweeps(table, unit, corner, l), unit.w, l,
                              at_l[int(LAW_TEMP_C)], f"{unit.model} {corner} L={l:g} um law", corner))
        model[unit.model] = {"w_um": unit.w, "vds_v": FIT_VDS, "fit": fits,
                             "temperature": [], "flicker": flicker(build, unit)}

    # the joint fits take a second or more each, so they run side by side
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        rows = list(pool.map(law_row, tasks))
    for (device, *_), row in zip(tasks, rows):
        model[device]["temperature"].append(row)
    return model


def law_sweeps(table, unit, corner, l):
    sweeps = []
    for temp_c in char.TEMPS:
        for vds in LAW_VDS:
            vgs, current = select(table, temp_c, vds, unit.w, l)
            if len(vgs) == 0:
                raise FitError(f"{unit.model} {corner} L={l:g} um: the table holds no sweep at "
                               f"{temp_c} C, VDS={vds:g} V")
            sweeps.append((temp_c, vds, vgs, current))
    return sweeps


def law_row(task):
    """The strong-inversion law of one corner and length, as a model file row."""
    _, sweeps, w, l, start, where, corner = task
    law, rms, _ = fit_law(sweeps, w, l, start, where)
    check_rms(rms, where)
    return {"corner": corner, "l_um": l, **{name: getattr(law, name) for name in LAW_FIELDS},
            **{f"rms_{region}": rms[region] for region in REGIONS}}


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
             "# dvt0_dt is in V/K. The fit rows hold the weak-inversion window at",
             "# each temperature. The temperature rows hold the strong-inversion law,",
             "# fitted over all three temperatures on VDS = 0.05, 0.1 and 1 V up to",
             "# IC = 1e3, at L of 2 um and more: I_S, n and VT0 at 27 C, phi_v of",
             "# the slope factor on VP, dn_dt in 1/K, and the RMS error on ln(ID) of",
             "# each region. The flicker rows hold the input-referred",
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
                    if name != "corner":
                        _finite(path, where, row, name)
                    elif not isinstance(row.get(name), str):
                        raise FitError(f"{path}: {where} has no corner name")
                    elif row[name] not in char.CORNERS:
                        raise FitError(f"{path}: {where} has corner '{row[name]}', not one of "
                                       f"{list(char.CORNERS)}")
                key = _key(group, row)
                where = f"{where} {key}"
                if key in seen:
                    raise FitError(f"{path}: {where} repeats the key of row {seen[key]}")
                seen[key] = number
                for name in names:
                    _finite(path, where, row, name)

                # n runs on its slope over the characterised range, and below 1 the law has no meaning
                if group == "temperature":
                    for temp_c in (min(char.TEMPS), max(char.TEMPS)):
                        n = row["n"] + row["dn_dt"] * (temp_c - LAW_TEMP_C)
                        if not n >= 1.0:
                            raise FitError(f"{path}: {where} has n = {n:.6g} at {temp_c} C "
                                           f"(dn_dt = {row['dn_dt']:g}), which must be at least 1")
    return data


def _finite(path, where, table, name):
    value = table.get(name)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FitError(f"{path}: {where} has no number '{name}'")
    if not math.isfinite(value):
        raise FitError(f"{path}: {where} has {name} = {value}, not a finite number")

    # finite figures that still mean nothing
    if name in ("is_per_square", "phi_v", "w_um", "l_um") and not value > 0:
        raise FitError(f"{path}: {where} has {name} = {value:g}, which must be above 0")
    if name == "n" and not value >= 1:
        raise FitError(f"{path}: {where} has {name} = {value:g}, which must be at least 1")
    if name.startswith("rms_") and not value >= 0:
        raise FitError(f"{path}: {where} has {name} = {value:g}, which must be at least 0")


def _key(group, row):
    return tuple(row[name] for name in KEY_FIELDS[group])


def compare(committed, fresh, limit=DRIFT_LIMIT):
    """Relative drift of every fitted figure; returns (misses, worst)."""

    def number(value):
        return isinstance(value, (int, float)) and not isinstance(value, bool)

    def shown(value):
        return f"{value:g}" if number(value) else "missing" if value is None else repr(value)

    misses, worst = [], (0.0, "")
    for device in design_file.DEVICES.values():
        absent = [source for source, model in (("committed", committed), ("fresh", fresh))
                  if not isinstance(model.get(device), dict)]
        if absent:
            misses += [f"{device}: not in the {source} file" for source in absent]
            continue
        for name in ("w_um", "vds_v"):
            a, b = committed[device].get(name), fresh[device].get(name)
            if not (number(a) and number(b) and a == b):
                misses.append(f"{device} {name}: fitted at {shown(a)}, refitted at {shown(b)}")
        for group, names in GROUPS:
            old, new = {}, {}
            for source, model, rows in (("committed", committed, old), ("fresh", fresh, new)):
                for row in model[device].get(group, []):
                    key = _key(group, row)
                    if key in rows:
                        misses.append(f"{device} {group} {key}: given twice in the {source} file")
                    rows.setdefault(key, row)
            for key in sorted(set(old) ^ set(new)):
                misses.append(f"{device} {group} {key}: present in only one file")
            for key in sorted(set(old) & set(new)):
                for name in names:
                    a, b = old[key].get(name), new[key].get(name)
                    if not (number(a) and number(b)):
                        drift = math.inf
                    else:
                        drift = abs(b - a) / abs(a) if a != 0 else (0.0 if b == 0 else math.inf)
                    # nan is never greater than the limit, so it counts as infinite
                    if not math.isfinite(drift):
                        drift = math.inf
                    label = f"{device} {group} {key} {name}: {shown(a)} -> {shown(b)}"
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
