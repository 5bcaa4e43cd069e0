# ============================================================================
# layoutcheck.py   tap rings, latch-up reach and wide-line space
# ============================================================================

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# GDS layer and datatype of each drawing, from the kit's
# libs.tech/klayout/tech/sg13g2.lyp (the same numbers stand in
# libs.tech/klayout/tech/drc/rule_decks/layers_def.drc)
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

METAL_N = ("Metal2", "Metal3", "Metal4", "Metal5")


@dataclass(frozen=True)
class WideRule:
    name: str
    layers: tuple
    width: float        # a line wider than this, um
    run: float          # beside it over a parallel run longer than this, um
    space: float        # needs at least this space, um


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

# values of libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
# (M1_e, M1_f, Mn_e, Mn_f, TM2_bR and LU_b)
WIDE_RULES = (
    WideRule("M1.e",   ("Metal1",),    0.30,  1.0,  0.22),
    WideRule("M1.f",   ("Metal1",),    10.0,  10.0, 0.60),
    WideRule("Mn.e",   METAL_N,        0.39,  1.0,  0.24),
    WideRule("Mn.f",   METAL_N,        10.0,  10.0, 0.60),
    WideRule("TM2.bR", ("TopMetal2",), 5.0,   50.0, 5.0),
)
LU_B = 20.0

# A ring may lie this far inside or outside the outline of the placement
# report, um. The kit's generator draws the tap centred on that outline.
RING_PLACE = 1.0

# space beyond the limit within which the least space is still measured, um
PROBE = 2.0

# vertices of the circle that sizes the ties; the inscribed polygon
# overstates a distance of 20 um by less than 2 nm
CIRCLE = 256

TAPS = {"nmos": "p+", "pmos": "n+"}


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def _pair(value, positive=False):
    if not isinstance(value, list) or len(value) != 2:
        return None
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
               for v in value):
        return None
    if positive and min(value) <= 0:
        return None
    return tuple(float(v) for v in value)


def load_report(path):
    """Cell name, [(array, type, centre, size)] and [(capacitor, outline)]
    of a placement report."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such placement report")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"{path}: unreadable placement report ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("cell"), str) or not report["cell"]:
        raise CheckError(f"{path}: the placement report names no cell")
    arrays = report.get("arrays")
    if not isinstance(arrays, dict) or not arrays:
        raise CheckError(f"{path}: the placement report lists no arrays")

    placed = []
    for name, array in arrays.items():
        where = f"{path}: array {name}"
        if not isinstance(array, dict) or array.get("type") not in TAPS:
            raise CheckError(f"{where} has no type nmos or pmos")
        ring = array.get("ring")
        if not isinstance(ring, dict):
            raise CheckError(f"{where} has no ring")
        if ring.get("tap") != TAPS[array["type"]]:
            raise CheckError(f"{where} is {array['type']} but its ring tap is {ring.get('tap')!r}, "
                             f"not {TAPS[array['type']]}")
        centre = _pair(ring.get("centre_um"))
        size = _pair(ring.get("size_um"), positive=True)
        if centre is None or size is None:
            raise CheckError(f"{where}: ring centre_um and size_um must be two finite numbers, "
                             f"the size positive")
        if min(size) <= 2 * RING_PLACE:
            raise CheckError(f"{where}: ring of {size[0]:g} x {size[1]:g} um is too small to check")
        placed.append((name, array["type"], centre, size))
    return report["cell"], placed, _load_caps(report.get("caps", {}), path)


def _load_caps(caps, path):
    """Capacitor blocks, which hold no unit and so have no ring."""
    if not isinstance(caps, dict):
        raise CheckError(f"{path}: caps must be a table of capacitor blocks")
    blocks = []
    for name, cap in caps.items():
        where = f"{path}: capacitor {name}"
        if not isinstance(cap, dict) or cap.get("type") != "cap":
            raise CheckError(f"{where} has no type cap")
        box = cap.get("outline_um")
        corners = (_pair(box[:2]), _pair(box[2:])) if isinstance(box, list) and len(box) == 4 else None
        if corners is None or None in corners or not (corners[0][0] < corners[1][0]
                                                      and corners[0][1] < corners[1][1]):
            raise CheckError(f"{where}: outline_um must be four finite numbers x1, y1, x2, y2 "
                             f"with x1 < x2 and y1 < y2")
        blocks.append((name, corners[0] + corners[1]))
    return blocks


def load_layout(path, cell_name):
    """Merged region of every layer of LAYERS in the named cell, in dbu."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path}: no cell {cell_name}")
    shapes = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        shapes[name] = region.merged()
    return layout.dbu, shapes


