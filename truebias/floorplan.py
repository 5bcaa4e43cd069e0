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

    counts is a tuple of (device, m, stack). The layout writer puts tap rows
    into the array so that every active unit lies within TIE_REACH of a tie,
    and an array that still does not is refused. The routing of the layout
    writer's template sets the row pitch; without a template each device
    has a drain net of its own and shares gate and source. Odd groups need
    an odd row count.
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
        if geometry.tie_distance(built) > geometry.TIE_REACH:
            continue
        skew = abs(math.log(ring_w / ring_h))
        if best is None or skew < best[0] - 1e-9:
            best = (skew, rows)
    if best is None:
        raise SizerError(f"no row count keeps a {kind} array of {total} units within "
                         f"{geometry.TIE_REACH:g} um of a tie")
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


def cells_area(cells, units):
    """Bounding boxes of the cells as the layout writer draws them, um^2."""
    total = 0.0
    for cell in design_cells(cells, units).values():
        x1, y1, x2, y2 = layout.build(cell, units).bbox
        total += (x2 - x1) * (y2 - y1)
    return total


def area(cells, units, output, n_a, n_b):
    """Both cells as the layout writer draws them, and an estimate of the
    core's arrays with the same array geometry; routing between the core's
    arrays is not counted."""
    total = cells_area(cells, units)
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

