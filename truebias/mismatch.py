# ============================================================================
# mismatch.py   device offsets, their effect on the loops and sampled dies
# ============================================================================

import math
from dataclasses import dataclass, replace

import numpy as np

from . import loop, stage
from .weighting import SizerError, best_gain, box_tc, index27

# finite steps of the sensitivities
VT_STEP = 1e-3
BETA_STEP = 0.01

# sampled dies
DIES = 4000
SEED = 1
TC_LIMIT = 400.0
SIGMA_LIMIT = 0.10

# the mirror and weight devices are 10 um units
MIRROR_L = 10.0


@dataclass
class Parameter:
    """One offset of one device: kind 'vt' (V) or 'beta' (fraction)."""
    name: str
    device: str
    kind: str
    sigma: float


@dataclass
class Figures:
    yield_: float
    tc_p90: float
    sigma_rel: float
    lost: int
    tcs: np.ndarray


def device_sigma(coefficients, device, w, l, units, instances=1):
    """One-sigma threshold (V) and current-factor (fraction) offsets of a
    device of units parallel or series units of W x L, um.

    coefficients maps each device to (A_VT, A_beta) or to (A_VT, A_beta,
    sigma_W, sigma_L) as matching.Matching holds them. The kit draws W and
    L once per netlist instance whatever its m, so those terms shrink with
    the instances and not with the units.
    """
    entry = coefficients[device]
    a_vt, a_beta = entry[0], entry[1]
    sigma_w, sigma_l = (entry[2], entry[3]) if len(entry) > 3 else (0.0, 0.0)
    root = math.sqrt(units * w * l)
    geometry = ((sigma_w / w) ** 2 + (sigma_l / l) ** 2) / instances
    return a_vt / root, math.sqrt((a_beta / root) ** 2 + geometry)


def coefficients_of(matching):
    """The device map device_sigma takes, from matching.read()."""
    return {name: (m.a_vt, m.a_beta, m.sigma_w, m.sigma_l) for name, m in matching.devices.items()}


def cell_parameters(coefficients, sub, mirror_units, w_n, w_p, prefix=""):
    """Offsets of the current-setting devices of one cell.

    The cascodes pass the current of the device under them, so their
    offsets move the branch currents only through the drain voltages and
    are left out.
    """
    # units, and netlist instances: a parallel device is one instance with m, a stack one per unit
    sizes = {"m1": ("nmos", w_n, sub.l1, sub.m1, 1), "m2": ("nmos", w_n, sub.l1, sub.ratio * sub.m1, 1),
             "m5": ("nmos", w_n, sub.l5, sub.s5, sub.s5), "m6": ("nmos", w_n, sub.l6, sub.s6, sub.s6),
             "mp1": ("pmos", w_p, MIRROR_L, mirror_units, 1), "mp2": ("pmos", w_p, MIRROR_L, mirror_units, 1),
             "mp3": ("pmos", w_p, MIRROR_L, mirror_units, 1)}
    out = []
    for name, (kind, w, l, units, instances) in sizes.items():
        sigma_vt, sigma_beta = device_sigma(coefficients, loop.NMOS if kind == "nmos" else loop.PMOS, w, l, units,
                                            instances)
        out.append(Parameter(prefix + name + ".vt", name, "vt", sigma_vt))
        out.append(Parameter(prefix + name + ".beta", name, "beta", sigma_beta))
    return out


def scale_pair(sub, count=1, length=1):
    """M1 and M2 with count times the units, then both units and length
    times length. The length step keeps W/L and so the inversion of both
    devices, and divides their offsets by length."""
    return replace(sub, m1=sub.m1 * count * length, l1=sub.l1 * length)


def copy_units(weights, mirror_units, units_min, copy_max):
    """Whole alpha and beta copy units of weights for a mirror of
    mirror_units, or SizerError where one leaves units_min to copy_max."""
    copies = tuple(round(weight * mirror_units) for weight in weights)
    for name, count in zip(("alpha", "beta"), copies):
        if count > copy_max:
            raise SizerError(f"{count} {name} copy units pass copy_max = {copy_max}")
        if count < units_min:
            raise SizerError(f"{count} {name} copy units fall below units_min = {units_min}")
    return copies


def mirror_gm_per_id(model, corner, current, units, w_p, temps_c):
    """gm / I of a pMOS mirror device of units 10 um units at current."""
    p = loop.parameters(model, loop.PMOS, corner, MIRROR_L, temps_c)
    specific = units * w_p / MIRROR_L * p.is_per_square
    return stage.gm_per_id(current, specific, p.n, np.asarray(temps_c, dtype=float))


