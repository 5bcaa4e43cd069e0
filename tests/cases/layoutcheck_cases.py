# ============================================================================
# layoutcheck_cases.py   small GDS cells and reports for the layout check
# ============================================================================

import json
import sys
from pathlib import Path

import klayout.db as db

from truebias.layoutcheck import LAYERS

CELL = "case"
SIZE = 10.0          # ring outline of the base array, um
DIFF = 0.5           # ring tap width
WELL = 0.62          # NWell beyond an n+ tap
EDGE = SIZE / 2 + DIFF / 2
AWAY = 40.0          # metal cases sit this far above the array


class Case:
    """One cell in um, with the placement report that goes with it."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(CELL)
        self.arrays = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def tap(self, kind, x1, y1, x2, y2, contact=True):
        self.box("Activ", x1, y1, x2, y2)
        if kind == "p+":
            self.box("pSD", x1, y1, x2, y2)
        else:
            self.box("NWell", x1 - WELL, y1 - WELL, x2 + WELL, y2 + WELL)
        if contact:
            cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
            self.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)

    def ring(self, kind, cx, cy, width, height, gap=0.0, abut=False, contact=True):
        """Four tap sides on the outline, the corners overlapping as the kit
        draws them, or only touching with abut; gap cuts the right side."""
        h = DIFF / 2
        x1, y1, x2, y2 = cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2
        inset = h if abut else -h
        self.tap(kind, x1 - h, y1 - h, x2 + h, y1 + h, contact)
        self.tap(kind, x1 - h, y2 - h, x2 + h, y2 + h, contact)
        self.tap(kind, x1 - h, y1 + inset, x1 + h, y2 - inset, contact)
        if gap:
            self.tap(kind, x2 - h, y1 + inset, x2 + h, cy - gap / 2, contact)
            self.tap(kind, x2 - h, cy + gap / 2, x2 + h, y2 - inset, contact)
        else:
            self.tap(kind, x2 - h, y1 + inset, x2 + h, y2 - inset, contact)

    def device(self, kind, cx, cy):
        self.box("Activ", cx - 1.0, cy - 0.5, cx + 1.0, cy + 0.5)
        self.box("GatPoly", cx - 0.2, cy - 0.8, cx + 0.2, cy + 0.8)
        if kind == "pmos":
            self.box("pSD", cx - 1.2, cy - 0.7, cx + 1.2, cy + 0.7)

    def array(self, name, kind, cx, cy, width=SIZE, height=SIZE):
        self.arrays[name] = {"type": kind, "ring": {"tap": "p+" if kind == "nmos" else "n+",
                                                    "centre_um": [cx, cy], "size_um": [width, height]}}

    def report(self):
        return {"cell": CELL, "bbox_um": [-EDGE, -EDGE, EDGE, EDGE], "arrays": self.arrays}

    def write(self, folder, name):
        folder = Path(folder)
        gds, report = folder / f"{name}.gds", folder / f"{name}.json"
        self.layout.write(str(gds))
        report.write_text(json.dumps(self.report(), indent=1) + "\n")
        return gds, report


def ringed(kind="nmos"):
    """One device in a closed ring of its tap, on a 10 um outline at 0, 0."""
    case = Case()
    if kind == "pmos":
        case.box("NWell", -EDGE - WELL, -EDGE - WELL, EDGE + WELL, EDGE + WELL)
    case.device(kind, 0.0, 0.0)
    case.ring("p+" if kind == "nmos" else "n+", 0.0, 0.0, SIZE, SIZE)
    case.array("core", kind, 0.0, 0.0)
    return case


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

def ring_abutting():
    case = Case()
    case.device("nmos", 0.0, 0.0)
    case.ring("p+", 0.0, 0.0, SIZE, SIZE, abut=True)
    case.array("core", "nmos", 0.0, 0.0)
    return case


def ring_gap(gap=0.005):
    case = Case()
    case.device("nmos", 0.0, 0.0)
    case.ring("p+", 0.0, 0.0, SIZE, SIZE, gap=gap)
    case.array("core", "nmos", 0.0, 0.0)
    return case


def ring_wrong_type(kind="nmos"):
    """An nMOS array in an n+ ring, or a pMOS array in a p+ ring outside its well."""
    case = Case()
    if kind == "pmos":
        case.box("NWell", -4.0, -4.0, 4.0, 4.0)
    case.device(kind, 0.0, 0.0)
    case.ring("n+" if kind == "nmos" else "p+", 0.0, 0.0, SIZE, SIZE)
    case.array("core", kind, 0.0, 0.0)
    return case


def ring_p_in_well():
    """A pMOS array in a p+ ring inside its own well, which is no tap at all."""
    case = Case()
    case.box("NWell", -EDGE - WELL, -EDGE - WELL, EDGE + WELL, EDGE + WELL)
    case.device("pmos", 0.0, 0.0)
    case.ring("p+", 0.0, 0.0, SIZE, SIZE)
    case.array("core", "pmos", 0.0, 0.0)
    return case


def ring_missing():
    case = Case()
    case.device("nmos", 0.0, 0.0)
    case.array("core", "nmos", 0.0, 0.0)
    return case


def ring_shifted(grow):
    """Ring whose outer edge lies grow um outside the report's outline (inside when negative)."""
    case = Case()
    case.device("nmos", 0.0, 0.0)
    side = SIZE + 2 * grow - DIFF
    case.ring("p+", 0.0, 0.0, side, side)
    case.array("core", "nmos", 0.0, 0.0)
    return case


