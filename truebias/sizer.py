# ============================================================================
# sizer.py   beta-multiplier pair, weighting and output stage
# ============================================================================

import functools
import itertools
import math
import os
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import char, design as design_file, ekv, layout, loop, screen, trim
from .layout import geometry

CORNERS = ("tt", "ss", "ff", "sf", "fs")
BOLTZMANN = ekv.BOLTZMANN

# noise band of the specification, Hz
NOISE_BAND = (10.0, 1e5)

# thermal noise factor of a saturated device in moderate to strong inversion
GAMMA = 2.0 / 3.0

# pair evaluation in slices of this many pairs, to bound memory
PAIR_SLICE = 20000

# golden-section steps on the gain; the box TC is convex in G
GAIN_STEPS = 80

# re-solve: core current after rounding, and the grid of M5 unit lengths
CORE_TOLERANCE = 0.02
LENGTH_STEP = 0.01
RESOLVE_STEPS = 8

# latch-up: largest distance from an active unit to its guard ring, um,
# 1 um inside the kit's 20 um of LU.a and LU.b
LATCHUP_REACH = 19.0


class SizerError(Exception):
    pass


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


SECTIONS = {
    "conditions": ("vdd", "vdd_min", "temp_low", "temp_high", "temp_step"),
    "search": ("ratio", "m1_units", "m1_length", "m5_stack", "m5_length", "m6_stack", "m6_length",
               "current_na"),
    "core": ("core_na", "output_na", "gain_max", "units_min", "units_max", "copy_max", "gm_id_max",
             "resolve"),
    "budget": ("isupply_ua", "cascode_na", "tree_na", "startup_na"),
}
INTEGER_LISTS = ("ratio", "m1_units", "m5_stack", "m6_stack")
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
    for name in ("units_min", "units_max", "copy_max"):
        if values[name] != int(values[name]) or values[name] < 1:
            raise SizerError(f"{path}: {name} must be a whole number of at least 1")
    if values["units_min"] > values["units_max"]:
        raise SizerError(f"{path}: [core] units_min exceeds units_max")
    if values["core_na"] <= 0 or values["output_na"] <= 0 or values["gain_max"] <= 1:
        raise SizerError(f"{path}: [core] needs positive currents and gain_max above 1")
    return Targets(path, values["vdd"], values["vdd_min"], temps,
                   *(tuple(values[n]) for n in ("ratio", "m1_units", "m1_length", "m5_stack", "m6_stack")),
                   values["m5_length"], values["m6_length"], tuple(values["current_na"]), values["core_na"],
                   values["output_na"], values["gain_max"], int(values["units_min"]),
                   int(values["units_max"]), int(values["copy_max"]), values["gm_id_max"], tuple(values["resolve"]),
                   values["isupply_ua"], values["cascode_na"], values["tree_na"], values["startup_na"])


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

def load_model(path):
    try:
        model = ekv.load_model(path)
    except ekv.FitError as err:
        raise SizerError(str(err)) from None
    for device in design_file.DEVICES.values():
        present = {row["corner"] for row in model[device]["fit"]}
        laws = {row["corner"] for row in model[device]["temperature"]}
        missing = sorted(set(CORNERS) - (present & laws))
        if missing:
            raise SizerError(f"{path}: {device} has no fit at corners {missing}")
    return model


# ----------------------------------------------------------------------------
# Box TC and weighting
# ----------------------------------------------------------------------------

def box_tc(current, temps_c):
    """Box TC in ppm/C of each row, signed by the slope from end to end."""
    current = np.asarray(current, dtype=float)
    temps_c = np.asarray(temps_c, dtype=float)
    at27 = current[..., _index27(temps_c)]
    span = temps_c[-1] - temps_c[0]
    # a flat end-to-end slope counts as rising, so the TC is never zero by sign
    sign = np.where(current[..., -1] >= current[..., 0], 1.0, -1.0)
    return sign * (current.max(axis=-1) - current.min(axis=-1)) / (at27 * span) * 1e6


def _index27(temps_c):
    where = np.flatnonzero(np.isclose(temps_c, 27.0))
    if len(where) != 1:
        raise SizerError("the temperature grid does not hold 27 C")
    return int(where[0])


def weighted_tc(gain, a, b, temps_c):
    """|box TC| of G a - (G - 1) b, with a and b normalised to 1 at 27 C."""
    gain = np.asarray(gain, dtype=float)[..., None]
    out = gain * a - (gain - 1.0) * b
    return np.abs(box_tc(out, temps_c))


def best_gain(a, b, temps_c, gain_high=50.0):
    """Gain G in [1, gain_high] that minimises the box TC of G a - (G - 1) b.

    a and b are rows of currents normalised to 1 at 27 C, a the flatter. The
    box TC is the span of affine functions of G, so it is convex in G and a
    golden-section search finds its minimum.
    """
    low = np.ones(a.shape[:-1])
    high = np.full(a.shape[:-1], gain_high)
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(GAIN_STEPS):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        worse_left = weighted_tc(left, a, b, temps_c) > weighted_tc(right, a, b, temps_c)
        low = np.where(worse_left, left, low)
        high = np.where(worse_left, high, right)
    gain = (low + high) / 2.0
    return gain, weighted_tc(gain, a, b, temps_c)


def weigh(current_a, current_b, temps_c, gain_high=50.0):
    """Weighting of one pair at tt: (G, r, box TC of I_A - r I_B).

    The subtraction cancels the TC only when B is the steeper current, so a
    pair with A the steeper is refused.
    """
    current_a = np.asarray(current_a, dtype=float)
    current_b = np.asarray(current_b, dtype=float)
    k = _index27(np.asarray(temps_c, dtype=float))
    tc_a, tc_b = box_tc(current_a, temps_c), box_tc(current_b, temps_c)
    if not tc_b > tc_a:
        raise SizerError(f"A ({tc_a:.0f} ppm/C) is not flatter than B ({tc_b:.0f} ppm/C); "
                         "the subtraction needs TC_B above TC_A")
    gain, tc = best_gain(current_a[None] / current_a[k], current_b[None] / current_b[k], temps_c, gain_high)
    gain = float(gain[0])
    r = (gain - 1.0) / gain * current_a[k] / current_b[k]
    return gain, r, float(tc[0])