# ----------------------------------------------------------------------------
# Derived layers
# ----------------------------------------------------------------------------

@dataclass
class Derived:
    taps: dict           # "p+" or "n+" -> region
    nfet: db.Region      # N+ outside NWell
    ties: db.Region      # p+ taps outside NWell with a contact


def derive(shapes):
    """Taps and N+ as the kit's DRC deck defines them (drc/ihp-sg13g2.drc).

    Gate areas stay in the N+ area, as in the deck's nact_fet.
    """
    activ = shapes["Activ"]
    chip = db.Region(activ.bbox().enlarged(1000, 1000))
    pwell = chip - shapes["NWell"] - shapes["PWell.block"]
    pactiv = activ & shapes["pSD"]
    nactiv = activ - (shapes["pSD"] + shapes["nSD.block"])
    ptap = pactiv & pwell
    ntap = nactiv & shapes["NWell"]
    return Derived({"p+": ptap, "n+": ntap}, nactiv & pwell, ptap.interacting(shapes["Cont"]))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@dataclass
class Figure:
    name: str
    text: str            # the worst value with its place
    limit: str
    failures: list       # one message each


def _um(value, dbu):
    return int(round(value / dbu))


def _place(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def _closes(tap, inner, outer):
    """A tap polygon whose outline, holes filled, covers the inner box and
    stays within the outer box. Tap rows joined to a ring only add holes."""
    for polygon in tap.each():
        if not polygon.bbox().inside(outer):
            continue
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        if (db.Region(inner) - hull).is_empty():
            return True
    return False


def rings(derived, arrays, cell, dbu, caps=(), activ=None):
    """Each array of the report enclosed by a closed tap ring of its type,
    and no Activ in a capacitor block, which has no ring."""
    failures = []
    first = None
    for name, kind, (cx, cy), (width, height) in arrays:
        tap = TAPS[kind]
        other = TAPS["pmos" if kind == "nmos" else "nmos"]
        half_w, half_h = width / 2, height / 2
        inner = db.Box(_um(cx - half_w + RING_PLACE, dbu), _um(cy - half_h + RING_PLACE, dbu),
                       _um(cx + half_w - RING_PLACE, dbu), _um(cy + half_h - RING_PLACE, dbu))
        outer = db.Box(_um(cx - half_w - RING_PLACE, dbu), _um(cy - half_h - RING_PLACE, dbu),
                       _um(cx + half_w + RING_PLACE, dbu), _um(cy + half_h + RING_PLACE, dbu))
        if _closes(derived.taps[tap], inner, outer):
            continue

        frame = db.Region(outer) - db.Region(inner)
        if _closes(derived.taps[other], inner, outer):
            why = f"its closed ring is {other}"
        elif not (derived.taps[tap] & frame).is_empty():
            why = f"the {tap} tap on its outline is open"
        else:
            why = f"no {tap} tap on its outline"
        failures.append(f"ring: array {name} of {cell} has no closed {tap} tap ring, {why}, "
                        f"outline centre ({cx:.3f}, {cy:.3f}) size {width:.3f} x {height:.3f} um")
        first = first or f" at {name} ({cx:.3f}, {cy:.3f})"
    text = f"open {len(failures)} of {len(arrays)} arrays{first or ''}"

    if caps:
        holding = []
        for name, (x1, y1, x2, y2) in caps:
            inside = activ & db.Region(db.Box(_um(x1, dbu), _um(y1, dbu), _um(x2, dbu), _um(y2, dbu)))
            if not inside.is_empty():
                holding.append(name)
                failures.append(f"ring: capacitor block {name} of {cell} holds Activ at "
                                f"{_place(inside.bbox().center(), dbu)}, which no ring encloses")
        text += f", {len(holding)} of {len(caps)} capacitor blocks with Activ"
    return Figure("ring", text, "0", failures)


def _circle(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE)))
                       for k in range(CIRCLE)])