def two_arrays(open_first):
    """A closed and an open ring side by side, listed in either order."""
    case = Case()
    names = ["left", "right"]
    for name, cx in zip(names, (0.0, 20.0)):
        case.device("nmos", cx, 0.0)
        case.ring("p+", cx, 0.0, SIZE, SIZE, gap=0.5 if name == "right" else 0.0)
    order = names[::-1] if open_first else names
    for name in order:
        case.array(name, "nmos", 0.0 if name == "left" else 20.0, 0.0)
    return case


# ----------------------------------------------------------------------------
# Latch-up
# ----------------------------------------------------------------------------

def lu_strip(reach, gate=False, side=1):
    """N+ strip to the right (or left) of the ring, its far end reach um from the ring."""
    case = ringed()
    near, far = side * (EDGE + 5.0), side * (EDGE + reach)
    case.box("Activ", min(near, far), -0.5, max(near, far), 0.5)
    if gate:
        case.box("GatPoly", far - side * 1.0, -0.8, far + side * 0.2, 0.8)
    return case


def lu_diagonal(dx, dy):
    """N+ square whose far corner lies dx, dy beyond the ring's upper right corner."""
    case = ringed()
    case.box("Activ", EDGE + dx - 1.0, EDGE + dy - 1.0, EDGE + dx, EDGE + dy)
    return case


def lu_two(far_first):
    """Strips 15 um (left) and 18 um (right) from the ring, drawn in either order."""
    case = ringed()
    strips = [(EDGE + 5.0, EDGE + 18.0), (-EDGE - 15.0, -EDGE - 5.0)]
    for x1, x2 in strips if far_first else strips[::-1]:
        case.box("Activ", x1, -0.5, x2, 0.5)
    return case


def lu_even():
    """Strips 18 um from the ring on both sides."""
    case = ringed()
    case.box("Activ", EDGE + 5.0, -0.5, EDGE + 18.0, 0.5)
    case.box("Activ", -EDGE - 18.0, -0.5, -EDGE - 5.0, 0.5)
    return case


def lu_not_n_plus(layer):
    """Activ 30 um away under pSD or nSD.block, which is no N+ area."""
    case = ringed()
    case.box("Activ", EDGE + 25.0, -0.5, EDGE + 30.0, 0.5)
    case.box(layer, EDGE + 24.5, -1.0, EDGE + 30.5, 1.0)
    return case


def lu_no_contact():
    case = Case()
    case.device("nmos", 0.0, 0.0)
    case.ring("p+", 0.0, 0.0, SIZE, SIZE, contact=False)
    case.array("core", "nmos", 0.0, 0.0)
    return case