def corner_tc(current_a, current_b, r, temps_c):
    """|box TC| of I_A - r I_B with r fixed; inf where the output is not positive."""
    out = current_a - r[..., None] * current_b
    k = _index27(np.asarray(temps_c, dtype=float))
    tc = np.abs(box_tc(out, temps_c))
    return np.where(out.min(axis=-1) > 0, tc, np.inf) if out.ndim else tc


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def grid(targets):
    return [loop.Subcircuit(k, m1, l1, s5, targets.m5_length, s6, targets.m6_length)
            for k, m1, l1, s5, s6 in itertools.product(
                targets.ratio, targets.m1_units, targets.m1_length, targets.m5_stack, targets.m6_stack)]


def solve_all(model, targets, subcircuits, w, say=print):
    """Currents of every subcircuit at every corner, shape (corners, subcircuits, temps)."""
    currents, ok = [], np.ones(len(subcircuits), dtype=bool)
    for done, corner in enumerate(CORNERS, 1):
        solution = loop.solve(model, corner, subcircuits, targets.temps_c, w)
        currents.append(solution.current)
        ok &= solution.ok.all(axis=1)
        say(f"size: corner {corner}, {len(subcircuits)} subcircuits solved, "
            f"{done} corners done, {len(CORNERS) - done} left")
    return np.array(currents), ok


def supply_ua(targets, i_a, i_b, gain):
    """Supply current at tt of section 2.3 of the plan: both cells, the
    subtraction branch, the output diode and outputs, cascode bias, tree
    and start-up."""
    alpha = gain * targets.core_na * 1e-9
    return 1e6 * (3 * i_a + 3 * i_b + alpha + targets.core_na * 1e-9 + 2 * targets.output_na * 1e-9
                  + 1e-9 * (targets.cascode_na + targets.tree_na + targets.startup_na))


def weights_buildable(targets, gain, i_a, i_b):
    """Both weights reach units_min copy units with at most units_max mirror
    units, and neither needs more than copy_max copy units with units_min."""
    wa = gain * targets.core_na * 1e-9 / i_a
    wb = (gain - 1.0) * targets.core_na * 1e-9 / i_b
    reach, least = targets.units_max, targets.units_min
    return ((wa * reach >= least - 0.5) & (wb * reach >= least - 0.5)
            & (wa * least <= targets.copy_max + 0.5) & (wb * least <= targets.copy_max + 0.5))


@dataclass
class Pair:
    a: int
    b: int
    gain: float
    r: float
    tc: dict
    worst: float
    isupply_ua: float


def rank_pairs(currents, usable, targets, say=print):
    """Every ordered pair of usable subcircuits, A the flatter at every
    corner, ranked by worst-corner box TC and then by G, within the budget
    and the G limit."""
    temps = np.asarray(targets.temps_c)
    k = _index27(temps)
    tt = currents[0]
    index = np.flatnonzero(usable)
    if len(index) < 2:
        raise SizerError(f"only {len(index)} subcircuits keep the working state at every corner "
                         f"within {targets.current_na} nA; widen [search] of {targets.path}")
    a_idx, b_idx = np.meshgrid(index, index, indexing="ij")
    flatter = np.ones(a_idx.shape, dtype=bool)
    for corner_currents in currents:
        tc = box_tc(corner_currents[index], temps)
        flatter &= (tc[:, None] < tc[None, :]) & (tc[:, None] > 0)
    a_idx, b_idx = a_idx[flatter], b_idx[flatter]
    total = len(a_idx)
    kept = []
    for start in range(0, total, PAIR_SLICE):
        a, b = a_idx[start:start + PAIR_SLICE], b_idx[start:start + PAIR_SLICE]
        norm_a = tt[a] / tt[a][:, k:k + 1]
        norm_b = tt[b] / tt[b][:, k:k + 1]
        gain, tc = best_gain(norm_a, norm_b, temps)
        r = (gain - 1.0) / gain * tt[a][:, k] / tt[b][:, k]
        tcs = {"tt": tc}
        for c, corner in enumerate(CORNERS[1:], 1):
            tcs[corner] = corner_tc(currents[c][a], currents[c][b], r, temps)
        worst = np.max([tcs[c] for c in CORNERS], axis=0)
        supply = supply_ua(targets, tt[a][:, k], tt[b][:, k], gain)
        fit = ((gain <= targets.gain_max) & (supply <= targets.isupply_ua)
               & weights_buildable(targets, gain, tt[a][:, k], tt[b][:, k]) & np.isfinite(worst))
        for j in np.flatnonzero(fit):
            kept.append(Pair(int(a[j]), int(b[j]), float(gain[j]), float(r[j]),
                             {c: float(tcs[c][j]) for c in CORNERS}, float(worst[j]), float(supply[j])))
        done = min(start + PAIR_SLICE, total)
        say(f"size: pairs {done} done, {total - done} left, {len(kept)} within the limits")
    return order_pairs(kept)


def order_pairs(pairs):
    """Lowest worst-corner TC first, then lowest G."""
    return sorted(pairs, key=lambda p: (round(p.worst, 6), p.gain, p.a, p.b))


# ----------------------------------------------------------------------------
# Whole units
# ----------------------------------------------------------------------------

def whole_units(weight_a, weight_b, units_min, units_max, copy_max, step=2):
    """Every (mirror, n_a, n_b) for weights n/mirror, nearest first.

    The mirror units run from units_min to units_max in steps of step; an
    even count keeps the cell's three mirror devices and their cascodes in
    one point-symmetric array. Each copy count is the nearest whole number
    and must lie within units_min and copy_max. The list is sorted by the
    larger relative rounding error of the two weights.
    """
    found = []
    for mirror in range(units_min, units_max + 1, step):
        n_a, n_b = round(weight_a * mirror), round(weight_b * mirror)
        if min(n_a, n_b) < units_min or max(n_a, n_b) > copy_max:
            continue
        error = max(abs(n_a / mirror / weight_a - 1.0), abs(n_b / mirror / weight_b - 1.0))
        found.append((error, mirror, n_a, n_b))
    if not found:
        raise SizerError(f"weights {weight_a:.3f} and {weight_b:.3f} need fewer than {units_min} "
                         f"or more than {copy_max} copy units with at most {units_max} mirror units")
    return [entry[1:] for entry in sorted(found)]


