# ============================================================================
# capmirror.py   test template capmirror and its build
# ============================================================================

import json
import sys
from pathlib import Path

from truebias import design as design_file, layout, render
from truebias.layout import tcl

CASES = Path(__file__).resolve().parent
DESIGN = CASES / "design_capmirror.toml"
TEMPLATE = "capmirror"
DEVICES = {"mdc": "nmos", "md": "nmos", "mo": "nmos"}
TOPOLOGY = {"mdc": ("IN", "IN", "dm"), "md": ("dm", "dm", "VSS"), "mo": ("OUT", "dm", "VSS")}
PORTS = ["VSS", "IN", "OUT"]


def register(setitem=lambda table, key, value: table.__setitem__(key, value)):
    """Make template capmirror known to the design reader and the layout
    writer; tests pass monkeypatch.setitem so that it is undone."""
    setitem(design_file.TEMPLATES, TEMPLATE, DEVICES)
    setitem(layout.TOPOLOGY, TEMPLATE, TOPOLOGY)
    setitem(layout.PORTS, TEMPLATE, PORTS)
    setitem(layout.PROBES, TEMPLATE, [])


def write(build_dir, design_path=DESIGN):
    """Netlist, Magic script and placement report of every cell of the file,
    laid out as `make netlists layout` lays out build/."""
    design = design_file.load(design_path)
    build_dir = Path(build_dir)
    for folder in ("cells", "mag", "layout", "gds"):
        (build_dir / folder).mkdir(parents=True, exist_ok=True)
    for name, cell in design.cells.items():
        (build_dir / "cells" / f"{name}.spice").write_text(render.render_cell(design, name, CASES))
        built = layout.build(cell, design.units)
        (build_dir / "mag" / f"{name}.tcl").write_text(tcl.write(built, f"../gds/{name}.gds"))
        placed = layout.report(built)
        (build_dir / "layout" / f"{name}.json").write_text(json.dumps(placed, indent=1) + "\n")
        print(f"capmirror: wrote {build_dir}/cells, mag and layout of {name}, {placed['area_um2']:.0f} um2")


if __name__ == "__main__":
    register()
    write(sys.argv[1] if len(sys.argv) > 1 else "build/captry", sys.argv[2] if len(sys.argv) > 2 else DESIGN)
