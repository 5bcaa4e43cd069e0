# ============================================================================
# __init__.py   layout of the nanobias cells from the design file
# ============================================================================

import json
from pathlib import Path

from .. import design as design_file
from . import geometry, pattern, tcl

# drain, gate, source of every device, written apart from the netlist template
TOPOLOGY = {
    "bmult": {
        "mp1": ("p1", "PBIAS", "VDD"),
        "mp1c": ("ncas", "pcas", "p1"),
        "mp2": ("PBIAS", "PBIAS", "VDD"),
        "mp2c": ("pcas", "pcas", "PBIAS"),
        "mp3": ("p3", "PBIAS", "VDD"),
        "mp3c": ("g5", "pcas", "p3"),
        "m1c": ("ncas", "ncas", "NBIAS"),
        "m1": ("NBIAS", "NBIAS", "VSS"),
        "m2c": ("pcas", "ncas", "d2"),
        "m2": ("d2", "NBIAS", "s2"),
        "m5": ("s2", "g5", "VSS"),
        "m6": ("g5", "g5", "VSS"),
    },
}
RAILS = {"nmos": "VSS", "pmos": "VDD"}


def _loop_nets(loop, nets):
    """A beta-multiplier's nets inside the core: ports and inner nets get
    the loop's prefix, the rails stay."""
    return tuple(net if net in RAILS.values() else f"{loop}_{net.lower()}" for net in nets)


TOPOLOGY["core"] = {
    **{f"{loop}_{name}": _loop_nets(loop, nets)
       for loop in ("a", "b") for name, nets in TOPOLOGY["bmult"].items()},
    **{f"{loop}_{name}": nets
       for loop in ("a", "b") for name, nets in (
           ("sun", (f"{loop}_su", f"{loop}_nbias", "VSS")),
           ("sup", (f"{loop}_su", f"{loop}_su", "VDD")),
           ("supd", (f"{loop}_pcas", f"{loop}_su", "VSS")),
           ("suk", ("VDD", f"{loop}_su", "VDD")))},
    "alpha": ("a_copy", "a_pbias", "VDD"),
    "alphac": ("x", "a_pcas", "a_copy"),
    "beta": ("b_copy", "b_pbias", "VDD"),
    "betac": ("sb", "b_pcas", "b_copy"),
    "subdc": ("sb", "sb", "sbm"),
    "subd": ("sbm", "sbm", "VSS"),
    "subc": ("x", "sb", "sx"),
    "sub": ("sx", "sbm", "VSS"),
    "outndc": ("x", "x", "xm"),
    "outnd": ("xm", "xm", "VSS"),
    "outnc": ("IREFN", "x", "on"),
    "outn": ("on", "xm", "VSS"),
    "outn1c": ("y", "x", "on1"),
    "outn1": ("on1", "xm", "VSS"),
    "outpdc": ("y", "y", "ym"),
    "outpd": ("ym", "ym", "VDD"),
    "outpc": ("IREFP", "y", "op"),
    "outp": ("op", "ym", "VDD"),
}
OUTPUT_PORTS = [f"ISRC{k}" for k in range(1, 5)] + [f"ISNK{k}" for k in range(1, 5)]
TOPOLOGY["tree"] = {
    "tpd": ("pg", "pg", "VDD"),
    "tpdc": ("IREFN", "IREFN", "pg"),
    "tpr": ("pf", "IREFN", "pg"),
    **{f"tps{k}": (f"ISRC{k}", "pf", "VDD") for k in range(1, 5)},
    "tnd": ("ng", "ng", "VSS"),
    "tndc": ("IREFP", "IREFP", "ng"),
    "tnr": ("nf", "IREFP", "ng"),
    **{f"tns{k}": (f"ns{k}", "nf", "VSS") for k in range(1, 5)},
    **{f"tnsc{k}": (f"ISNK{k}", "IREFP", f"ns{k}") for k in range(1, 5)},
}


def _inside_top(nets):
    """The core's and the tree's outputs are inner nets of iref_top."""
    return tuple({"IREFN": "irefn", "IREFP": "irefp"}.get(net, net) for net in nets)


TOPOLOGY["top"] = {name: _inside_top(nets) for template in ("core", "tree")
                   for name, nets in TOPOLOGY[template].items()}
PORTS = {"bmult": ["VDD", "VSS", "NBIAS", "PBIAS"], "core": ["VDD", "VSS", "IREFN", "IREFP"],
         "tree": ["VDD", "VSS", "IREFN", "IREFP", *OUTPUT_PORTS], "top": ["VDD", "VSS", *OUTPUT_PORTS]}