# ----------------------------------------------------------------------------
# Sensitivities
# ----------------------------------------------------------------------------

def _solve(model, corner, sub, temps_c, w, **offsets):
    found = loop.Batch(model, corner, [sub], temps_c, w).offset(**offsets).solve()
    if not found.ok.all():
        raise SizerError(f"{sub.label}: an offset of {offsets} takes the loop out of its working state at {corner}")
    return found.current[0]


def sensitivities(model, corner, sub, temps_c, w, mirror_units, w_p):
    """Nominal current and the relative change of the loop current per unit
    offset of each device, at every temperature: a dict of device name to
    (per V of threshold, per unit of current factor) arrays.

    Central differences of the full loop solve. The pMOS mirror enters as
    the errors of the currents into M1 and M6 against the diode MP2, each
    gm / I times its threshold difference less its current-factor
    difference.
    """
    temps_c = np.asarray(temps_c, dtype=float)
    nominal = _solve(model, corner, sub, temps_c, w)

    def slope(name, step):
        up = _solve(model, corner, sub, temps_c, w, **{name: step})
        down = _solve(model, corner, sub, temps_c, w, **{name: -step})
        return (up - down) / (2 * step) / nominal

    out = {}
    for device, vt, beta in (("m1", "dvt1", "b1"), ("m2", "dvt2", "b2"), ("m5", "dvt5", "b5"),
                             ("m6", "dvt6", "b6")):
        out[device] = (slope(vt, VT_STEP), slope(beta, BETA_STEP))
    to_m1, to_m6 = slope("e1", BETA_STEP), slope("e6", BETA_STEP)
    g = mirror_gm_per_id(model, corner, nominal, mirror_units, w_p, temps_c)
    # a pMOS of larger |VT| passes less current
    out["mp1"] = (-g * to_m1, to_m1)
    out["mp3"] = (-g * to_m6, to_m6)
    out["mp2"] = (g * (to_m1 + to_m6), -(to_m1 + to_m6))
    return nominal, out


# ----------------------------------------------------------------------------
# Sampled dies
# ----------------------------------------------------------------------------

def box_tcs(outputs, temps_c):
    """|Box TC| of each row in ppm/C, inf where the row reaches zero."""
    positive = outputs.min(axis=1) > 0
    return np.where(positive, np.abs(box_tc(np.where(positive[:, None], outputs, 1.0), temps_c)), np.inf)