def resolve(currents_of, targets, sub_a, sub_b, weight_a, weight_b):
    """Unit lengths of M5 of both cells that restore the balance and the
    core current after rounding.

    currents_of(subcircuit) gives the current over the temperature grid at
    tt, or None out of the working state. The end-to-end slope of the
    weighted output and its core current at 27 C are brought to zero and to
    core_na by Newton steps on both lengths, with differences over one
    grid step. Both lengths are then put on the 0.01 um grid, and of the
    neighbouring grid lengths the pair with the least box TC whose core
    stays within 2 % is kept. Returns both subcircuits and that box TC.
    """
    temps = np.asarray(targets.temps_c)
    k = _index27(temps)
    core = targets.core_na * 1e-9
    span = temps[-1] - temps[0]
    cache = {}

    def bounds(sub):
        return (targets.resolve[0] * sub.l5,
                min(targets.resolve[1] * sub.l5, design_file.LENGTH_RANGE["nmos"][1]))

    def current(sub, length, cell):
        length = round(float(length), 4)
        if (sub, length) not in cache:
            cache[(sub, length)] = currents_of(replace(sub, l5=length))
        if cache[(sub, length)] is None:
            raise SizerError(f"the re-solve leaves the working state of {cell} at M5 = "
                             f"{sub.s5} x {length:.3f} um")
        return cache[(sub, length)]

    def output(la, lb):
        return weight_a * current(sub_a, la, "A") - weight_b * current(sub_b, lb, "B")

    def misses(la, lb):
        out = output(la, lb)
        return np.array([(out[-1] - out[0]) / (out[k] * span), out[k] / core - 1.0])

    lengths = np.array([sub_a.l5, sub_b.l5])
    low = np.array([bounds(sub_a)[0], bounds(sub_b)[0]])
    high = np.array([bounds(sub_a)[1], bounds(sub_b)[1]])
    for _ in range(RESOLVE_STEPS):
        base = misses(*lengths)
        if abs(base[0]) < 1e-6 and abs(base[1]) < 1e-4:
            break
        jacobian = np.column_stack([(misses(*(lengths + LENGTH_STEP * np.eye(2)[j])) - base) / LENGTH_STEP
                                    for j in range(2)])
        try:
            move = np.linalg.solve(jacobian, -base)
        except np.linalg.LinAlgError:
            raise SizerError("the re-solve found no sensitivity of the output to the lengths of M5") from None
        # a long step is cut to 5 % of either length to stay near the working state
        move *= min(1.0, 0.05 * lengths.min() / np.abs(move).max())
        lengths = np.clip(lengths + move, low, high)

    def near(length):
        middle = round(length / LENGTH_STEP) * LENGTH_STEP
        return [round(middle + j * LENGTH_STEP, 2) for j in (-1, 0, 1)]

    best = None
    for la in near(lengths[0]):
        for lb in near(lengths[1]):
            try:
                out = output(la, lb)
            except SizerError:
                continue
            if out.min() <= 0 or abs(out[k] / core - 1.0) > CORE_TOLERANCE:
                continue
            tc = abs(float(box_tc(out, temps)))
            if best is None or tc < best[0] - 1e-9:
                best = (tc, la, lb)
    if best is None:
        raise SizerError(f"no M5 lengths on the {LENGTH_STEP:g} um grid near the re-solve keep the "
                         f"core current within {100 * CORE_TOLERANCE:g} % of {targets.core_na:g} nA")
    return replace(sub_a, l5=best[1]), replace(sub_b, l5=best[2]), best[0]


# ----------------------------------------------------------------------------
# Device figures
# ----------------------------------------------------------------------------

def gm(current, specific, n, temp_c):
    """gm of a saturated device from Appendix C: dI/dVG = I_S F'(v) / (n U_T)."""
    root = np.sqrt(current / specific)
    return specific * root * (1.0 - np.exp(-root)) / (n * ekv.thermal_voltage(temp_c))


def gm_per_id(current, specific, n, temp_c):
    return gm(current, specific, n, temp_c) / current


def device_parameters(model, kind, corner, l, temp_c):
    p = loop.parameters(model, design_file.DEVICES[kind], corner, l, [temp_c])
    return float(p.is_per_square[0]), float(p.n[0]), float(p.vt0[0])


def mirror_stack(current, unit_specific, n, limit, temp_c=27.0, most=40):
    """Fewest series units of length 10 um with gm/ID at most limit."""
    for stack in range(1, most + 1):
        if gm_per_id(current, unit_specific / stack, n, temp_c) <= limit:
            return stack
    raise SizerError(f"gm/ID stays above {limit:g} /V at {current * 1e9:.1f} nA with {most} units in series")


# ----------------------------------------------------------------------------
# Line from the gds tables
# ----------------------------------------------------------------------------

class Tables:
    """tt tables of both device types at 27 C, read once."""

    def __init__(self, build):
        self.tables = {}
        for kind, device in design_file.DEVICES.items():
            try:
                self.tables[kind] = char.read_csv(char.table_path(build, device, "tt"))
            except char.CharError as err:
                raise SizerError(str(err)) from None

    def point(self, kind, w, l, vds, current):
        """VGS, gm and gds of one unit at a drain current, VDS interpolated."""
        table = self.tables[kind]
        grid = sorted({v for v in char.VDS})
        vds = min(max(vds, grid[0]), grid[-1])
        upper = next(v for v in grid if v >= vds)
        lower = max(v for v in grid if v <= vds)
        figures = []
        for v in (lower, upper):
            rows = ((table["temp_c"] == 27) & (table["vds_v"] == v)
                    & (table["w_um"] == w) & (table["l_um"] == l))
            if not rows.any():
                raise SizerError(f"the {kind} table holds no sweep at W = {w:g} um, "
                                 f"L = {l:g} um, VDS = {v:g} V, 27 C")
            order = np.argsort(table["vgs_v"][rows])
            ids = table["id_a"][rows][order]
            if not ids[0] < current < ids[-1]:
                raise SizerError(f"{current:.3g} A lies outside the {kind} sweep at L = {l:g} um")
            log_id = np.log(np.maximum(ids, 1e-30))
            x = np.log(current)
            figures.append([np.interp(x, log_id, table[name][rows][order])
                            for name in ("vgs_v", "gm_s", "gds_s")])
        share = 0.0 if upper == lower else (vds - lower) / (upper - lower)
        return [(1 - share) * a + share * b for a, b in zip(*figures)]


