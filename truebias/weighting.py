# ============================================================================
# weighting.py   box TC and weighting of two currents
# ============================================================================

import math

import numpy as np

CORNERS = ("tt", "ss", "ff", "sf", "fs")

# golden-section steps on the gain; the box TC is convex in G
GAIN_STEPS = 80


class SizerError(Exception):
    pass


# ----------------------------------------------------------------------------
# Box TC and weighting
# ----------------------------------------------------------------------------

def box_tc(current, temps_c):
    """Box TC in ppm/C of each row, signed by the slope from end to end."""
    current = np.asarray(current, dtype=float)
    temps_c = np.asarray(temps_c, dtype=float)
    at27 = current[..., index27(temps_c)]
    span = temps_c[-1] - temps_c[0]
    # a flat end-to-end slope counts as rising, so the TC is never zero by sign
    sign = np.where(current[..., -1] >= current[..., 0], 1.0, -1.0)
    return sign * (current.max(axis=-1) - current.min(axis=-1)) / (at27 * span) * 1e6


def index27(temps_c):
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
    k = index27(np.asarray(temps_c, dtype=float))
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
    tc = np.abs(box_tc(out, temps_c))
    return np.where(out.min(axis=-1) > 0, tc, np.inf) if out.ndim else tc