def figures_of(outputs, temps_c, limit=TC_LIMIT):
    """Yield at limit, 90th-percentile box TC and sigma / mean of the
    output at 27 C over sampled dies; a die whose output reaches zero is
    lost, counts as failed and takes an infinite TC."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 2 or len(outputs) < 10 or not np.isfinite(outputs).all():
        raise SizerError(f"sampled outputs of shape {outputs.shape} that are not all numbers")
    tcs = box_tcs(outputs, temps_c)
    at27 = outputs[:, index27(np.asarray(temps_c, dtype=float))]
    lost = int(np.count_nonzero(~np.isfinite(tcs)))
    # nearest rank, so that lost dies give an infinite percentile and never a nan
    p90 = float(np.sort(tcs)[math.ceil(0.9 * len(tcs)) - 1])
    return Figures(float(np.mean(tcs <= limit)), p90, float(np.std(at27) / abs(np.mean(at27))), lost, tcs)


def sample(nominal_a, nominal_b, sens_a, sens_b, weights, params_a, params_b, weight_params,
           gm_a, gm_b, dies=DIES, seed=SEED, mirrors=()):
    """Outputs of sampled dies, shape (dies, temps), of the linear model.

    nominal_a and nominal_b are the loop currents over temperature, sens_a
    and sens_b the sensitivities of each cell, weights (weight_a, weight_b),
    and weight_params the offsets of the alpha and beta copies, which
    mirror each cell's diode MP2 with gm / I of gm_a and gm_b. mirrors holds
    the core's own mirrors as Mirror entries, each a ratio error on the beta
    branch or on the output.
    """
    weight_a, weight_b = weights
    mirror_params = [p for m in mirrors for p in m.params]
    names = sorted(p.name for p in list(params_a) + list(params_b) + list(weight_params) + mirror_params)
    if len(set(names)) != len(names):
        raise SizerError("two offsets of the sampled model share one name")
    # one stream a parameter, in name order, so the order given does not matter
    streams = dict(zip(names, np.random.default_rng(seed).standard_normal((len(names), dies))))

    def draws(params):
        return {p.name: streams[p.name] * p.sigma for p in params}

    def cell(nominal, sens, params, prefix):
        x = draws(params)
        rel = np.zeros((dies, len(nominal)))
        for p in params:
            vt_slope, beta_slope = sens[p.device]
            rel += x[p.name][:, None] * (vt_slope if p.kind == "vt" else beta_slope)[None, :]
        return nominal[None, :] * (1.0 + rel), x[prefix + "mp2.vt"], x[prefix + "mp2.beta"]

    current_a, vt2_a, beta2_a = cell(nominal_a, sens_a, params_a, "a.")
    current_b, vt2_b, beta2_b = cell(nominal_b, sens_b, params_b, "b.")
    x = draws(weight_params)
    ratio_a = 1.0 + (x["alpha.beta"] - beta2_a)[:, None] - gm_a[None, :] * (x["alpha.vt"] - vt2_a)[:, None]
    ratio_b = 1.0 + (x["beta.beta"] - beta2_b)[:, None] - gm_b[None, :] * (x["beta.vt"] - vt2_b)[:, None]
    ratio = {"b": np.ones((dies, 1)), "out": np.ones((dies, 1))}
    for m in mirrors:
        y = draws(m.params)
        d, c = f"{m.name}.diode", f"{m.name}.copy"
        ratio[m.target] = ratio[m.target] * (1.0 + (y[c + ".beta"] - y[d + ".beta"])
                                             - m.gm_per_id * (y[c + ".vt"] - y[d + ".vt"]))[:, None]
    return (weight_a * current_a * ratio_a - weight_b * current_b * ratio_b * ratio["b"]) * ratio["out"]


@dataclass
class Mirror:
    """A mirror of the core: its diode's and copy's offsets, gm / I of the
    pair, and what it scales, 'b' for the beta branch or 'out' for the output."""
    name: str
    params: list
    gm_per_id: float
    target: str


def core_mirror(coefficients, name, kind, w, l, diode, copy, gm_per_id, target):
    """A Mirror whose diode and copy are (m, stack) of units of W x L."""
    device = loop.NMOS if kind == "nmos" else loop.PMOS
    params = []
    for part, (m, stack) in (("diode", diode), ("copy", copy)):
        sigma_vt, sigma_beta = device_sigma(coefficients, device, w, l, m * stack, stack)
        params += [Parameter(f"{name}.{part}.vt", f"{name}.{part}", "vt", sigma_vt),
                   Parameter(f"{name}.{part}.beta", f"{name}.{part}", "beta", sigma_beta)]
    if target not in ("b", "out"):
        raise SizerError(f"mirror {name} scales '{target}', not the beta branch 'b' or the output 'out'")
    return Mirror(name, params, gm_per_id, target)


def weight_parameters(coefficients, alpha_units, beta_units, w_p):
    out = []
    for name, units in (("alpha", alpha_units), ("beta", beta_units)):
        sigma_vt, sigma_beta = device_sigma(coefficients, loop.PMOS, w_p, MIRROR_L, units)
        out += [Parameter(name + ".vt", name, "vt", sigma_vt), Parameter(name + ".beta", name, "beta", sigma_beta)]
    return out


def pair_figures(model, corner, sub_a, sub_b, temps_c, units, mirror_units, alpha_units, beta_units,
                 coefficients, dies=DIES, seed=SEED, balance=False, nominal=None, weights=None, mirrors=()):
    """Sampled figures of the weighted pair at one corner.

    The weights are alpha and beta units over the mirror units, or weights
    when given, or with balance those that cancel the nominal TC, as the
    trim would in simulation; the units still set the copies' offsets.
    nominal, when given, holds I_A(T) and I_B(T) from ngspice, which then
    carry the model's relative sensitivities: the model's own TCs are too
    far off for its nominal to stand under a weighted difference.
    """
    w_n, w_p = units["nmos"].w, units["pmos"].w
    nominal_a, sens_a = sensitivities(model, corner, sub_a, temps_c, w_n, mirror_units, w_p)
    nominal_b, sens_b = sensitivities(model, corner, sub_b, temps_c, w_n, mirror_units, w_p)
    if nominal is not None:
        nominal_a, nominal_b = (np.asarray(x, dtype=float) for x in nominal)
    params_a = cell_parameters(coefficients, sub_a, mirror_units, w_n, w_p, "a.")
    params_b = cell_parameters(coefficients, sub_b, mirror_units, w_n, w_p, "b.")
    gm_a = mirror_gm_per_id(model, corner, nominal_a, mirror_units, w_p, temps_c)
    gm_b = mirror_gm_per_id(model, corner, nominal_b, mirror_units, w_p, temps_c)
    weights = weights or (alpha_units / mirror_units, beta_units / mirror_units)
    if balance:
        k = index27(np.asarray(temps_c, dtype=float))
        gain, _ = best_gain(nominal_a[None] / nominal_a[k], nominal_b[None] / nominal_b[k], temps_c)
        weights = (float(gain[0]), float(gain[0] - 1.0) * nominal_a[k] / nominal_b[k])
    outputs = sample(nominal_a, nominal_b, sens_a, sens_b, weights, params_a, params_b,
                     weight_parameters(coefficients, alpha_units, beta_units, w_p), gm_a, gm_b, dies, seed,
                     mirrors)
    return figures_of(outputs, temps_c), (nominal_a, sens_a, params_a), (nominal_b, sens_b, params_b)


def check_sigma(figures, limit=SIGMA_LIMIT):
    """Refuse a pair whose output spreads past the linear model's reach."""
    if not math.isfinite(figures.sigma_rel) or figures.sigma_rel > limit:
        raise SizerError(f"the output's sigma(I)/I of {100 * figures.sigma_rel:.1f} % passes "
                         f"{100 * limit:g} %, where the linear model no longer holds")
    return figures


