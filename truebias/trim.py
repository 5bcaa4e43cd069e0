# ============================================================================
# trim.py   whole-unit weights from the simulated cells
# ============================================================================

import itertools
from dataclasses import dataclass

import numpy as np

from .weighting import CORNERS, box_tc

# output at 27 C and tt within this fraction of output_na
OUTPUT_TOLERANCE = 0.02
RATIOS = range(1, 11)


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class Trim:
    mirror_units: int
    alpha_units: int
    beta_units: int
    output_ratio: int
    tc_ppm: dict
    worst: float
    i_core_na: float
    i_out_na: float

    @property
    def weight_a(self):
        return self.alpha_units / self.mirror_units

    @property
    def weight_b(self):
        return self.beta_units / self.mirror_units


def candidates(mirror, units_min, copy_max, ratios=RATIOS):
    """Every (alpha units, beta units, output ratio) of the search."""
    copies = range(units_min, copy_max + 1)
    return list(itertools.product(copies, copies, ratios))


def choose(current_a, current_b, temps_c, mirror, output_na, choices):
    """The weighting of least worst-corner box TC with the output at
    output_na at tt and 27 C.

    current_a and current_b have the shape (corners, temps) in CORNERS order.
    choices are (alpha units, beta units, output ratio); ties go to the
    fewest units, then to the first given.
    """
    temps_c = np.asarray(temps_c, dtype=float)
    current_a = np.asarray(current_a, dtype=float)
    current_b = np.asarray(current_b, dtype=float)
    if current_a.shape != (len(CORNERS), len(temps_c)) or current_b.shape != current_a.shape:
        raise TrimError(f"currents of shape {current_a.shape} and {current_b.shape}, "
                        f"expected ({len(CORNERS)}, {len(temps_c)})")
    if not (np.isfinite(current_a).all() and np.isfinite(current_b).all()):
        raise TrimError("a simulated current is not a number")
    at27 = np.flatnonzero(np.isclose(temps_c, 27.0))
    if len(at27) != 1:
        raise TrimError("the temperature grid does not hold 27 C")
    at27 = int(at27[0])
    if not choices:
        raise TrimError("no weighting to choose from")

    table = np.asarray(choices, dtype=float)
    alpha, beta = table[:, 0, None, None], table[:, 1, None, None]
    core = (alpha * current_a[None] - beta * current_b[None]) / mirror
    out = table[:, 2] * core[:, 0, at27]
    positive = core.min(axis=(1, 2)) > 0
    on_target = np.abs(out / output_na - 1.0) <= OUTPUT_TOLERANCE
    tcs = np.where(positive[:, None], np.abs(box_tc(np.where(core > 0, core, 1.0), temps_c)), np.inf)
    worst = tcs.max(axis=1)
    usable = np.flatnonzero(positive & on_target)
    if not positive.any():
        raise TrimError("no weighting keeps the core current above zero at every corner and temperature")
    if len(usable) == 0:
        raise TrimError(f"no weighting puts the output within {100 * OUTPUT_TOLERANCE:g} % of "
                        f"{output_na * 1e9:g} nA with the core current above zero")
    size = table[:, 0] + table[:, 1] + table[:, 2]
    best = min(usable, key=lambda j: (round(float(worst[j]), 6), size[j], j))
    a, b, r = (int(v) for v in table[best])
    return Trim(mirror, a, b, r, {c: float(tcs[best, k]) for k, c in enumerate(CORNERS)},
                float(worst[best]), float(core[best, 0, at27]) * 1e9, float(out[best]) * 1e9)
