# ============================================================================
# render.py   renders cell netlists from the design file
# ============================================================================

import math
from pathlib import Path

import jinja2

from . import design as design_file

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates" / "cells"
BENCHES = ROOT / "templates" / "benches"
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


def _template(folder, name):
    folders = [folder] if Path(folder) == TEMPLATES else [folder, TEMPLATES]
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(folders),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template(name)


def _source(design):
    """The design file as the generated header names it."""
    try:
        return design.path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return design.path.as_posix()


def render_cell(design, name, folder=TEMPLATES):
    """The cell's netlist from its template in folder, which may import
    devices.j2 of templates/cells."""
    cell = design.cells[name]
    template_name = f"{cell.template}.spice.j2"
    try:
        shown = (Path(folder).resolve() / template_name).relative_to(ROOT).as_posix()
    except ValueError:
        shown = (Path(folder) / template_name).as_posix()
    netlist = _template(folder, template_name).render(
        cell=cell, units=design.units, dummies=dummies(cell, design.units), source=_source(design),
        template=shown)

    # the layout draws every capacitor of the design file, the netlist only
    # those its template asks for
    lines = {line.split()[0].lower() for line in netlist.splitlines() if line.strip()}
    for cap in cell.caps.values():
        if any(f"xc{label}".lower() not in lines for label in design_file.instance_labels(cap.name, cap.count)):
            raise design_file.DesignError(f"{design.path}: [cell.{name}] cap '{cap.name}' is not drawn "
                                          f"by template '{cell.template}'")
    return netlist


def render_pair_bench(design):
    """The weighted pair bench of bmult_a and bmult_b with the trim's units."""
    trim = design.trim
    missing = [key for key in ("mirror_units", "alpha_units", "beta_units", "i_core_na") if key not in trim]
    if missing:
        raise design_file.DesignError(f"{design.path}: [trim] has no {', '.join(missing)}")
    cells = design.cells
    return _template(BENCHES, "bmult_pair.sp.j2").render(
        source=_source(design), template="templates/benches/bmult_pair.sp.j2",
        ratio_a=f"{cells['bmult_a'].ratio:g}", ratio_b=f"{cells['bmult_b'].ratio:g}",
        mirror=int(trim["mirror_units"]), alpha=int(trim["alpha_units"]), beta=int(trim["beta_units"]),
        i_trim=f"{trim['i_core_na']:g}")


def main(design_path, build_dir):
    design = design_file.load(design_path)
    out = Path(build_dir) / "cells"
    out.mkdir(parents=True, exist_ok=True)
    for name in design.cells:
        (out / f"{name}.spice").write_text(render_cell(design, name))
        print(f"netlists: wrote {out}/{name}.spice")
    if not design.trim:
        print(f"netlists: {design.path} has no [trim], so build/benches/bmult_pair.sp is not written")
        return
    benches = Path(build_dir) / "benches"
    benches.mkdir(parents=True, exist_ok=True)
    (benches / "bmult_pair.sp").write_text(render_pair_bench(design))
    print(f"netlists: wrote {benches}/bmult_pair.sp")