def lu_in_well():
    """N+ 30 um away but inside an NWell, which LU.b leaves out."""
    case = ringed()
    case.box("NWell", EDGE + 20.0, -2.0, EDGE + 32.0, 2.0)
    case.box("Activ", EDGE + 25.0, -0.5, EDGE + 30.0, 0.5)
    return case


# ----------------------------------------------------------------------------
# Wide lines
# ----------------------------------------------------------------------------

# rule: layer, narrow width, wide width, run, space; the same figures as the kit's
WIDE = {
    "M1.e":   ("Metal1",    0.2, 0.30, 1.0,  0.22),
    "M1.f":   ("Metal1",    0.2, 10.0, 10.0, 0.60),
    "Mn.e":   ("Metal2",    0.2, 0.39, 1.0,  0.24),
    "Mn.f":   ("Metal3",    0.2, 10.0, 10.0, 0.60),
    "TM2.bR": ("TopMetal2", 2.0, 5.0,  50.0, 5.0),
}


def line_pair(case, layer, narrow, wide, run, space, x=0.0):
    """A wide line and a narrow one above it, side by side over run um."""
    y = AWAY
    case.box(layer, x, y, x + run + 2.0, y + wide)
    case.box(layer, x + 1.0, y + wide + space, x + 1.0 + run, y + wide + space + narrow)


def wide(rule, change, layer=None):
    """A narrow line beside a wide one; change is one of
    "inside", "past", "width" (exactly the rule's width) or "run" (exactly its run)."""
    name, narrow, width, run, space = WIDE[rule]
    layer = layer or name
    case = ringed()
    if change == "inside":
        line_pair(case, layer, narrow, width + 0.01, run + 0.01, space)
    elif change == "past":
        line_pair(case, layer, narrow, width + 0.01, run + 0.01, space - 0.005)
    elif change == "width":
        line_pair(case, layer, narrow, width, run + 0.01, space - 0.005)
    elif change == "run":
        line_pair(case, layer, narrow, width + 0.01, run, space - 0.005)
    else:
        raise ValueError(change)
    return case


def wide_both(space):
    """Two wide Metal2 lines side by side."""
    case = ringed()
    case.box("Metal2", 0.0, AWAY, 5.0, AWAY + 0.4)
    case.box("Metal2", 0.0, AWAY + 0.4 + space, 5.0, AWAY + 0.8 + space)
    return case


def wide_two(least_first):
    """Metal3 pairs 0.26 um apart at x = 0 and 0.30 um apart at x = 20, drawn in either order."""
    case = ringed()
    pairs = [(0.0, 0.26), (20.0, 0.30)]
    for x, space in pairs if least_first else pairs[::-1]:
        line_pair(case, "Metal3", 0.2, 0.4, 2.0, space, x=x)
    return case


# ----------------------------------------------------------------------------
# Every case, for a look in KLayout
# ----------------------------------------------------------------------------

CASES = {
    "ringed_nmos": lambda: ringed("nmos"),
    "ringed_pmos": lambda: ringed("pmos"),
    "ring_abutting": ring_abutting,
    "ring_gap": ring_gap,
    "ring_wrong_type_nmos": lambda: ring_wrong_type("nmos"),
    "ring_wrong_type_pmos": lambda: ring_wrong_type("pmos"),
    "ring_missing": ring_missing,
    "lu_inside": lambda: lu_strip(19.95),
    "lu_past": lambda: lu_strip(20.05),
    "lu_diagonal_past": lambda: lu_diagonal(12.0, 16.05),
    "lu_no_contact": lu_no_contact,
    "mn_e_past": lambda: wide("Mn.e", "past"),
    "wide_both": lambda: wide_both(0.235),
}

if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: layoutcheck_cases.py FOLDER")
    Path(sys.argv[1]).mkdir(parents=True, exist_ok=True)
    for name, make in CASES.items():
        print(*make().write(sys.argv[1], name))
