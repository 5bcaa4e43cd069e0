# ============================================================================
# search.py   model search and ngspice screen of subcircuits
# ============================================================================

import itertools
import math
import os

import numpy as np

from . import ekv, loop, screen
from .floorplan import CellSizes
from .pairing import RANK_MIN, choose_screen, rank_agreement, rank_pairs, short_choice
from .weighting import CORNERS, SizerError, box_tc, index27

# the short screen takes the subcircuits of this many of the model's best pairs
SHORT_PAIRS = 40

# and one in this many of the other usable subcircuits as a control, drawn with a fixed seed
CONTROL_ONE_IN = 10
CONTROL_SEED = 1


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


def in_window(currents, ok, targets):
    """Subcircuits that keep the working state at every corner and the
    current window at tt and 27 C."""
    i27 = currents[0][:, index27(np.asarray(targets.temps_c))]
    low, high = (1e-9 * x for x in targets.current_na)
    return ok & (i27 >= low) & (i27 <= high)


def screen_all(subs, usable, model, targets, units, folder, say=print):
    """ngspice currents of every usable subcircuit at every corner, shape
    (corners, subcircuits, temps), nan where not screened, and the flags of
    those that keep the working state and the current window. The runs are
    made in folder."""
    temps = np.asarray(targets.temps_c)
    index = np.flatnonzero(usable)
    current = np.full((len(CORNERS), len(subs), len(temps)), np.nan)
    passed = np.zeros(len(subs), dtype=bool)
    if not len(index):
        return current, passed
    cells = [CellSizes(f"screen{k}", subs[k].label, subs[k], targets.units_min) for k in index]
    picked = [subs[k] for k in index]
    solutions = {c: loop.solve(model, c, picked, temps, units["nmos"].w) for c in CORNERS}
    found = screen.screen(cells, solutions, model, units, targets.vdd, temps,
                          folder, len(os.sched_getaffinity(0)), say)
    for j, k in enumerate(index):
        result = screened(found[0][:, j], found[1][:, j], found[2][:, j], subs[k].ratio, temps, targets)
        current[:, k] = found[0][:, j]
        passed[k] = result["ok"]
    return current, passed


def short_list(pairs, usable, count=SHORT_PAIRS):
    """Masks of the subcircuits of the model's best count pairs and of the
    control drawn from the other usable ones."""
    best = np.zeros(len(usable), dtype=bool)
    for pair in pairs[:count]:
        best[pair.a] = best[pair.b] = True
    others = np.flatnonzero(usable & ~best)
    draw = -(-len(others) // CONTROL_ONE_IN)
    drawn = np.random.default_rng(CONTROL_SEED).choice(others, draw, replace=False)
    control = np.zeros(len(usable), dtype=bool)
    control[drawn] = True
    return best, control


def say_agreement(count, rho, say):
    say(f"size: Spearman rank correlation of model and ngspice worst-corner TC over {count} "
        f"screened pairs: {rho:.4f}")


def screen_pairs(subs, usable, model_pairs, model, targets, units, folder, say=print, count=SHORT_PAIRS):
    """ngspice currents, flags and pair ranking as screen_all and rank_pairs
    give them, and the mask of the subcircuits that were screened.

    The short screen covers the subcircuits of the model's best pairs and a
    control. Every other usable subcircuit is screened as well unless the
    ranks of model and ngspice agree to RANK_MIN and no control pair comes
    first in ngspice.
    """
    best, control = short_list(model_pairs, usable, count)
    short = best | control
    say(f"size: short screen of the {int(best.sum())} subcircuits of the model's best "
        f"{min(count, len(model_pairs))} pairs and a control of {int(control.sum())} of the other "
        f"{int((usable & ~best).sum())}")
    simulated, passed = screen_all(subs, short, model, targets, units, folder, say)

    # A short screen that cannot be ranked or correlated goes on to the full
    # screen, since only the full screen's own failures stop the sizer.
    try:
        ranked = rank_pairs(simulated, passed, targets, say)
        pair_count, rho = rank_agreement(model_pairs, ranked)
        say_agreement(pair_count, rho, say)
        chosen, control_beats = short_choice(ranked, best)
        if chosen is None:
            raise SizerError("no pair of the model's best subcircuits is ranked in ngspice")
        kind = choose_screen(rho, control_beats)
    except SizerError as error:
        say(f"size: the short screen cannot be judged ({error}), so every usable subcircuit is screened")
        kind = None
    if kind == "short":
        say(f"size: the short screen stands, with a rank correlation of at least {RANK_MIN:g} and "
            f"no control pair ahead of {subs[chosen.a].label} and {subs[chosen.b].label}")
        return simulated, passed, ranked, short
    if kind == "full" and control_beats:
        lead = ranked[0]
        say(f"size: control pair {subs[lead.a].label} and {subs[lead.b].label} at {lead.worst:.0f} ppm/C "
            f"beats {subs[chosen.a].label} and {subs[chosen.b].label} at {chosen.worst:.0f} ppm/C in "
            "ngspice, so every usable subcircuit is screened")
    elif kind == "full":
        say(f"size: the rank correlation is below {RANK_MIN:g}, so every usable subcircuit is screened")

    # full screen
    rest = usable & ~short
    more, more_passed = screen_all(subs, rest, model, targets, units, folder, say)
    simulated = np.where(rest[None, :, None], more, simulated)
    passed = passed | more_passed
    ranked = rank_pairs(simulated, passed, targets, say)
    say_agreement(*rank_agreement(model_pairs, ranked), say)
    return simulated, passed, ranked, short | rest


def screened(current, vds5, vg5, ratio, temps, targets, window=True):
    """Working state and box TCs of one screened subcircuit at every corner,
    with the search's current window at tt unless window is False."""
    ut = ekv.thermal_voltage(temps)[None, :]
    factor = vds5 / (ut * math.log(ratio))
    k = index27(temps)
    ok = (np.isfinite(current).all() and current.min() > 1e-9
          and factor.min() > loop.VDS5_WINDOW[0] and factor.max() < loop.VDS5_WINDOW[1]
          and vg5.max() < targets.vdd_min - loop.G5_HEADROOM
          and (not window or targets.current_na[0] <= current[0, k] * 1e9 <= targets.current_na[1]))
    tc = box_tc(current, temps) if np.isfinite(current).all() else np.full(len(CORNERS), np.nan)
    return {"ok": bool(ok), "tc": tc, "i27": current[0, k]}