def cell_sigmas(nominal, sens, params, temps_c, dies=DIES, seed=SEED):
    """sigma(I)/I at 27 C and sigma of the box TC in ppm/C of one cell's
    sampled currents."""
    rng = np.random.default_rng(seed)
    rel = np.zeros((dies, len(nominal)))
    for p in params:
        vt_slope, beta_slope = sens[p.device]
        rel += (rng.standard_normal(dies) * p.sigma)[:, None] * (vt_slope if p.kind == "vt" else beta_slope)[None, :]
    currents = nominal[None, :] * (1.0 + rel)
    k = index27(np.asarray(temps_c, dtype=float))
    tcs = np.abs(box_tc(currents, temps_c))
    return float(np.std(currents[:, k]) / nominal[k]), float(np.std(tcs))



# ----------------------------------------------------------------------------
# Objective
# ----------------------------------------------------------------------------

@dataclass
class Candidate:
    label: str
    gain: float
    area_um2: float
    figures: Figures
    payload: object = None


def choose(candidates, area_budget, limit=SIGMA_LIMIT):
    """The candidate of least 90th-percentile box TC within the area budget
    whose output stays within the linear model's reach, ties to the smaller
    area. Returns (candidate, reached): where no candidate is within reach,
    the one of least spread within the budget is kept and reached is False.
    """
    if not candidates:
        raise SizerError("no candidate pair for the mismatch objective")
    within = [c for c in candidates if c.area_um2 <= area_budget]
    if not within:
        least = min(c.area_um2 for c in candidates)
        raise SizerError(f"no candidate pair within {area_budget:g} um2; the smallest takes {least:.0f} um2")
    valid = [c for c in within if math.isfinite(c.figures.sigma_rel) and c.figures.sigma_rel <= limit]
    if valid:
        return min(valid, key=lambda c: (c.figures.tc_p90, c.area_um2, c.label)), True
    return min(within, key=lambda c: (c.figures.sigma_rel, c.figures.tc_p90, c.area_um2, c.label)), False


def front_lines(candidates, area_budget, limit=SIGMA_LIMIT):
    """The front as printed: every candidate with its area, G and figures."""
    lines = [f"{'pair':<72} {'G':>5} {'area um2':>9} {'sigma %':>8} {'yield %':>8} {'p90 ppm/C':>10}"]
    for c in sorted(candidates, key=lambda c: (c.area_um2, c.label)):
        flags = []
        if c.area_um2 > area_budget:
            flags.append("over the budget")
        if not c.figures.sigma_rel <= limit:
            flags.append("past the linear model")
        lines.append(f"{c.label:<72} {c.gain:5.2f} {c.area_um2:9.0f} {100 * c.figures.sigma_rel:8.1f} "
                     f"{100 * c.figures.yield_:8.1f} {c.figures.tc_p90:10.0f}"
                     + (f"  ({', '.join(flags)})" if flags else ""))
    return lines
