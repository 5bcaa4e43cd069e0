# ============================================================================
# benchsize.py   model loop search against one ngspice deck a candidate
# ============================================================================

import time
from pathlib import Path

import numpy as np

from . import design as design_file, loop, screen, sizer

SUBSET = 12


def main(model_path, targets_path, build):
    targets = sizer.load_targets(targets_path)
    model = sizer.load_model(model_path)
    units = {kind: design_file.Unit(kind, device, float(model[device]["w_um"]))
             for kind, device in design_file.DEVICES.items()}
    w = units["nmos"].w
    temps = np.asarray(targets.temps_c)
    k = sizer._index27(temps)
    subs = [s for s in sizer.grid(targets) if sizer.centroid_ready(s)]

    started = time.perf_counter()
    solution = loop.solve(model, "tt", subs, temps, w)
    model_s = (time.perf_counter() - started) / len(subs)

    # an even spread of the candidates that hold the working state
    usable = np.flatnonzero(solution.ok.all(axis=1))
    if len(usable) < SUBSET:
        raise sizer.SizerError(f"bench-size: only {len(usable)} candidates keep the working state")
    picked = usable[np.linspace(0, len(usable) - 1, SUBSET).round().astype(int)]

    print(f"bench-size: model search of {len(subs)} candidates at tt over {len(temps)} temperatures, "
          f"{1e3 * model_s:.3f} ms a candidate")
    print(f"{'candidate':<34} {'model nA':>9} {'ngspice nA':>11} {'ngspice s':>10} {'ratio':>8}")
    ratios = []
    for index in picked:
        sub = subs[index]
        cell = sizer.CellSizes(f"bench{index}", sub.label, sub, targets.units_min)
        one = loop.solve(model, "tt", [sub], temps, w)
        started = time.perf_counter()
        found = screen.screen([cell], {"tt": one}, model, units, targets.vdd, temps,
                              Path(build) / "bench-size", 1, corners=("tt",))
        deck_s = time.perf_counter() - started
        ratios.append(deck_s / model_s)
        print(f"{sub.label:<34} {solution.current[index, k] * 1e9:9.2f} {found[0][0, 0, k] * 1e9:11.2f} "
              f"{deck_s:10.2f} {deck_s / model_s:8.0f}")
    print(f"bench-size: one ngspice deck a candidate costs {min(ratios):.0f} to {max(ratios):.0f} "
          "times the model search a candidate")
    return 0
