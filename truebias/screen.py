# ============================================================================
# screen.py   ngspice sweeps of the sizer's short list
# ============================================================================
# Each subcircuit is rendered with the cell template and swept alone from
# 27 C up to 80 C and down to -20 C in 1 C steps, so that every point starts
# from its neighbour and the sweep keeps the working state that the model's
# node voltages seed at 27 C.

import concurrent.futures
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design as design_file, ekv, loop, render, spice
from .floorplan import design_cells

SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
RUN_TIMEOUT_S = 120

# ngspice's default reltol of 1e-3 leaves errors of a few 0.1 % in the loop
# current, which is larger than the weighted TC being ranked
RELTOL = 1e-5
UP = np.arange(27, 81)
DOWN = np.arange(27, -21, -1)


class ScreenError(Exception):
    pass


@dataclass
class Job:
    index: int
    corner: str
    netlist: str
    cell: str
    vdd: float
    nodes: dict
    folder: Path


def deck(job):
    nodesets = " ".join(f"v(x.{node})={value:.4f}" for node, value in job.nodes.items())
    return f"""* {job.cell} at {job.corner}: screening sweep of the sizer
.lib cornerMOShv.lib {SECTIONS[job.corner]}
{job.netlist}
.options reltol={RELTOL:g}
vdd vdd 0 {job.vdd}
x vdd 0 nbias pbias {job.cell}
.nodeset v(nbias)={job.nodes['NBIAS']:.4f} v(pbias)={job.nodes['PBIAS']:.4f} {nodesets}

.control
set num_threads = 1
set wr_singlescale
option numdgt = 8
dc temp 27 80 1
wrdata up.txt i(vdd) v(x.s2) v(x.g5)
destroy all
dc temp 27 -20 -1
wrdata down.txt i(vdd) v(x.s2) v(x.g5)
.endc
.end
"""


def run(job):
    job.folder.mkdir(parents=True, exist_ok=True)
    spice.copy_spiceinit(job.folder, ScreenError)
    (job.folder / "screen.sp").write_text(deck(job))
    for name in ("up.txt", "down.txt"):
        (job.folder / name).unlink(missing_ok=True)
    result, log = spice.run(f"{job.cell} {job.corner}", job.folder, "screen.sp", RUN_TIMEOUT_S, ScreenError)
    if result.returncode != 0:
        raise ScreenError(f"{job.folder}/screen.sp: ngspice ended with status {result.returncode}")

    # both sweeps
    try:
        up = spice.read_table(job.folder / "up.txt", UP, 4, ScreenError)
        down = spice.read_table(job.folder / "down.txt", DOWN, 4, ScreenError)
    except ScreenError as error:
        raise ScreenError(f"{job.folder}/screen.sp: {error}") from None
    data = np.vstack([down[::-1], up[1:]])
    return job.index, job.corner, data[:, 0], -data[:, 1] / 3.0, data[:, 2], data[:, 3]


def nodes_of(solution, k, vdd, model, corner, mirror_units, units):
    """Model node voltages at 27 C as nodesets."""
    current = solution.current[k, :]
    temps = solution.temps_c
    at = int(np.flatnonzero(np.isclose(temps, 27.0))[0])
    p = loop.parameters(model, design_file.DEVICES["pmos"], corner, 10.0, [27.0])
    specific = units["pmos"].w / 10.0 * mirror_units * float(p.is_per_square[0])
    vp = ekv.thermal_voltage(27.0) * float(loop.shape_inverse(current[at] / specific))
    vsg = float(p.vt0[0]) + float(p.n[0]) * vp
    return {"NBIAS": float(solution.vg1[k, at]), "PBIAS": vdd - vsg,
            "g5": float(solution.vg5[k, at]), "s2": float(solution.vds5[k, at])}


def screen(cells, solutions, model, units, vdd, temps_c, folder, jobs, say=print, corners=tuple(SECTIONS)):
    """Currents, V_DS5 and gate of M6 of each cell at every corner on temps_c.

    cells are floorplan.CellSizes with distinct names, and solutions maps each
    corner to the model's loop.Solution of the same cells in the same order.
    Returns three arrays of shape (corners, cells, temps).
    """
    built = design_cells(cells, units)
    entries = []
    for k, cell in enumerate(cells):
        design = design_file.Design(Path("design/targets.toml"), design_file.KIT, units,
                                    {cell.name: built[cell.name]})
        netlist = render.render_cell(design, cell.name)
        nodes = {corner: nodes_of(solutions[corner], k, vdd, model, corner, cell.mirror_units, units)
                 for corner in corners}
        entries.append((cell.name, netlist, nodes))
    found = sweep(entries, vdd, temps_c, folder, jobs, corners)
    if len(cells) > 1:
        say(f"size: screened {len(cells)} subcircuits in {len(cells) * len(corners)} ngspice runs")
    return found


def sweep(entries, vdd, temps_c, folder, jobs, corners=tuple(SECTIONS)):
    """Temperature sweeps of rendered cells, one run a cell and corner.

    entries are (name, netlist, nodesets by corner). Returns the current,
    V_DS5 and gate of M6 on temps_c, each of shape (corners, cells, temps).
    """
    work = [Job(k, corner, netlist, name, vdd, nodes[corner], Path(folder) / f"{name}_{corner}")
            for k, (name, netlist, nodes) in enumerate(entries) for corner in corners]
    shape = (len(corners), len(entries), len(temps_c))
    current, vds5, vg5 = (np.full(shape, np.nan) for _ in range(3))
    order = list(corners)
    wanted = np.asarray(temps_c, dtype=float)
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        for index, corner, temps, i, s2, g5 in pool.map(run, work):
            pick = [int(np.flatnonzero(np.isclose(temps, t))[0]) for t in wanted]
            c = order.index(corner)
            current[c, index], vds5[c, index], vg5[c, index] = i[pick], s2[pick], g5[pick]
    return current, vds5, vg5