def latchup(derived, dbu, limit=LU_B):
    """Largest distance from N+ outside NWell to a substrate tie (LU.b).

    The tie region is grown by a circle until it covers the N+ area; a
    bisection finds the radius to 2 dbu, and the last uncovered spot is
    the place.
    """
    if derived.nfet.is_empty():
        return Figure("LU.b", "none: no N+ area outside NWell", f"{limit:g} um", [])
    if derived.ties.is_empty():
        return Figure("LU.b", "no substrate tie", f"{limit:g} um",
                      ["LU.b: no p+ tap with a contact outside NWell, so no N+ area has a tie"])

    # convex pieces one at a time, because Region.minkowski_sum is far slower
    pieces = list(derived.ties.decompose_convex_to_region().each())

    def uncovered(radius):
        circle = _circle(radius)
        covered = db.Region()
        for piece in pieces:
            covered.insert(piece.minkowski_sum(circle, False))
        return derived.nfet - covered

    box = derived.nfet.bbox() + derived.ties.bbox()
    low, high = 0, int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    spot = derived.nfet
    while high - low > 2:
        middle = (low + high) // 2
        rest = uncovered(middle)
        if rest.is_empty():
            high = middle
        else:
            low, spot = middle, rest
    worst = max(spot.each(), key=lambda polygon: polygon.area()).bbox().center()
    value = high * dbu
    text = f"worst {value:.3f} um at {_place(worst, dbu)}"
    failures = []
    if value > limit:
        failures.append(f"LU.b: N+ at {_place(worst, dbu)} lies {value:.3f} um from the nearest "
                        f"substrate tie, over {limit:g} um")
    return Figure("LU.b", text, f"{limit:g} um", failures)


def wide_space(shapes, rule, dbu):
    """Least space beside a line wider than the rule's width, over a
    parallel run longer than its run.

    A line is wide where it survives shrinking and regrowing by half the
    width, as in the kit's deck. Space and run are measured with projection
    metrics: the distance is taken square to the facing edges and the run
    is the length of one edge projected onto the other.
    """
    least = None
    for layer in rule.layers:
        metal = shapes[layer]
        # the kit's deck leaves inductors out of the wide TopMetal2
        source = metal - shapes["IND"] if layer == "TopMetal2" else metal
        half = _um(rule.width / 2, dbu)
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # Shielding is off because each wide line also lies in the metal and
        # shields itself. A line behind a nearer one only adds larger spaces.
        pairs = metal.separation_check(wide, _um(rule.space + PROBE, dbu), False, db.Region.Projection,
                                       None, _um(rule.run, dbu) + 1, None, False)
        for pair in pairs.each():
            if least is None or pair.distance() < least[0]:
                least = (pair.distance(), pair.bbox().center(), layer)

    limit = f"{rule.space:g} um"
    if least is None:
        text = (f"none: no space under {rule.space + PROBE:g} um beside a {'/'.join(rule.layers)} "
                f"line wider than {rule.width:g} um over a run over {rule.run:g} um")
        return Figure(rule.name, text, limit, [])
    distance, point, layer = least
    text = f"least {distance * dbu:.3f} um at {_place(point, dbu)} on {layer}"
    failures = []
    if distance < _um(rule.space, dbu):
        failures.append(f"{rule.name}: {layer} space {distance * dbu:.3f} um at {_place(point, dbu)} "
                        f"beside a line wider than {rule.width:g} um, under {rule.space:g} um")
    return Figure(rule.name, text, limit, failures)


def check(gds, report):
    """Every figure of one cell, or CheckError for an input that can't be read."""
    cell, arrays, caps = load_report(report)
    dbu, shapes = load_layout(gds, cell)
    derived = derive(shapes)
    figures = [rings(derived, arrays, cell, dbu, caps, shapes["Activ"]), latchup(derived, dbu)]
    figures += [wide_space(shapes, rule, dbu) for rule in WIDE_RULES]
    return cell, figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m truebias.layoutcheck",
                                     description="tap rings, LU.b and wide-line space of a built cell")
    parser.add_argument("gds", help="build/gds/CELL.gds")
    parser.add_argument("report", help="build/layout/CELL.json, the placement report")
    args = parser.parse_args(argv)

    try:
        cell, figures = check(args.gds, args.report)
    except CheckError as error:
        print(f"layoutcheck: FAIL {error}")
        return 1
    except Exception as error:
        print(f"layoutcheck: FAIL {args.gds} with {args.report}: {type(error).__name__}: {error}")
        return 1

    for figure in figures:
        print(f"layoutcheck: {cell} {figure.name:<7} {figure.text}, limit {figure.limit}")
    failed = [figure for figure in figures if figure.failures]
    for figure in failed:
        for message in figure.failures:
            print(f"layoutcheck: {message}")
    if failed:
        print(f"layoutcheck: FAIL {cell}, {', '.join(figure.name for figure in failed)}")
        return 1
    print(f"layoutcheck: PASS {cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
