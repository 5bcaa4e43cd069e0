# ============================================================================
# render.py   renders cell netlists from the design file
# ============================================================================

import math
from pathlib import Path

import jinja2

from . import design as design_file

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates" / "cells"
RAILS = {"nmos": "VSS", "pmos": "VDD"}


def dummy_count(array, devices):
    """Dummy units of an array with one dummy row and column on every side.

    Counted from the array's planned size, apart from the layout's placement
    code, so that LVS compares two derivations. A common-centroid array with
    one odd group needs a centre site, so its column count is made odd.
    """
    counts = [devices[name].units for name in array.devices]
    columns = math.ceil(sum(counts) / array.rows)
    if array.style == "centroid" and any(count % 2 for count in counts) and columns % 2 == 0:
        columns += 1
    return (array.rows + 2) * (columns + 2) - sum(counts)


def dummies(cell, units):
    rows = []
    for array in cell.arrays.values():
        length = cell.devices[array.devices[0]].l
        rows.append({"array": array.name, "rail": RAILS[array.type],
                     "model": units[array.type].model, "w": units[array.type].w,
                     "l": length, "count": dummy_count(array, cell.devices)})
    return rows


def render_cell(design, name):
    cell = design.cells[name]
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    template_name = f"{cell.template}.spice.j2"
    template = env.get_template(template_name)
    try:
        source = design.path.resolve().relative_to(ROOT)
    except ValueError:
        source = design.path
    return template.render(cell=cell, units=design.units, dummies=dummies(cell, design.units),
                           source=source.as_posix(), template=f"templates/cells/{template_name}")


def main(design_path, build_dir):
    design = design_file.load(design_path)
    out = Path(build_dir) / "cells"
    out.mkdir(parents=True, exist_ok=True)
    for name in design.cells:
        (out / f"{name}.spice").write_text(render_cell(design, name))
        print(f"netlists: wrote {out}/{name}.spice")