def line_fraction(tables, sub, mirror_units, units, current, vg1, vds5, vdd):
    """Relative change of the loop current per volt of supply.

    The drain of the M2 cascode sits two pMOS gate drops below VDD and
    follows it, so the cascoded M2 passes gds2 gds2c / gm2c. The loop turns
    a relative error e of M2's current into 2 e / ln(K2/K1) of its own.
    """
    w_n, w_p = units["nmos"].w, units["pmos"].w
    vsg2 = tables.point("pmos", w_p, 10.0, 1.0, current / mirror_units)[0]
    vsg2c = tables.point("pmos", w_p, 10.0, 1.0, current / 2)[0]
    pcas = vdd - vsg2 - vsg2c
    vds2 = max(vg1 - vds5, 0.05)
    vds2c = max(pcas - vg1, 0.05)
    _, _, gds2 = tables.point("nmos", w_n, sub.l1, vds2, current / (sub.ratio * sub.m1))
    _, gm2c, gds2c = tables.point("nmos", w_n, sub.l1, vds2c, current / 2)
    gds2 *= sub.ratio * sub.m1
    gm2c, gds2c = 2 * gm2c, 2 * gds2c
    return 2.0 / math.log(sub.ratio) * gds2 * gds2c / gm2c / current


# ----------------------------------------------------------------------------
# Noise of the mirrors
# ----------------------------------------------------------------------------

def flicker_row(model, kind, l, density):
    rows = model[design_file.DEVICES[kind]]["flicker"]
    return min(rows, key=lambda r: (abs(math.log(r["l_um"] / l)),
                                    abs(math.log(r["density_a"] / density))))


def gate_noise(model, kind, w, l, current, specific, n, temp_c=27.0):
    """Gate-referred noise power of one device over the band, V^2."""
    row = flicker_row(model, kind, l, current * l / w)
    low, high = NOISE_BAND
    af = row["af"]
    band = math.log(high / low) if abs(af - 1) < 1e-9 else (high ** (1 - af) - low ** (1 - af)) / (1 - af)
    flicker = row["k_v2um2"] / (w * l) * band
    g = gm(current, specific, n, temp_c)
    thermal = 4 * BOLTZMANN * (temp_c + ekv.KELVIN) * n * GAMMA / g * (high - low)
    return flicker + thermal


def mirror_noise(model, kind, l, w_unit, stack, diode_units, copy_units, diode_current):
    """Output noise current squared of a mirror from diode to copy, A^2."""
    is_sq, n, _ = device_parameters(model, kind, "tt", l, 27.0)
    unit_specific = w_unit / (stack * l) * is_sq
    per_unit = diode_current / diode_units
    copy_current = per_unit * copy_units
    vd = gate_noise(model, kind, w_unit * diode_units, l * stack, diode_current,
                    unit_specific * diode_units, n)
    vc = gate_noise(model, kind, w_unit * copy_units, l * stack, copy_current,
                    unit_specific * copy_units, n)
    g = gm(copy_current, unit_specific * copy_units, n, 27.0)
    return g ** 2 * (vd + vc)


# ----------------------------------------------------------------------------
# Arrays of the cells
# ----------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def rows_for(kind, w, l, counts, odd, style="centroid", template=None):
    """Rows of an array, as near square as the latch-up rule allows.

    counts is a tuple of (device, m, stack). Every active unit must lie within
    LATCHUP_REACH of the array's guard ring, because the ring is the only
    tap, so the ring's shorter side bounds the array. The routing of the
    layout writer's template sets the row pitch; without a template each
    device has a drain net of its own and shares gate and source. Odd groups
    need an odd row count.
    """
    devices = [design_file.Device(name, kind, l, m, stack) for name, m, stack in counts]
    if template is None:
        topology = {name: (f"d{k}", "g", "s") for k, (name, _, _) in enumerate(counts)}
        rail, keep = "rail", set()
    else:
        topology = layout.TOPOLOGY[template]
        rail = layout.RAILS[kind]
        keep = set(layout.PORTS[template]) | set(layout.PROBES[template]) | set(layout.RAILS.values())
    shape = geometry.UnitShape(kind, w, l)
    total = sum(m * stack for _, m, stack in counts)
    best = None
    for rows in range(1, min(total, 40) + 1):
        if odd and rows % 2 == 0:
            continue
        built = geometry.build_array("estimate", kind, style, shape, devices, topology, rows,
                                     rail, keep, 0.0)
        _, _, ring_w, ring_h = built.ring
        if min(ring_w, ring_h) / 2 - geometry.RING_DIFF / 2 > LATCHUP_REACH:
            continue
        skew = abs(math.log(ring_w / ring_h))
        if best is None or skew < best[0] - 1e-9:
            best = (skew, rows)
    if best is None:
        raise SizerError(f"no row count keeps a {kind} array of {total} units within "
                         f"{LATCHUP_REACH:g} um of its guard ring")
    return best[1]


def centroid_ready(sub):
    """M1 and M2 can share one point-symmetric array only if at most one is odd."""
    return not (sub.m1 % 2 and (sub.ratio * sub.m1) % 2)


@dataclass
class CellSizes:
    name: str
    about: str
    sub: loop.Subcircuit
    mirror_units: int


