# ============================================================================
# stage.py   device figures, line, noise and output stage
# ============================================================================

import math

import numpy as np

from . import char, design as design_file, ekv, loop
from .weighting import SizerError

BOLTZMANN = ekv.BOLTZMANN

# noise band of the specification, Hz
NOISE_BAND = (10.0, 1e5)

# thermal noise factor of a saturated device in moderate to strong inversion
GAMMA = 2.0 / 3.0


# ----------------------------------------------------------------------------
# Device figures
# ----------------------------------------------------------------------------

def gm(current, specific, n, temp_c):
    """gm of a saturated device in the charge-sheet join: dI/dVG = I_S q / (n U_T)."""
    ic = current / specific
    charge = 2.0 * ic / (1.0 + np.sqrt(1.0 + 4.0 * ic))
    return specific * charge / (n * ekv.thermal_voltage(temp_c))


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
# Output stage
# ----------------------------------------------------------------------------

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
