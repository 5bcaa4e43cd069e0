# ============================================================================
# pairing.py   pairs of subcircuits ranked by worst-corner TC
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from .weighting import CORNERS, SizerError, best_gain, box_tc, corner_tc, index27

# pair evaluation in slices of this many pairs, to bound memory
PAIR_SLICE = 20000

# least rank correlation of model and ngspice that lets the short screen stand
RANK_MIN = 0.8


# ----------------------------------------------------------------------------
# Ranking
# ----------------------------------------------------------------------------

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
    k = index27(temps)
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
# Model against ngspice ranking
# ----------------------------------------------------------------------------

def average_ranks(values):
    """Ranks from 1, tied values sharing the mean of their places."""
    order = np.argsort(values, kind="stable")
    ordered = values[order]
    first = np.r_[True, ordered[1:] != ordered[:-1]]
    starts = np.flatnonzero(first)
    ends = np.r_[starts[1:], len(values)]
    ranks = np.empty(len(values))
    ranks[order] = np.repeat((starts + ends + 1) / 2.0, ends - starts)
    return ranks


def spearman(x, y):
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as error:
        raise SizerError(f"rank correlation of values that are not numbers ({error})") from None
    if x.ndim != 1 or y.ndim != 1 or len(x) != len(y):
        raise SizerError(f"rank correlation of {x.shape} values against {y.shape}")
    if len(x) < 3:
        raise SizerError(f"rank correlation of {len(x)} pairs, at least 3 are needed")
    if not (np.isfinite(x).all() and np.isfinite(y).all()):
        raise SizerError("rank correlation of values that are not finite")
    rx = average_ranks(x)
    ry = average_ranks(y)
    rx -= rx.mean()
    ry -= ry.mean()
    # every value tied leaves the correlation undefined
    if not rx.any() or not ry.any():
        raise SizerError(f"rank correlation of a constant series of {len(x)} values")
    rho = float(rx @ ry / math.sqrt(float(rx @ rx) * float(ry @ ry)))
    return min(1.0, max(-1.0, rho))


def rank_agreement(model_pairs, simulated_pairs):
    """Count and Spearman rho of the worst-corner TCs of the pairs that both
    rankings keep."""
    model_worst = {(p.a, p.b): p.worst for p in model_pairs}
    both = [(model_worst[p.a, p.b], p.worst) for p in simulated_pairs if (p.a, p.b) in model_worst]
    if len(both) < 3:
        raise SizerError(f"only {len(both)} pairs are ranked both in the model and in ngspice")
    x, y = zip(*both)
    return len(both), spearman(x, y)


def short_choice(ranked, best):
    """The first ngspice pair of two of the model's best subcircuits, and
    whether a pair holding a control subcircuit ranks ahead of it. best is a
    boolean mask over the subcircuits. The pair is None when none is ranked."""
    ordered = order_pairs(ranked)
    own = [p for p in ordered if best[p.a] and best[p.b]]
    if not own:
        return None, bool(ordered)
    return own[0], ordered[0] is not own[0]


def choose_screen(rho, control_beats):
    """'short' where the model ranks well enough and the control agrees,
    'full' otherwise."""
    if isinstance(rho, bool) or not isinstance(rho, (int, float, np.floating)) or not math.isfinite(rho) \
            or abs(rho) > 1.0:
        raise SizerError(f"rank correlation {rho!r} is not a number from -1 to 1")
    if control_beats not in (True, False):
        raise SizerError(f"control verdict {control_beats!r} is neither true nor false")
    return "short" if rho >= RANK_MIN and not control_beats else "full"


# ----------------------------------------------------------------------------
# Listing
# ----------------------------------------------------------------------------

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