def cell_table(cell, units):
    """Devices and arrays of one cell in the layout of design/nanobias.toml."""
    sub, d = cell.sub, cell.mirror_units
    devices = {
        "mp1": ("pmos", 10.0, d, 1), "mp1c": ("pmos", 10.0, 2, 1),
        "mp2": ("pmos", 10.0, d, 1), "mp2c": ("pmos", 10.0, 2, 1),
        "mp3": ("pmos", 10.0, d, 1), "mp3c": ("pmos", 10.0, 2, 1),
        "m1": ("nmos", sub.l1, sub.m1, 1), "m1c": ("nmos", sub.l1, 2, 1),
        "m2": ("nmos", sub.l1, sub.ratio * sub.m1, 1), "m2c": ("nmos", sub.l1, 2, 1),
        "m5": ("nmos", sub.l5, 1, sub.s5), "m6": ("nmos", sub.l6, 1, sub.s6),
    }
    mirror = ["mp1", "mp2", "mp3", "mp1c", "mp2c", "mp3c"]
    pair = ["m1", "m2", "m1c", "m2c"]
    arrays = {
        "mirror": ("pmos", "centroid",
                   rows_for("pmos", units["pmos"].w, 10.0, _counts(devices, mirror), False, "centroid",
                            "bmult"), mirror),
        "pair": ("nmos", "centroid",
                 rows_for("nmos", units["nmos"].w, sub.l1, _counts(devices, pair),
                          bool(sub.m1 % 2 or (sub.ratio * sub.m1) % 2), "centroid", "bmult"), pair),
        "triode": ("nmos", "chain",
                   rows_for("nmos", units["nmos"].w, sub.l5, (("m5", 1, sub.s5),), False, "chain", "bmult"),
                   ["m5"]),
        "bias": ("nmos", "chain",
                 rows_for("nmos", units["nmos"].w, sub.l6, (("m6", 1, sub.s6),), False, "chain", "bmult"),
                 ["m6"]),
    }
    return devices, arrays


def _counts(devices, names):
    return tuple((name, devices[name][2], devices[name][3]) for name in names)


def design_cells(cells, units):
    """design.Cell objects for the layout writer, without a file."""
    out = {}
    for cell in cells:
        devices, arrays = cell_table(cell, units)
        out[cell.name] = design_file.Cell(
            cell.name, "bmult", cell.about,
            {n: design_file.Device(n, t, l, m, s) for n, (t, l, m, s) in devices.items()},
            {n: design_file.Array(n, t, st, r, list(ds)) for n, (t, st, r, ds) in arrays.items()})
    return out


def array_area(kind, w, l, counts, rows, style="centroid"):
    """Area inside the outer edge of a bordered, ringed array, um^2."""
    devices = [design_file.Device(name, kind, l, count, 1) for name, count in counts.items()]
    topology = {name: (f"d{k}", "g", "s") for k, name in enumerate(counts)}
    built = geometry.build_array("estimate", kind, style, geometry.UnitShape(kind, w, l), devices,
                                 topology, rows, "rail", set(), 0.0)
    x1, y1, x2, y2 = geometry.ring_outer(built)
    return (x2 - x1) * (y2 - y1)


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

PREDICTIONS = ("i_a_na", "i_b_na", "weight_a", "weight_b", "gain_g", "i_core_na", "output_ratio",
               "tc_a_ppm", "tc_b_ppm", "tc_ppm_tt", "tc_ppm_ss", "tc_ppm_ff", "tc_ppm_sf",
               "tc_ppm_fs", "gm_m1_us", "gm_m2_us", "line_pct_v", "inoise_na", "isupply_ua",
               "area_um2")


@dataclass
class Result:
    targets: Targets
    units: dict
    cells: list
    core: dict
    prediction: dict
    trim: trim.Trim
    best: list


def show(source, pairs, subs, i27, say=print):
    say(f"size: five best pairs from {source}, box TC in ppm/C at each corner with the weighting of tt")
    say("    " + PAIR_HEADER)
    for number, pair in enumerate(pairs[:5], 1):
        say("    " + pair_row(number, subs[pair.a], subs[pair.b], pair, i27[pair.a], i27[pair.b]))
    if not pairs:
        say("    none")


def pair_row(number, sub_a, sub_b, pair, i_a, i_b):
    corners = " ".join(f"{pair.tc[c]:6.0f}" for c in CORNERS)
    return (f"{number:>2}  {sub_a.label:<32} {sub_b.label:<32} {i_a * 1e9:6.2f} {i_b * 1e9:6.2f} "
            f"{pair.gain:5.2f} {corners} {pair.worst:6.0f} {pair.isupply_ua:5.3f}")


PAIR_HEADER = (f"{'':>2}  {'A':<32} {'B':<32} {'I_A':>6} {'I_B':>6} {'G':>5} "
               + " ".join(f"{c:>6}" for c in CORNERS) + f" {'worst':>6} {'I_DD':>5}")


