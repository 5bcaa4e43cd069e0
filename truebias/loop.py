# ============================================================================
# loop.py   beta-multiplier loop solved with the fitted model
# ============================================================================
# Voltages are referred to the bulk (VSS), as in Appendix C. The pinch-off
# voltage of a saturated device follows from its current as U_T Finv(I / I_S),
# with F the charge-sheet join of ekv.shape. M1 and M2 take the fit rows of
# each temperature, and M5 and M6 the strong-inversion law with its slope
# factor on the pinch-off voltage.

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import elementwise

from . import ekv

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# working-state window, as in benches/bmult_temp.sp
VDS5_WINDOW = (1.0, 2.0)
G5_HEADROOM = 1.0
VDD_MIN = 3.0

# log grid on which the working state is bracketed
CURRENT_GRID = np.logspace(-12, -5, 141)


class LoopError(Exception):
    pass


# ----------------------------------------------------------------------------
# Model parameters at any temperature and length
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Arrays:
    is_per_square: np.ndarray
    n: np.ndarray
    vt0: np.ndarray


def _rows(model, device, corner):
    if device not in model:
        raise LoopError(f"the model file has no device {device}")
    fits = [row for row in model[device]["fit"] if row["corner"] == corner]
    laws = [row for row in model[device]["temperature"] if row["corner"] == corner]
    if not fits or not laws:
        raise LoopError(f"the model file has no corner {corner} for {device}")
    return fits, laws


def _bracket(lengths, l, device):
    lengths = sorted(lengths)
    if not lengths or not lengths[0] <= l <= lengths[-1]:
        raise LoopError(f"L = {l:g} um lies outside the fitted lengths {lengths} um of {device}")
    upper = next(x for x in lengths if x >= l)
    lower = max(x for x in lengths if x <= l)
    weight = 0.0 if upper == lower else (1 / l - 1 / lower) / (1 / upper - 1 / lower)
    return lower, upper, weight


def _blend(a, b, weight, log=False):
    if log:
        return math.exp((1 - weight) * math.log(a) + weight * math.log(b))
    return (1 - weight) * a + weight * b


def _at_length(model, device, corner, l):
    """Fit rows of the weak-inversion window by temperature at length l.

    Between two fitted lengths each figure is interpolated linearly in 1/L,
    with the per-square current in its logarithm.
    """
    fits, _ = _rows(model, device, corner)
    lower, upper, weight = _bracket({row["l_um"] for row in fits}, l, device)
    temps = sorted({row["temp_c"] for row in fits if row["l_um"] == lower})
    by_temp = {}
    for temp_c in temps:
        pick = {row["l_um"]: row for row in fits if row["temp_c"] == temp_c}
        if lower not in pick or upper not in pick:
            raise LoopError(f"the model file misses {device} {corner} at {temp_c} C")
        a, b = pick[lower], pick[upper]
        by_temp[temp_c] = (_blend(a["is_per_square"], b["is_per_square"], weight, log=True),
                           _blend(a["n"], b["n"], weight), _blend(a["vt0"], b["vt0"], weight))
    return by_temp


def parameters(model, device, corner, l, temps_c):
    """Weak-inversion figures at each temperature, interpolated between the
    fitted temperatures, I_S per square in its logarithm."""
    by_temp = _at_length(model, device, corner, l)
    known = sorted(by_temp)
    temps_c = np.asarray(temps_c, dtype=float)
    if len(known) < 2 or temps_c.min() < known[0] or temps_c.max() > known[-1]:
        raise LoopError(f"the model file fits {device} {corner} at {known} C, which does not "
                        f"span {temps_c.min():g} to {temps_c.max():g} C")
    column = {name: [by_temp[t][k] for t in known] for k, name in enumerate(("is", "n", "vt0"))}
    # I_S per square on a power of T through the fitted temperatures
    power = np.polyfit(np.log(np.asarray(known) + ekv.KELVIN), np.log(column["is"]), 1)
    return Arrays(np.exp(np.polyval(power, np.log(temps_c + ekv.KELVIN))),
                  np.interp(temps_c, known, column["n"]), np.interp(temps_c, known, column["vt0"]))


def law(model, device, corner, l):
    """Strong-inversion law at length l, interpolated as the fit rows are."""
    _, laws = _rows(model, device, corner)
    lower, upper, weight = _bracket({row["l_um"] for row in laws}, l, device)
    pick = {row["l_um"]: row for row in laws}
    a, b = ekv.law_of_row(pick[lower]), ekv.law_of_row(pick[upper])
    return ekv.Law(*(_blend(getattr(a, name), getattr(b, name), weight, log=name == "is_per_square")
                     for name in ekv.LAW_FIELDS))


