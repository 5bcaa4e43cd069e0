# ============================================================================
# test_weighting.py   box TC of a weighted pair at a fixed ratio
# ============================================================================

import math

import numpy as np
import pytest

from truebias import weighting

TEMPS = np.array([-20.0, 0.0, 27.0, 50.0, 80.0])


def test_corner_tc_of_a_live_output_by_hand():
    # 40 nA at 2000 ppm/C less 0.75 of 40 nA at 2500 ppm/C: 10 nA at 500 ppm/C
    current_a = 40e-9 * (1 + 2000e-6 * (TEMPS - 27))
    current_b = 40e-9 * (1 + 2500e-6 * (TEMPS - 27))
    tc = weighting.corner_tc(current_a, current_b, np.array(0.75), TEMPS)
    assert float(tc) == pytest.approx(500.0, rel=1e-9)


@pytest.mark.parametrize("r", [1.2, 0.99])
def test_corner_tc_of_a_dead_output_is_infinite(r):
    # r = 1.2 leaves the output below zero throughout, 0.99 takes it through zero when hot
    current_a = 40e-9 * (1 + 2000e-6 * (TEMPS - 27))
    current_b = 40e-9 * (1 + 2500e-6 * (TEMPS - 27))
    tcs = weighting.corner_tc(current_a[None], current_b[None], np.array([r, 0.75]), TEMPS)
    assert math.isinf(tcs[0])
    assert tcs[1] == pytest.approx(500.0, rel=1e-9)