def size(model_path, targets_path, build, say=print):
    targets = load_targets(targets_path)
    model = load_model(model_path)
    ratio = targets.output_na / targets.core_na
    if abs(ratio - round(ratio)) > 1e-9:
        raise SizerError(f"{targets.path}: output_na / core_na = {ratio:g} is not a whole number of units")
    ratio = int(round(ratio))
    units = {kind: design_file.Unit(kind, device, float(model[device]["w_um"]))
             for kind, device in design_file.DEVICES.items()}
    w = units["nmos"].w
    temps = np.asarray(targets.temps_c)
    k = _index27(temps)

    # every subcircuit at every corner
    subs = [s for s in grid(targets) if centroid_ready(s)]
    currents, ok = solve_all(model, targets, subs, w, say)
    i27 = currents[0][:, k]
    low, high = (1e-9 * x for x in targets.current_na)
    usable = ok & (i27 >= low) & (i27 <= high)
    say(f"size: {int(usable.sum())} of {len(subs)} subcircuits keep the working state at every "
        f"corner with {targets.current_na[0]:g} to {targets.current_na[1]:g} nA at tt")

    # every pair in the model, then the same ranking on ngspice currents
    pairs = rank_pairs(currents, usable, targets, say)
    show("the model", pairs, subs, i27, say)
    simulated, passed = screen_all(subs, usable, model, targets, units, build, say)
    say(f"size: {int(passed.sum())} of {int(usable.sum())} keep the working state and the "
        "current window in ngspice")
    tc_model = box_tc(currents[0][passed], temps)
    tc_sim = box_tc(simulated[0][passed], temps)
    say(f"size: box TC at tt of those {int(passed.sum())}: {tc_model.min():.0f} to {tc_model.max():.0f} ppm/C "
        f"in the model, {tc_sim.min():.0f} to {tc_sim.max():.0f} ppm/C in ngspice")
    ranked = rank_pairs(simulated, passed, targets, say)
    if not ranked:
        raise SizerError(f"no pair meets G <= {targets.gain_max:g} and {targets.isupply_ua:g} uA "
                         f"in ngspice; see [core] and [budget] of {targets.path}")
    show("ngspice", ranked, subs, simulated[0][:, k], say)
    best = ranked[0]
    sub_a, sub_b = subs[best.a], subs[best.b]
    say(f"size: model against ngspice at tt for the chosen pair: I_A {i27[best.a] * 1e9:.2f} and "
        f"{simulated[0][best.a, k] * 1e9:.2f} nA, TC_A {box_tc(currents[0][best.a], temps):.0f} and "
        f"{box_tc(simulated[0][best.a], temps):.0f} ppm/C, I_B {i27[best.b] * 1e9:.2f} and "
        f"{simulated[0][best.b, k] * 1e9:.2f} nA, TC_B {box_tc(currents[0][best.b], temps):.0f} and "
        f"{box_tc(simulated[0][best.b], temps):.0f} ppm/C")

    # whole units, each choice re-solved in ngspice, the least box TC kept
    core = targets.core_na * 1e-9
    sim_a, sim_b = simulated[0][best.a], simulated[0][best.b]
    ideal_a = best.gain * core / sim_a[k]
    ideal_b = (best.gain - 1.0) * core / sim_b[k]
    even_min = targets.units_min + targets.units_min % 2
    simulated_cache = {}

    def simulated_a(sub):
        # one cell at tt, seeded by the model; the mirror units leave the current alone
        if sub not in simulated_cache:
            simulated_cache[sub] = None
            solutions = {"tt": loop.solve(model, "tt", [sub], temps, w)}
            if solutions["tt"].ok.all():
                cell = CellSizes(f"resolve_k{sub.ratio}", sub.label, sub, even_min)
                found = screen.screen([cell], solutions, model, units, targets.vdd, temps,
                                      Path(build) / "size" / "resolve", 1, say, corners=("tt",))
                result = screened(*(np.repeat(found[j][:, 0], len(CORNERS), axis=0) for j in range(3)),
                                  sub.ratio, temps, targets, window=False)
                if result["ok"]:
                    simulated_cache[sub] = found[0][0, 0]
        return simulated_cache[sub]

    chosen = None
    for mirror, n_a, n_b in whole_units(ideal_a, ideal_b, even_min, targets.units_max, targets.copy_max):
        weight_a, weight_b = n_a / mirror, n_b / mirror
        residual_a = (weight_a - ideal_a) / ideal_a
        residual_b = (weight_b - ideal_b) / ideal_b
        rounded = weight_a * sim_a - weight_b * sim_b
        line = (f"size: weights {n_a}/{mirror} and {n_b}/{mirror} for {ideal_a:.4f} and {ideal_b:.4f}, "
                f"rounding residual x G {100 * best.gain * residual_a:+.2f} % (A) and "
                f"{100 * best.gain * residual_b:+.2f} % (B), box TC at tt {abs(box_tc(rounded, temps)):.0f} ppm/C")
        try:
            found = resolve(simulated_a, targets, sub_a, sub_b, weight_a, weight_b)
        except SizerError as error:
            say(f"{line}; {error}")
            continue
        say(f"{line}, {found[2]:.0f} ppm/C after the re-solve with M5 of {found[0].l5:g} and {found[1].l5:g} um")
        if chosen is None or found[2] < chosen[0] - 1e-9:
            chosen = (found[2], mirror, n_a, n_b, found[0], found[1])
    if chosen is None:
        raise SizerError("no whole-unit weighting keeps the core current after the re-solve")
    _, mirror, n_a, n_b, sub_a, sub_b = chosen
    weight_a, weight_b = n_a / mirror, n_b / mirror
    final_sim = screen.screen(
        [CellSizes("final_a", "", sub_a, mirror), CellSizes("final_b", "", sub_b, mirror)],
        {c: loop.solve(model, c, [sub_a, sub_b], temps, w) for c in CORNERS}, model, units,
        targets.vdd, temps, Path(build) / "size" / "final", len(os.sched_getaffinity(0)), say)[0]
    sim_out = weight_a * final_sim[:, 0] - weight_b * final_sim[:, 1]
    say(f"size: after the re-solve M5 is {sub_a.s5} x {sub_a.l5:g} um in A and {sub_b.s5} x "
        f"{sub_b.l5:g} um in B; in ngspice the core is "
        f"{sim_out[0, k] * 1e9:.2f} nA ({100 * (sim_out[0, k] / core - 1):+.2f} % from "
        f"{targets.core_na:g} nA) with box TCs of "
        + ", ".join(f"{abs(box_tc(sim_out[c], temps)):.0f}" for c in range(len(CORNERS)))
        + f" ppm/C at {', '.join(CORNERS)}")

    # simulation trim of the weights and the output ratio
    try:
        trimmed = trim.choose(final_sim[:, 0], final_sim[:, 1], temps, mirror, targets.output_na * 1e-9,
                              trim.candidates(mirror, targets.units_min, targets.copy_max))
    except trim.TrimError as error:
        raise SizerError(f"trim: {error}") from None
    say(f"size: trim in ngspice gives {trimmed.alpha_units}/{mirror} and {trimmed.beta_units}/{mirror} "
        f"with an output ratio of {trimmed.output_ratio}, {trimmed.i_out_na:.2f} nA out at tt, and box TCs of "
        + ", ".join(f"{trimmed.tc_ppm[c]:.0f}" for c in CORNERS) + f" ppm/C at {', '.join(CORNERS)}")

    # the model's figures of the chosen cells and weights
    figures, tt = model_figures(model, sub_a, sub_b, weight_a, weight_b, temps, w)
    i_a, i_b = tt.current[0], tt.current[1]
    gain = figures["gain_g"]
    output_core = trimmed.i_core_na * 1e-9

    # output stage at the trimmed core current
    output = output_stage(model, units, targets, output_core, trimmed.output_ratio)

    # predictions
    cells = [CellSizes("bmult_a", "beta-multiplier A, larger K2/K1", sub_a, mirror),
             CellSizes("bmult_b", "beta-multiplier B, smaller K2/K1", sub_b, mirror)]
    if sub_a.ratio <= sub_b.ratio:
        cells[0].about, cells[1].about = ("beta-multiplier A, the flatter current",
                                          "beta-multiplier B, the steeper current")
    is_sq, n1, _ = device_parameters(model, "nmos", "tt", sub_a.l1, 27.0)
    specific1 = sub_a.m1 * w / sub_a.l1 * is_sq
    tables = Tables(build)
    line = []
    for index, cell in enumerate(cells):
        line.append(line_fraction(tables, cell.sub, mirror, units, tt.current[index][k],
                                  tt.vg1[index][k], tt.vds5[index][k], targets.vdd))
    alpha, beta = trimmed.alpha_units, trimmed.beta_units
    noise = (trimmed.output_ratio ** 2
             * (mirror_noise(model, "pmos", 10.0, units["pmos"].w, 1, mirror, alpha, i_a[k])
                + mirror_noise(model, "pmos", 10.0, units["pmos"].w, 1, mirror, beta, i_b[k]))
             + mirror_noise(model, "pmos", 10.0, units["pmos"].w, output["pmos_stack"], 1,
                            trimmed.output_ratio, output_core))
    prediction = {
        **figures,
        "weight_a": weight_a,
        "weight_b": weight_b,
        "output_ratio": float(trimmed.output_ratio),
        "gm_m1_us": float(gm(i_a[k], specific1, n1, 27.0)) * 1e6,
        "gm_m2_us": float(gm(i_a[k], specific1 * sub_a.ratio, n1, 27.0)) * 1e6,
        "line_pct_v": 100 * (gain * line[0] + (gain - 1) * line[1]),
        "inoise_na": math.sqrt(noise) * 1e9,
        "isupply_ua": float(supply_ua(targets, i_a[k], i_b[k], gain)),
        "area_um2": area(cells, units, output, alpha, beta),
    }
    core_table = {"mirror_units": mirror, "alpha_units": trimmed.alpha_units,
                  "beta_units": trimmed.beta_units, **output}
    return Result(targets, units, cells, core_table, prediction, trimmed,
                  [(subs[p.a], subs[p.b], p, i27[p.a], i27[p.b]) for p in pairs[:5]])


