# ============================================================================
# render.py   renders cell netlists from the design file
# ============================================================================

from pathlib import Path

import jinja2

from . import design as design_file
from .layout import pattern

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates" / "cells"
RAILS = {"nmos": "VSS", "pmos": "VDD"}


def dummies(cell, units):
    rows = []
    for array in cell.arrays.values():
        counts = {name: cell.devices[name].units for name in array.devices}
        length = cell.devices[array.devices[0]].l
        rows.append({"array": array.name, "rail": RAILS[array.type],
                     "model": units[array.type].model, "w": units[array.type].w,
                     "l": length, "count": pattern.dummy_count(array.style, counts, array.rows)})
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
