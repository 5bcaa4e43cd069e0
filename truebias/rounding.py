# ============================================================================
# rounding.py   whole units and the re-solve of M5
# ============================================================================

from dataclasses import replace

import numpy as np

from . import design as design_file
from .weighting import SizerError, box_tc, index27

# re-solve: core current after rounding, and the grid of M5 unit lengths
CORE_TOLERANCE = 0.02
LENGTH_STEP = 0.01
RESOLVE_STEPS = 8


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
    k = index27(temps)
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