def model_figures(model, sub_a, sub_b, weight_a, weight_b, temps_c, w):
    """The model's currents, gain and TCs of a weighted pair: a dict of the
    predictions' names, and the loop solution at tt."""
    temps = np.asarray(temps_c, dtype=float)
    k = _index27(temps)
    found = {}
    for corner in CORNERS:
        solution = loop.Batch(model, corner, [sub_a, sub_b], temps, w).solve()
        if not solution.ok.all():
            raise SizerError(f"the model leaves the working state of the chosen pair at {corner}")
        found[corner] = solution
    tt = found["tt"]
    i_a, i_b = tt.current[0], tt.current[1]
    out = {c: weight_a * found[c].current[0] - weight_b * found[c].current[1] for c in CORNERS}
    i_core = out["tt"][k]
    if i_core <= 0:
        raise SizerError(f"the model puts the core current of the chosen weights at {i_core * 1e9:.2f} nA")
    figures = {
        "i_a_na": float(i_a[k]) * 1e9,
        "i_b_na": float(i_b[k]) * 1e9,
        "gain_g": float(weight_a * i_a[k] / i_core),
        "i_core_na": float(i_core) * 1e9,
        "tc_a_ppm": float(box_tc(i_a, temps)),
        "tc_b_ppm": float(box_tc(i_b, temps)),
        **{f"tc_ppm_{c}": float(abs(box_tc(out[c], temps))) for c in CORNERS},
    }
    return figures, tt


def screen_all(subs, usable, model, targets, units, build, say=print):
    """ngspice currents of every usable subcircuit at every corner, shape
    (corners, subcircuits, temps), nan where not screened, and the flags of
    those that keep the working state and the current window."""
    temps = np.asarray(targets.temps_c)
    index = np.flatnonzero(usable)
    cells = [CellSizes(f"screen{k}", subs[k].label, subs[k], targets.units_min) for k in index]
    picked = [subs[k] for k in index]
    solutions = {c: loop.solve(model, c, picked, temps, units["nmos"].w) for c in CORNERS}
    found = screen.screen(cells, solutions, model, units, targets.vdd, temps,
                          Path(build) / "size" / "screen", len(os.sched_getaffinity(0)), say)
    current = np.full((len(CORNERS), len(subs), len(temps)), np.nan)
    passed = np.zeros(len(subs), dtype=bool)
    for j, k in enumerate(index):
        result = screened(found[0][:, j], found[1][:, j], found[2][:, j], subs[k].ratio, temps, targets)
        current[:, k] = found[0][:, j]
        passed[k] = result["ok"]
    return current, passed


def screened(current, vds5, vg5, ratio, temps, targets, window=True):
    """Working state and box TCs of one screened subcircuit at every corner,
    with the search's current window at tt unless window is False."""
    ut = ekv.thermal_voltage(temps)[None, :]
    factor = vds5 / (ut * math.log(ratio))
    k = _index27(temps)
    ok = (np.isfinite(current).all() and current.min() > 1e-9
          and factor.min() > loop.VDS5_WINDOW[0] and factor.max() < loop.VDS5_WINDOW[1]
          and vg5.max() < targets.vdd_min - loop.G5_HEADROOM
          and (not window or targets.current_na[0] <= current[0, k] * 1e9 <= targets.current_na[1]))
    tc = box_tc(current, temps) if np.isfinite(current).all() else np.full(len(CORNERS), np.nan)
    return {"ok": bool(ok), "tc": tc, "i27": current[0, k]}


def output_stage(model, units, targets, i_core, ratio):
    """Diode of one unit and copies of ratio units in each type, at gm/ID of
    at most gm_id_max, L of 10 um and as many units in series as needed."""
    sizes = {"output_ratio": ratio}
    for kind in ("pmos", "nmos"):
        is_sq, n, _ = device_parameters(model, kind, "tt", 10.0, 27.0)
        unit_specific = units[kind].w / 10.0 * is_sq
        stack = mirror_stack(i_core, unit_specific, n, targets.gm_id_max)
        sizes[f"{kind}_stack"] = stack
        sizes[f"{kind}_gm_id"] = round(float(gm_per_id(i_core, unit_specific / stack, n, 27.0)), 3)
    return sizes