# ----------------------------------------------------------------------------
# Model form
# ----------------------------------------------------------------------------

shape = ekv.shape
shape_inverse = ekv.shape_inverse


# ----------------------------------------------------------------------------
# Subcircuit
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Subcircuit:
    """Sizes of one beta-multiplier in nMOS units of width w.

    M1 is m1 units in parallel and M2 ratio times as many, both of length
    l1. M5 and M6 are one unit wide, series stacks of s5 and s6 units of
    lengths l5 and l6.
    """
    ratio: int
    m1: int
    l1: float
    s5: int
    l5: float
    s6: int
    l6: float

    @property
    def label(self):
        return (f"K={self.ratio} M1={self.m1}x{self.l1:g} M5={self.s5}x{self.l5:g} "
                f"M6={self.s6}x{self.l6:g}")


@dataclass
class Solution:
    """Working state of a batch of subcircuits over a temperature grid.

    Arrays have the shape (subcircuits, temperatures); a point without a
    working state holds nan and ok is False.
    """
    temps_c: np.ndarray
    current: np.ndarray
    vds5: np.ndarray
    vg5: np.ndarray
    vg1: np.ndarray
    ok: np.ndarray
    reason: np.ndarray


class Batch:
    """Subcircuits evaluated together at one corner."""

    def __init__(self, model, corner, subcircuits, temps_c, w):
        self.subcircuits = list(subcircuits)
        self.temps_c = np.asarray(temps_c, dtype=float)
        self.ut = ekv.thermal_voltage(self.temps_c)[None, :]
        cache = {}

        def stacked(l):
            if l not in cache:
                cache[l] = parameters(model, NMOS, corner, l, self.temps_c)
            return cache[l]

        def gather(length, factor):
            p = [stacked(length(s)) for s in self.subcircuits]
            is_sq = np.array([x.is_per_square for x in p]) * np.array([factor(s) for s in self.subcircuits])[:, None]
            return is_sq, np.array([x.n for x in p]), np.array([x.vt0 for x in p])

        laws = {}

        def strong(length, factor):
            for s in self.subcircuits:
                if length(s) not in laws:
                    laws[length(s)] = law(model, NMOS, corner, length(s))
            at = [(laws[length(s)],) + laws[length(s)].at(self.temps_c) for s in self.subcircuits]
            is_sq = np.array([x[1] for x in at]) * np.array([factor(s) for s in self.subcircuits])[:, None]
            phi = np.array([x[0].phi_v for x in at])[:, None] * np.ones_like(is_sq)
            return is_sq, np.array([x[2] for x in at]), np.array([x[3] for x in at]), phi

        # M1 and M2 work in moderate inversion, M5 and M6 in strong inversion;
        # a series stack is one device of the summed length
        self.is1, self.n1, self.vt1 = gather(lambda s: s.l1, lambda s: s.m1 * w / s.l1)
        self.is2 = self.is1 * np.array([s.ratio for s in self.subcircuits])[:, None]
        self.is5, self.n5, self.vt5, self.phi5 = strong(lambda s: s.l5, lambda s: w / (s.s5 * s.l5))
        self.is6, self.n6, self.vt6, self.phi6 = strong(lambda s: s.l6, lambda s: w / (s.s6 * s.l6))
        self.ratio = np.array([s.ratio for s in self.subcircuits], dtype=float)[:, None]
        self.shift12 = np.zeros_like(self.is1)

    def offset(self, dvt1=0.0, dvt2=0.0, dvt5=0.0, dvt6=0.0, b1=0.0, b2=0.0, b5=0.0, b6=0.0,
               e1=0.0, e6=0.0):
        """Apply device offsets: threshold shifts dvt in V, current-factor
        errors b as fractions, and the mirror's errors e1 and e6 of the
        currents into M1 and M6 against that of M2, as fractions. Each may be
        a number, a row of subcircuits (shape (n, 1)) or a full array."""
        self.is1 = self.is1 * (1.0 + b1) / (1.0 + e1)
        self.is2 = self.is2 * (1.0 + b2)
        self.is5 = self.is5 * (1.0 + b5)
        self.is6 = self.is6 * (1.0 + b6) / (1.0 + e6)
        self.vt1 = self.vt1 + dvt1
        self.vt5 = self.vt5 + dvt5
        self.vt6 = self.vt6 + dvt6
        # M1 and M2 share their gate, so M2's pinch-off moves by the difference
        self.shift12 = self.shift12 + (np.asarray(dvt1) - np.asarray(dvt2)) / self.n1
        return self

    def arguments(self):
        """Per-point figures, broadcast to one shape, in the order of _voltages."""
        names = ("ut", "is1", "is2", "is5", "is6", "n1", "n5", "n6", "vt1", "vt5", "vt6", "phi5", "phi6",
                 "shift12")
        shape_ = self.is1.shape
        return tuple(np.broadcast_to(getattr(self, name), shape_).copy() for name in names)

    def voltages(self, current):
        return _voltages(current, *self.arguments())

    def gain(self, current):
        return _gain(current, *self.arguments())

    def m5_drop(self, current):
        """V_DS that M5 needs to pass current with its gate on M6; nan where
        M5 saturates below it."""
        args = self.arguments()
        ut, is5, vt5, phi5 = args[0], args[3], args[9], args[11]
        n5 = args[6]
        _, vg5, _ = _voltages(current, *args)
        vp5 = ekv.pinch_off(vg5 - vt5, n5, phi5)
        rest = shape(vp5 / ut) - current / is5
        return np.where(rest > 0, vp5 - ut * shape_inverse(np.maximum(rest, 1e-300)), np.nan)

    def solve(self):
        shape_ = self.is1.shape
        grid = CURRENT_GRID[None, None, :] * np.ones(shape_ + (1,))
        args = self.arguments()
        gains = np.stack([_gain(grid[..., k], *args) for k in range(len(CURRENT_GRID))], axis=-1)

        # first fall through zero from the low end of the grid
        falls = (gains[..., :-1] > 0) & (gains[..., 1:] <= 0)
        found = falls.any(axis=-1)
        index = np.argmax(falls, axis=-1)
        low = np.where(found, CURRENT_GRID[index], CURRENT_GRID[0])
        high = np.where(found, CURRENT_GRID[np.minimum(index + 1, len(CURRENT_GRID) - 1)], CURRENT_GRID[1])

        # roots in log current, so one tolerance suits every decade
        def residual(log_i, *point):
            return _gain(np.exp(log_i), *point)

        result = elementwise.find_root(residual, (np.log(low), np.log(high)), args=args,
                                       tolerances={"xatol": 1e-12, "xrtol": 1e-12})
        current = np.where(found & result.success, np.exp(result.x), np.nan)

        vds5, vg5, vg1 = self.voltages(np.where(np.isfinite(current), current, 1e-9))
        ideal = self.ut * np.log(self.ratio)
        factor = vds5 / ideal
        # a figure on a limit is refused, as gt and lt refuse it in the bench
        reason = np.full(shape_, "", dtype=object)
        reason[(factor <= VDS5_WINDOW[0]) | (factor >= VDS5_WINDOW[1])] = "V_DS5 outside 1 to 2 U_T ln(K2/K1)"
        reason[vg5 >= VDD_MIN - G5_HEADROOM] = "gate of M6 less than 1 V below VDD"
        reason[~np.isfinite(current)] = "no working state"
        ok = reason == ""
        nan = np.nan
        return Solution(self.temps_c, np.where(ok, current, nan), np.where(ok, vds5, nan),
                        np.where(ok, vg5, nan), np.where(ok, vg1, nan), ok, reason)


def _voltages(current, ut, is1, is2, is5, is6, n1, n5, n6, vt1, vt5, vt6, phi5, phi6, shift12=0.0):
    vp1 = ut * shape_inverse(current / is1)
    vds5 = vp1 + shift12 - ut * shape_inverse(current / is2)
    vg5 = vt6 + ekv.gate_overdrive(ut * shape_inverse(current / is6), n6, phi6)
    vg1 = vt1 + n1 * vp1
    return vds5, vg5, vg1


def _gain(current, ut, is1, is2, is5, is6, n1, n5, n6, vt1, vt5, vt6, phi5, phi6, shift12=0.0):
    """I5 / I - 1, positive between the zero state and the working state."""
    vds5, vg5, _ = _voltages(current, ut, is1, is2, is5, is6, n1, n5, n6, vt1, vt5, vt6, phi5, phi6,
                             shift12)
    vp5 = ekv.pinch_off(vg5 - vt5, n5, phi5)
    return is5 * (shape(vp5 / ut) - shape((vp5 - vds5) / ut)) / current - 1.0


def solve(model, corner, subcircuits, temps_c, w):
    return Batch(model, corner, subcircuits, temps_c, w).solve()
