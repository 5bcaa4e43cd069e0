# ============================================================================
# benchchar.py   batched sweeps against one deck a bias point
# ============================================================================

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import char
from . import design as design_file

SUBSET_VGS_MV = range(0, 2001, 100)
SUBSET_TEMP_C = 27
SUBSET_VDS = 1.0

POINT_DECK = """* {model}: one bias point
.lib cornerMOShv.lib mos_tt
vg g 0 {vg}
vd d 0 {vd}
x1 d g 0 0 {model} w={w}u l={l}u
.control
set num_threads = 1
set temp = {temp}
op
print @n.x1.n{model}[ide] @n.x1.n{model}[gm] @n.x1.n{model}[gds]
.endc
.end
"""


def _point(unit, vgs_mv, folder):
    folder.mkdir(parents=True, exist_ok=True)
    char.copy_spiceinit(folder)
    sign = -1.0 if unit.type == "pmos" else 1.0
    (folder / "point.sp").write_text(POINT_DECK.format(
        model=unit.model, vg=sign * vgs_mv / 1000, vd=sign * SUBSET_VDS, w=unit.w, l=10,
        temp=SUBSET_TEMP_C))
    log = char.run_ngspice(f"{unit.model} point {vgs_mv} mV", folder, "point.sp")
    if "gm" not in log:
        raise char.CharError(f"{unit.model} point {vgs_mv} mV: no operating point printed")


def main(design_path, build, jobs):
    design = design_file.load(design_path)
    root = Path(build) / "bench-char"

    started = time.perf_counter()
    decks = char.characterise(design_path, root, jobs)
    grid_s = time.perf_counter() - started
    stored = sum(char.stored_rows(deck) for deck in decks)

    units = list(design.units.values())
    points = [(unit, mv) for unit in units for mv in SUBSET_VGS_MV]
    started = time.perf_counter()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda job: _point(job[0], job[1], root / "points" / f"{job[0].model}_{job[1]}"),
                      points))
    subset_s = time.perf_counter() - started

    per_grid = grid_s / stored
    per_point = subset_s / len(points)
    print(f"bench-char: {jobs} workers")
    print(f"bench-char: grid   {len(decks)} sweep decks and {len(design.units)} noise decks, "
          f"{stored} stored points ({char.STORE_EVERY} times as many simulated) in {grid_s:.1f} s "
          f"({1e6 * per_grid:.1f} us a stored point)")
    print(f"bench-char: subset {len(points)} points, one deck each, in {subset_s:.1f} s "
          f"({1e3 * per_point:.1f} ms a point)")
    print(f"bench-char: one deck a point costs {per_point / per_grid:.0f} times the batched grid a point")
    return 0
