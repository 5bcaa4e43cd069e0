# ============================================================================
# crosscheck.py   second sources for the tables and the fit
# ============================================================================

import math

import numpy as np

from . import char, ekv

GM_FLOOR_A = 1e-13
GM_LIMIT = 0.02

# weak-inversion band of the hand slope, and the constant-current threshold
SLOPE_DENSITIES_A = (1e-11, 1e-10)
THRESHOLD_DENSITY_A = 1e-7

# strong-inversion band of the hand mobility exponent, in IC
BETA_IC = (30.0, 100.0)

# agreement that still catches a factor of 2 or a swapped sign
N_LIMIT = 0.20
VT0_LIMIT_V = 0.10
SLOPE_LIMIT = 0.25
MOBILITY_LIMIT = 0.30
TRIODE_EXPONENT_LIMIT = 0.10
OPERATING_POINT_LIMIT = 0.10

# triode point of the hand temperature exponent
TRIODE_VDS = 0.05
TRIODE_OVERDRIVE = 0.5


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# gm against the central difference
# ----------------------------------------------------------------------------

def gm_errors(current, gm, gm_diff, floor=GM_FLOOR_A):
    """Relative error of the operating-point gm on every row above the floor."""
    current, gm, gm_diff = (np.asarray(x, dtype=float) for x in (current, gm, gm_diff))
    if not (current.shape == gm.shape == gm_diff.shape) or current.size == 0:
        raise CheckError("gm check needs equal, non-empty columns")
    if not np.all(np.isfinite(current) & np.isfinite(gm) & np.isfinite(gm_diff)):
        raise CheckError("gm check: a column holds a value that is not a number")
    # leakage can fall as VGS rises, so the slope may be negative
    above = current > floor
    if np.any(gm_diff[above] == 0):
        raise CheckError("gm check: the central difference is zero above the floor")
    errors = np.full(current.shape, np.nan)
    errors[above] = np.abs(gm[above] - gm_diff[above]) / np.abs(gm_diff[above])
    return errors


def gm_misses(table, limit=GM_LIMIT):
    """Rows whose gm misses the central difference, and the worst error."""
    errors = gm_errors(table["id_a"], table["gm_s"], table["gm_diff_s"])
    checked = ~np.isnan(errors)
    if not np.any(checked):
        raise CheckError("gm check: no row lies above the floor")
    worst = int(np.nanargmax(errors))
    misses = [tuple(float(table[name][k]) for name in ("temp_c", "vds_v", "w_um", "l_um", "vgs_v"))
              for k in np.flatnonzero(checked & (np.nan_to_num(errors) > limit))]
    return misses, float(errors[worst]), worst


def gm_on_grid(vgs, current, gm, floor=GM_FLOOR_A):
    """Worst gm error when the difference is taken on the grid the sweep was stored on."""
    diff = char.central_difference(vgs, current)
    errors = gm_errors(np.asarray(current)[1:-1], np.asarray(gm)[1:-1], diff, floor)
    if np.all(np.isnan(errors)):
        raise CheckError("gm check: no row lies above the floor")
    return float(np.nanmax(errors))


# ----------------------------------------------------------------------------
# Hand figures from one sweep
# ----------------------------------------------------------------------------

def _nearest(density, target):
    if not np.all(np.isfinite(density) & (density > 0)):
        raise CheckError("a current is not a positive number")
    k = int(np.argmin(np.abs(np.log(density / target))))
    if abs(math.log(density[k] / target)) > math.log(2.0):
        raise CheckError(f"the sweep holds no point within a factor of 2 of {target:g} A per square")
    return k


def hand_slope_factor(vgs, current, w, l, temp_c, densities=SLOPE_DENSITIES_A):
    """n from two points in weak inversion, dVGS / (U_T d ln ID)."""
    vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    density = current * l / w
    low, high = (_nearest(density, target) for target in densities)
    if low == high:
        raise CheckError("the two slope points coincide")
    return float((vgs[high] - vgs[low]) / (ekv.thermal_voltage(temp_c)
                                         * math.log(current[high] / current[low])))


def constant_current_threshold(vgs, current, w, l, density=THRESHOLD_DENSITY_A):
    """VGS at which ID reaches a fixed current per square."""
    vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    if not np.all(np.isfinite(current) & (current > 0)) or np.any(np.diff(current) <= 0):
        raise CheckError("the threshold needs a rising, positive current")
    log_density = np.log(current * l / w)
    target = math.log(density)
    if not log_density[0] < target < log_density[-1]:
        raise CheckError(f"the sweep does not reach {density:g} A per square")
    return float(np.interp(target, log_density, vgs))


def hand_beta(vgs, current, w, l, params, ic=BETA_IC):
    """mu Cox from the slope of sqrt(ID) in strong inversion, 2 n (d sqrt(ID)/dVGS)^2 L/W."""
    vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    density = current * l / w
    low, high = (_nearest(density, k * params.is_per_square) for k in ic)
    if low == high:
        raise CheckError("the two strong-inversion points coincide")
    slope = (math.sqrt(current[high]) - math.sqrt(current[low])) / (vgs[high] - vgs[low])
    return 2.0 * params.n * slope ** 2 * l / w


def hand_mobility_exponent(temps_c, betas):
    kelvin = np.asarray(temps_c, dtype=float) + ekv.KELVIN
    return float(-np.polyfit(np.log(kelvin), np.log(betas), 1)[0])


def relative(value, reference):
    if not (math.isfinite(value) and math.isfinite(reference)):
        raise CheckError(f"a figure is not finite ({value:g} against {reference:g})")
    if reference == 0:
        raise CheckError("the reference figure is zero")
    return abs(value - reference) / abs(reference)


def agree(label, value, reference, limit, absolute=False):
    """Error of value against reference, refused past limit or with the sign swapped."""
    if not (math.isfinite(value) and math.isfinite(reference)):
        raise CheckError(f"{label}: a figure is not finite ({value:g} against {reference:g})")
    if math.copysign(1.0, value) != math.copysign(1.0, reference):
        raise CheckError(f"{label}: {value:.4g} against {reference:.4g} has the other sign")
    error = abs(value - reference) if absolute else relative(value, reference)
    if error > limit:
        shown = f"{error:.4g}" if absolute else f"{100 * error:.2f} %"
        bound = f"{limit:g}" if absolute else f"{100 * limit:g} %"
        raise CheckError(f"{label}: {value:.4g} against {reference:.4g}, {shown} past {bound}")
    return error


# ----------------------------------------------------------------------------
# Triode current against temperature
# ----------------------------------------------------------------------------

def current_at(vgs, current, vg):
    """Drain current at vg, interpolated in its logarithm."""
    vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    if not np.all(np.isfinite(current) & (current > 0)) or np.any(np.diff(vgs) <= 0):
        raise CheckError("the interpolation needs a positive current on a rising gate sweep")
    if not vgs[0] <= vg <= vgs[-1]:
        raise CheckError(f"VGS = {vg:.4g} V lies outside the sweep from {vgs[0]:.4g} to {vgs[-1]:.4g} V")
    return float(np.exp(np.interp(vg, vgs, np.log(current))))


def temperature_exponent(temps_c, values):
    """Exponent a of value ~ T^a through the given temperatures."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values) & (values > 0)):
        raise CheckError("the exponent needs two or more positive figures")
    kelvin = np.asarray(temps_c, dtype=float) + ekv.KELVIN
    return float(np.polyfit(np.log(kelvin), np.log(values), 1)[0])