def area(cells, units, output, n_a, n_b):
    """Both cells as the layout writer draws them, and an estimate of the
    core's arrays with the same array geometry; routing between the core's
    arrays is not counted."""
    total = 0.0
    for name, cell in design_cells(cells, units).items():
        x1, y1, x2, y2 = layout.build(cell, units).bbox
        total += (x2 - x1) * (y2 - y1)
    w_p, w_n = units["pmos"].w, units["nmos"].w
    ratio = output["output_ratio"]
    copies = {"alpha": n_a, "beta": n_b, "alpha_c": n_a, "beta_c": n_b}
    total += array_area("pmos", w_p, 10.0, copies,
                        rows_for("pmos", w_p, 10.0, tuple((n, c, 1) for n, c in copies.items()), False, "chain"),
                        "chain")
    for kind, w in (("pmos", w_p), ("nmos", w_n)):
        stack = output[f"{kind}_stack"]
        counts = {"diode": stack, "copy": ratio * stack, "cascode": ratio}
        total += array_area(kind, w, 10.0, counts,
                            rows_for(kind, w, 10.0, tuple((n, c, 1) for n, c in counts.items()), False, "chain"),
                            "chain")
    return total


# ----------------------------------------------------------------------------
# Design file
# ----------------------------------------------------------------------------

def _rule(title):
    return ["# " + "-" * 76, f"# {title}", "# " + "-" * 76, ""]


def _decimal(value):
    """A length or width with its decimal point, as a user writes it."""
    return repr(round(float(value), 4))


def _device_line(name, kind, l, m, stack=1):
    fields = f'type = "{kind}", l = {_decimal(l)}, m = {m}'
    if stack > 1:
        fields += f", stack = {stack}"
    return f"{name:<10} = {{ {fields} }}"


def _figure(value):
    return f"{value:.4g}"


def format_design(result):
    lines = ["# " + "=" * 76,
             "# nanobias.toml   device sizes of the nanobias cells",
             "# " + "=" * 76,
             "# Generated by `make size` (python -m truebias.cli size) from",
             "# design/targets.toml and model/ekv_fit.toml. Do not edit.", "",
             f'kit = "{design_file.KIT}"', ""]
    lines += _rule("Units")
    for kind, unit in result.units.items():
        lines += [f"[unit.{kind}]", f'device = "{unit.model}"', f"w      = {_decimal(unit.w)}", ""]
    for cell in result.cells:
        devices, arrays = cell_table(cell, result.units)
        lines += _rule(cell.name)
        lines += [f"[cell.{cell.name}]", 'template = "bmult"', f'about    = "{cell.about}"', "",
                  f"[cell.{cell.name}.device]"]
        lines += [_device_line(name, *spec) for name, spec in devices.items()]
        lines.append("")
        for name, (kind, style, rows, members) in arrays.items():
            listed = ", ".join(f'"{m}"' for m in members)
            lines += [f"[cell.{cell.name}.array.{name}]", f'type    = "{kind}"', f'style   = "{style}"',
                      f"rows    = {rows}", f"devices = [{listed}]", ""]
    core = result.core
    ratio = core["output_ratio"]
    lines += _rule("Core")
    lines += ["# Subtraction and output stage, drawn in a later release. The weights",
              "# are copies of each cell's pMOS mirror of mirror_units units, as the",
              "# trim below chose them.", "",
              "[core]",
              f"mirror_units = {core['mirror_units']}",
              f"alpha_units  = {core['alpha_units']}",
              f"beta_units   = {core['beta_units']}",
              f"output_ratio = {ratio}", "",
              "[core.device]",
              _device_line("alpha", "pmos", 10.0, core["alpha_units"]),
              _device_line("alphac", "pmos", 10.0, core["alpha_units"]),
              _device_line("beta", "pmos", 10.0, core["beta_units"]),
              _device_line("betac", "pmos", 10.0, core["beta_units"]),
              _device_line("outp_diode", "pmos", 10.0, 1, core["pmos_stack"]),
              _device_line("outp", "pmos", 10.0, ratio, core["pmos_stack"]),
              _device_line("outpc", "pmos", 10.0, ratio),
              _device_line("outn_diode", "nmos", 10.0, 1, core["nmos_stack"]),
              _device_line("outn", "nmos", 10.0, ratio, core["nmos_stack"]),
              _device_line("outnc", "nmos", 10.0, ratio), ""]
    lines += _rule("Predictions")
    lines += ["# Appendix C model at tt, 27 C and 3.3 V unless named. TCs are box",
              "# TCs from -20 C to 80 C, the weighted ones with weight_a and weight_b,",
              "# the weights of the whole-unit step before the trim. output_ratio is",
              "# the trimmed one that [core] builds.", "",
              "[prediction]"]
    lines += [f"{name:<12} = {_figure(result.prediction[name])}" for name in PREDICTIONS]
    tr = result.trim
    lines += ["", *_rule("Trim"),
              "# ngspice sweeps of the rendered cells at every corner, with the whole",
              "# units of least worst-corner box TC and the output at output_na at tt.", "",
              "[trim]",
              f"{'mirror_units':<12} = {tr.mirror_units}",
              f"{'alpha_units':<12} = {tr.alpha_units}",
              f"{'beta_units':<12} = {tr.beta_units}",
              f"{'output_ratio':<12} = {tr.output_ratio}",
              f"{'weight_a':<12} = {_figure(tr.weight_a)}",
              f"{'weight_b':<12} = {_figure(tr.weight_b)}",
              f"{'i_core_na':<12} = {_figure(tr.i_core_na)}",
              f"{'i_out_na':<12} = {_figure(tr.i_out_na)}"]
    lines += [f"{'tc_ppm_' + c:<12} = {_figure(tr.tc_ppm[c])}" for c in CORNERS]
    return "\n".join(lines) + "\n"


def report(result, say=print):
    for name in PREDICTIONS:
        say(f"{name} = {_figure(result.prediction[name])}")


def main(model_path, targets_path, build, out, say=print):
    result = size(model_path, targets_path, build, say)
    report(result, say)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(format_design(result))
    say(f"size: wrote {out}")
    return out
