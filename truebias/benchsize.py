# ============================================================================
# benchsize.py   sizer timing: model search and ngspice screens
# ============================================================================

import time
from pathlib import Path

import numpy as np

from . import design as design_file, loop, screen
from .floorplan import CellSizes, centroid_ready
from .pairing import RANK_MIN, choose_screen, rank_agreement, rank_pairs, short_choice
from .search import grid, in_window, screen_all, short_list, solve_all
from .targets import load_model, load_targets
from .weighting import SizerError, index27

SUBSET = 12


def quiet(line):
    pass


def main(model_path, targets_path, build):
    targets = load_targets(targets_path)
    model = load_model(model_path)
    units = {kind: design_file.Unit(kind, device, float(model[device]["w_um"]))
             for kind, device in design_file.DEVICES.items()}
    w = units["nmos"].w
    temps = np.asarray(targets.temps_c)
    k = index27(temps)
    subs = [s for s in grid(targets) if centroid_ready(s)]

    started = time.perf_counter()
    solution = loop.solve(model, "tt", subs, temps, w)
    model_s = (time.perf_counter() - started) / len(subs)

    # an even spread of the candidates that hold the working state
    usable = np.flatnonzero(solution.ok.all(axis=1))
    if len(usable) < SUBSET:
        raise SizerError(f"bench-size: only {len(usable)} candidates keep the working state")
    picked = usable[np.linspace(0, len(usable) - 1, SUBSET).round().astype(int)]

    print(f"bench-size: model search of {len(subs)} candidates at tt over {len(temps)} temperatures, "
          f"{1e3 * model_s:.3f} ms a candidate")
    print(f"{'candidate':<34} {'model nA':>9} {'ngspice nA':>11} {'ngspice s':>10} {'ratio':>8}")
    ratios = []
    for index in picked:
        sub = subs[index]
        cell = CellSizes(f"bench{index}", sub.label, sub, targets.units_min)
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

    # short and full screen, one after the other on the same workers
    currents, ok = solve_all(model, targets, subs, w, quiet)
    window = in_window(currents, ok, targets)
    pairs = rank_pairs(currents, window, targets, quiet)
    best, control = short_list(pairs, window)
    short = best | control
    runs = {}
    for name, mask in (("short", short), ("full", window)):
        started = time.perf_counter()
        folder = Path(build) / "bench-size" / name
        simulated, passed = screen_all(subs, mask, model, targets, units, folder, quiet)
        ranked = rank_pairs(simulated, passed, targets, quiet)
        try:
            count, rho = rank_agreement(pairs, ranked)
            figure = f"{rho:8.4f}"
        except SizerError as error:
            count, rho, figure = 0, None, f"undefined ({error})"
        took = time.perf_counter() - started
        runs[name] = (simulated, ranked, rho)
        print(f"bench-size: {name:<5} screen of {int(mask.sum()):4d} subcircuits in {took:7.1f} s, "
              f"rank correlation over {count:6d} pairs {figure}")

    # the sizer's verdict on the short screen, and its agreement with the full one
    chosen, control_beats = short_choice(runs["short"][1], best)
    rho = runs["short"][2]
    verdict = "full" if chosen is None or rho is None else choose_screen(rho, control_beats)
    ahead = "a control pair" if control_beats else "no control pair"
    print(f"bench-size: the sizer keeps the {verdict} screen, with a rank correlation limit of "
          f"{RANK_MIN:g} and {ahead} ahead of the model's best subcircuits")
    both = np.isfinite(runs["short"][0]).all(axis=(0, 2)) & np.isfinite(runs["full"][0]).all(axis=(0, 2))
    if both.any():
        spread = np.abs(runs["short"][0][:, both] / runs["full"][0][:, both] - 1.0).max()
        agree = "have the same currents" if spread == 0 else f"agree within {100 * spread:.2g} %"
        print(f"bench-size: the {int(both.sum())} subcircuits of both screens {agree} in both")
    return 0
