# ============================================================================
# floorplan.py   device tables, arrays and area of the cells
# ============================================================================

import functools
import math
from dataclasses import dataclass

from . import design as design_file, layout, loop
from .layout import geometry
from .weighting import SizerError

# ----------------------------------------------------------------------------
# Arrays of the cells
# ----------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def rows_for(kind, w, l, counts, odd, style="centroid", template=None):
    """Rows of an array whose ring is nearest to square.

    counts is a tuple of (device, m, stack), with diode as a fourth entry
    where it is set. The layout writer puts tap rows into the array so that
    every active unit lies within TIE_REACH of a tie, and an array that
    still does not is refused. The routing of the layout
    writer's template sets the row pitch; without a template each device
    has a drain net of its own and shares gate and source. Odd groups need
    an odd row count.
    """
    devices = [design_file.Device(name, kind, l, *entry) for name, *entry in counts]
    if template is None:
        topology = {dev.name: (f"d{k}", "g", "s") for k, dev in enumerate(devices)}
        rail, keep = "rail", set()
    else:
        topology = layout.TOPOLOGY[template]
        rail = layout.RAILS[kind]
        keep = set(layout.PORTS[template]) | set(layout.PROBES[template]) | set(layout.RAILS.values())
    shape = geometry.UnitShape(kind, w, l)
    total = sum(dev.units for dev in devices)
    best = None
    for rows in range(1, min(total, 40) + 1):
        if odd and rows % 2 == 0:
            continue
        built = geometry.build_array("estimate", kind, style, shape, devices, topology, rows,
                                     rail, keep, 0.0)
        _, _, ring_w, ring_h = built.ring
        if geometry.tie_distance(built) > geometry.TIE_REACH:
            continue
        skew = abs(math.log(ring_w / ring_h))
        if best is None or skew < best[0] - 1e-9:
            best = (skew, rows)
    if best is None:
        raise SizerError(f"no row count keeps a {kind} array of {total} units within "
                         f"{geometry.TIE_REACH:g} um of a tie")
    return best[1]


def with_rows(devices, arrays, units, template):
    """arrays, each (type, style, members), with the row count of each as
    (type, style, rows, members); devices are (type, l, m, stack, diode).
    An array of centroid style with an odd group needs an odd row count."""
    out = {}
    for name, (kind, style, members) in arrays.items():
        counts = tuple((m, devices[m][2], devices[m][3], devices[m][4]) for m in members)
        odd = style == "centroid" and any(m * s % 2 for _, m, s, _ in counts)
        out[name] = (kind, style, rows_for(kind, units[kind].w, devices[members[0]][1], counts, odd, style,
                                           template), members)
    return out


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



def cells_area(cells, units):
    """Bounding boxes of the cells as the layout writer draws them, um^2."""
    total = 0.0
    for cell in design_cells(cells, units).values():
        x1, y1, x2, y2 = layout.build(cell, units).bbox
        total += (x2 - x1) * (y2 - y1)
    return total