# nets the benches probe, labelled in the top cell
PROBES = {"bmult": ["s2", "g5"],
          "core": [f"{loop}_{net}" for loop in ("a", "b") for net in ("s2", "g5", "nbias", "pbias", "pcas", "su")]
          + ["x", "xm", "y", "ym", "sb", "sbm"]}
PROBES["tree"] = ["pg", "pf", "ng", "nf"]
PROBES["top"] = PROBES["core"] + ["irefn", "irefp"] + PROBES["tree"]


def build(cell, units):
    return geometry.build_cell(cell, units, TOPOLOGY[cell.template], RAILS,
                               PORTS[cell.template], PROBES[cell.template])


def report(layout):
    """Placement report: each array's pattern and its groups' centroids."""
    arrays = {}
    for array in layout.arrays:
        sums = {}
        for site in array.sites:
            entry = sums.setdefault(site.group, [0.0, 0.0, 0])
            entry[0] += site.x
            entry[1] += site.y
            entry[2] += 1
        arrays[array.name] = {
            "type": array.type,
            "unit": {"w": array.shape.w, "l": array.shape.l},
            "pattern": [" ".join(row) for row in reversed(array.grid)],
            "centroid_um": {g: [round(x / n, 3), round(y / n, 3)] for g, (x, y, n) in sorted(sums.items())},
            "centroid_sites": {g: [round(r, 3), round(c, 3)]
                               for g, (r, c) in sorted(pattern.centroids(array.grid).items())},
            "ring": {"tap": "p+" if array.type == "nmos" else "n+",
                     "centre_um": list(array.ring[:2]), "size_um": list(array.ring[2:])},
        }
    x1, y1, x2, y2 = layout.bbox
    placed = {"cell": layout.name, "bbox_um": [round(v, 3) for v in layout.bbox],
              "area_um2": round((x2 - x1) * (y2 - y1), 1),
              "ring_area_um2": round(sum(a.ring[2] * a.ring[3] for a in layout.arrays), 1),
              "gate_area_um2": round(gate_area(layout), 1), "arrays": arrays}
    if layout.caps:
        placed["caps"] = {cap.name: cap_report(cap) for cap in layout.caps}
    return placed


def cap_report(cap):
    """A capacitor block: its MIM devices, plates and outline, which holds no unit."""
    x1, y1, x2, y2 = cap.outline
    plate = (cap.w + 2 * geometry.CAP_BOTTOM) * (cap.l + 2 * geometry.CAP_BOTTOM)
    return {"type": "cap", "device": "cap_cmim", "unit": {"w": cap.w, "l": cap.l}, "count": len(cap.centres),
            "plates": {"top": cap.top, "bottom": cap.bottom},
            "centres_um": [[x, y] for x, y in cap.centres],
            "outline_um": [x1, y1, x2, y2],
            "mim_um2": round(len(cap.centres) * cap.w * cap.l, 1),
            "metal5_um2": round(len(cap.centres) * plate, 1),
            "outline_area_um2": round((x2 - x1) * (y2 - y1), 1)}


def gate_area(layout):
    """W L of every active unit, dummies left out."""
    return sum(a.shape.w * a.shape.l for a in layout.arrays for site in a.sites
               if site.group != pattern.DUMMY)


def main(design_path, build_dir):
    design = design_file.load(design_path)
    build_dir = Path(build_dir)
    for folder in ("mag", "layout", "gds"):
        (build_dir / folder).mkdir(parents=True, exist_ok=True)
    for name, cell in design.cells.items():
        layout = build(cell, design.units)
        gds = Path("..") / "gds" / f"{name}.gds"
        (build_dir / "mag" / f"{name}.tcl").write_text(tcl.write(layout, gds.as_posix()))
        placed = report(layout)
        (build_dir / "layout" / f"{name}.json").write_text(json.dumps(placed, indent=1) + "\n")
        x1, y1, x2, y2 = placed["bbox_um"]
        print(f"layout: wrote {build_dir}/mag/{name}.tcl and {build_dir}/layout/{name}.json; "
              f"{x2 - x1:.1f} x {y2 - y1:.1f} um, {placed['area_um2']:.0f} um2, rings "
              f"{placed['ring_area_um2']:.0f} um2 ({placed['area_um2'] / placed['ring_area_um2']:.2f} times), "
              f"gates {placed['gate_area_um2']:.0f} um2"
              + "".join(f", capacitor {cap} MIM {entry['mim_um2']:.0f} um2 in {entry['outline_area_um2']:.0f} um2"
                        for cap, entry in placed.get("caps", {}).items()))
