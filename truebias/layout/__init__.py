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
PORTS = {"bmult": ["VDD", "VSS", "NBIAS", "PBIAS"]}
PROBES = {"bmult": ["s2", "g5"]}
RAILS = {"nmos": "VSS", "pmos": "VDD"}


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
    return {"cell": layout.name, "bbox_um": [round(v, 3) for v in layout.bbox], "arrays": arrays}


def main(design_path, build_dir):
    design = design_file.load(design_path)
    build_dir = Path(build_dir)
    for folder in ("mag", "layout", "gds"):
        (build_dir / folder).mkdir(parents=True, exist_ok=True)
    for name, cell in design.cells.items():
        layout = build(cell, design.units)
        gds = Path("..") / "gds" / f"{name}.gds"
        (build_dir / "mag" / f"{name}.tcl").write_text(tcl.write(layout, gds.as_posix()))
        (build_dir / "layout" / f"{name}.json").write_text(json.dumps(report(layout), indent=1) + "\n")
        print(f"layout: wrote {build_dir}/mag/{name}.tcl and {build_dir}/layout/{name}.json")
