# ============================================================================
# sizer.py   beta-multiplier pair, weighting and output stage
# ============================================================================

import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import core as core_cell, design as design_file, layout, loop, matching, mismatch, render, screen, trim, tree
from .floorplan import CellSizes, cell_table, cells_area, centroid_ready, design_cells, with_rows
from .pairing import rank_pairs, show, supply_ua
from .rounding import resolve, whole_units
from .search import grid, in_window, screen_pairs, screened, solve_all
from .stage import Tables, device_parameters, gm, gm_per_id, line_fraction, mirror_noise, output_stage
from .targets import Targets, load_model, load_targets, scaled_length
from .weighting import CORNERS, SizerError, box_tc, index27

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

PREDICTIONS = ("i_a_na", "i_b_na", "weight_a", "weight_b", "gain_g", "i_core_na", "output_ratio",
               "tc_a_ppm", "tc_b_ppm", "tc_diff_ppm", "tc_ppm_tt", "tc_ppm_ss", "tc_ppm_ff", "tc_ppm_sf",
               "tc_ppm_fs", "gm_m1_us", "gm_m2_us", "line_pct_v", "line_src_pct_v", "line_snk_pct_v",
               "inoise_na", "isupply_ua", "area_um2", "startup_na", "tau_min_us", "tau_max_us", "tau_p_us",
               "tau_n_us", "core_settle_us", "startup_us", "top_noise_na", "gm_tree_p_us", "gm_tree_n_us",
               "sigma_i_a_pct", "sigma_i_b_pct",
               "sigma_tc_a_ppm", "sigma_tc_b_ppm", "sigma_core_pct", "yield_pct", "tc_p90_ppm")


@dataclass
class Result:
    targets: Targets
    units: dict
    cells: list
    core: tuple
    tree: tuple
    top: tuple
    prediction: dict
    trim: trim.Trim
    best: list


def size(model_path, targets_path, build, say=print):
    targets = load_targets(targets_path)
    model = load_model(model_path)
    ratio = targets.output_na / targets.core_na
    if abs(ratio - round(ratio)) > 1e-9:
        raise SizerError(f"{targets.path}: output_na / core_na = {ratio:g} is not a whole number of units")
    ratio = int(round(ratio))
    units = {kind: design_file.Unit(kind, device, float(model[device]["w_um"]))
             for kind, device in design_file.DEVICES.items()}
    w = units["nmos"].w
    temps = np.asarray(targets.temps_c)
    k = index27(temps)

    # every subcircuit at every corner
    subs = [s for s in grid(targets) if centroid_ready(s)]
    currents, ok = solve_all(model, targets, subs, w, say)
    i27 = currents[0][:, k]
    usable = in_window(currents, ok, targets)
    say(f"size: {int(usable.sum())} of {len(subs)} subcircuits keep the working state at every "
        f"corner with {targets.current_na[0]:g} to {targets.current_na[1]:g} nA at tt")

    # every pair in the model, then the same ranking on ngspice currents
    pairs = rank_pairs(currents, usable, targets, say)
    show("the model", pairs, subs, i27, say)
    simulated, passed, ranked, swept = screen_pairs(subs, usable, pairs, model, targets, units,
                                                    Path(build) / "size" / "screen", say)
    say(f"size: {int(passed.sum())} of {int(swept.sum())} keep the working state and the "
        "current window in ngspice")
    tc_model = box_tc(currents[0][passed], temps)
    tc_sim = box_tc(simulated[0][passed], temps)
    say(f"size: box TC at tt of those {int(passed.sum())}: {tc_model.min():.0f} to {tc_model.max():.0f} ppm/C "
        f"in the model, {tc_sim.min():.0f} to {tc_sim.max():.0f} ppm/C in ngspice")
    if not ranked:
        raise SizerError(f"no pair meets G <= {targets.gain_max:g} and {targets.isupply_ua:g} uA "
                         f"in ngspice; see [core] and [budget] of {targets.path}")
    show("ngspice", ranked, subs, simulated[0][:, k], say)
    best = ranked[0]
    sub_a, sub_b = subs[best.a], subs[best.b]
    say(f"size: model against ngspice at tt for the chosen pair: I_A {i27[best.a] * 1e9:.2f} and "
        f"{simulated[0][best.a, k] * 1e9:.2f} nA, TC_A {box_tc(currents[0][best.a], temps):.0f} and "
        f"{box_tc(simulated[0][best.a], temps):.0f} ppm/C, I_B {i27[best.b] * 1e9:.2f} and "
        f"{simulated[0][best.b, k] * 1e9:.2f} nA, TC_B {box_tc(currents[0][best.b], temps):.0f} and "
        f"{box_tc(simulated[0][best.b], temps):.0f} ppm/C")

    # the best pairs with M1, M2 and the mirror scaled, judged by their sampled mismatch
    core = targets.core_na * 1e-9
    best, sub_a, sub_b, sim_a, sim_b, mirror_choice = mismatch_choice(model, targets, units, subs, ranked,
                                                                      simulated, temps, build, say)

    # whole units, each choice re-solved in ngspice, the least box TC kept
    ideal_a = best.gain * core / sim_a[k]
    ideal_b = (best.gain - 1.0) * core / sim_b[k]
    even_min = targets.units_min + targets.units_min % 2
    resolve_mirror = mirror_choice or even_min
    simulated_cache = {}

    def simulated_a(sub):
        # one cell at tt, seeded by the model; the mirror units leave the current alone
        if sub not in simulated_cache:
            simulated_cache[sub] = None
            solutions = {"tt": loop.solve(model, "tt", [sub], temps, w)}
            if solutions["tt"].ok.all():
                cell = CellSizes(f"resolve_k{sub.ratio}", sub.label, sub, resolve_mirror)
                found = screen.screen([cell], solutions, model, units, targets.vdd, temps,
                                      Path(build) / "size" / "resolve", 1, say, corners=("tt",))
                result = screened(*(np.repeat(found[j][:, 0], len(CORNERS), axis=0) for j in range(3)),
                                  sub.ratio, temps, targets, window=False)
                if result["ok"]:
                    simulated_cache[sub] = found[0][0, 0]
        return simulated_cache[sub]

    # the mirror count of the mismatch objective, where it reached the goal
    steps = whole_units(ideal_a, ideal_b, even_min, max(targets.units_max, mirror_choice or 0), targets.copy_max)
    if mirror_choice:
        steps = [step for step in steps if step[0] == mirror_choice]
        if not steps:
            raise SizerError(f"no whole-unit weights fit the {mirror_choice} mirror units that the mismatch "
                             "objective took")
    chosen = None
    for mirror, n_a, n_b in steps:
        weight_a, weight_b = n_a / mirror, n_b / mirror
        residual_a = (weight_a - ideal_a) / ideal_a
        residual_b = (weight_b - ideal_b) / ideal_b
        rounded = weight_a * sim_a - weight_b * sim_b
        line = (f"size: weights {n_a}/{mirror} and {n_b}/{mirror} for {ideal_a:.4f} and {ideal_b:.4f}, "
                f"rounding residual x G {100 * best.gain * residual_a:+.2f} % (A) and "
                f"{100 * best.gain * residual_b:+.2f} % (B), box TC at tt {abs(box_tc(rounded, temps)):.0f} ppm/C")
        try:
            found = resolve(simulated_a, targets, sub_a, sub_b, weight_a, weight_b)
        except SizerError as error:
            say(f"{line}; {error}")
            continue
        say(f"{line}, {found[2]:.0f} ppm/C after the re-solve with M5 of {found[0].l5:g} and {found[1].l5:g} um")
        if chosen is None or found[2] < chosen[0] - 1e-9:
            chosen = (found[2], mirror, n_a, n_b, found[0], found[1])
    if chosen is None:
        raise SizerError("no whole-unit weighting keeps the core current after the re-solve")
    _, mirror, n_a, n_b, sub_a, sub_b = chosen
    weight_a, weight_b = n_a / mirror, n_b / mirror
    final_sim = screen.screen(
        [CellSizes("final_a", "", sub_a, mirror), CellSizes("final_b", "", sub_b, mirror)],
        {c: loop.solve(model, c, [sub_a, sub_b], temps, w) for c in CORNERS}, model, units,
        targets.vdd, temps, Path(build) / "size" / "final", len(os.sched_getaffinity(0)), say)[0]
    sim_out = weight_a * final_sim[:, 0] - weight_b * final_sim[:, 1]
    say(f"size: after the re-solve M5 is {sub_a.s5} x {sub_a.l5:g} um in A and {sub_b.s5} x "
        f"{sub_b.l5:g} um in B; in ngspice the core is "
        f"{sim_out[0, k] * 1e9:.2f} nA ({100 * (sim_out[0, k] / core - 1):+.2f} % from "
        f"{targets.core_na:g} nA) with box TCs of "
        + ", ".join(f"{abs(box_tc(sim_out[c], temps)):.0f}" for c in range(len(CORNERS)))
        + f" ppm/C at {', '.join(CORNERS)}")

    # simulation trim of the weights and the output ratio
    try:
        trimmed = trim.choose(final_sim[:, 0], final_sim[:, 1], temps, mirror, targets.output_na * 1e-9,
                              trim.candidates(mirror, targets.units_min, targets.copy_max))
    except trim.TrimError as error:
        raise SizerError(f"trim: {error}") from None
    say(f"size: trim in ngspice gives {trimmed.alpha_units}/{mirror} and {trimmed.beta_units}/{mirror} "
        f"with an output ratio of {trimmed.output_ratio}, {trimmed.i_out_na:.2f} nA out at tt, and box TCs of "
        + ", ".join(f"{trimmed.tc_ppm[c]:.0f}" for c in CORNERS) + f" ppm/C at {', '.join(CORNERS)}")

    # the model's figures of the chosen cells and weights
    figures, tt = model_figures(model, sub_a, sub_b, weight_a, weight_b, temps, w)
    i_a, i_b = tt.current[0], tt.current[1]
    gain = figures["gain_g"]
    output_core = trimmed.i_core_na * 1e-9

    # output stage at the trimmed core current
    output = output_stage(model, units, targets, output_core, trimmed.output_ratio)
    cells = [CellSizes("bmult_a", "beta-multiplier A, larger K2/K1", sub_a, mirror),
             CellSizes("bmult_b", "beta-multiplier B, smaller K2/K1", sub_b, mirror)]
    if sub_a.ratio <= sub_b.ratio:
        cells[0].about, cells[1].about = ("beta-multiplier A, the flatter current",
                                          "beta-multiplier B, the steeper current")

    # iref_core: both cells, the subtraction, the outputs and one start-up a loop
    i_beta = trimmed.beta_units / mirror * final_sim[0, 1, k]
    stacks = {"nmos": output["nmos_stack"], "pmos": output["pmos_stack"],
              "sub": core_cell.sub_stack(model, units, targets, i_beta)}
    ends = (targets.temps_c[0], targets.temps_c[-1])
    pullup, pullup_worst = core_cell.pullup_stack(units["pmos"], targets.vdd_max, ends, targets.pullup_na * 1e-9,
                                                  Path(build) / "size" / "pullup")
    say(f"size: start-up pull-up of {pullup} diode-connected units, at most {pullup_worst * 1e12:.1f} pA at "
        f"{core_cell.PULLUP_CORNER}, {targets.vdd_max:g} V and {ends[0]:g} to {ends[1]:g} C in ngspice")
    trim_units = {"mirror_units": mirror, "alpha_units": trimmed.alpha_units,
                  "beta_units": trimmed.beta_units, "output_ratio": trimmed.output_ratio}
    core_devices, core_arrays = core_cell.core_table(design_cells(cells, units), trim_units, stacks, pullup, units)
    startup_hand = 2 * max(core_cell.pullup_hand(model, units["pmos"], pullup, targets.vdd_max, t) for t in ends)

    # ibias_tree: the filter window from the rendered core, then the filter sizes
    tree_sizes = size_tree(model, targets, units, (core_devices, core_arrays), Path(build) / "size" / "tree", say)
    top_devices, top_arrays, top_caps = tree_sizes["top"]
    x1, y1, x2, y2 = layout.build(core_cell.design_cell(top_devices, top_arrays, name="iref_top", template="top",
                                                        caps=top_caps), units).bbox

    # predictions
    is_sq, n1, _ = device_parameters(model, "nmos", "tt", sub_a.l1, 27.0)
    specific1 = sub_a.m1 * w / sub_a.l1 * is_sq
    tables = Tables(build)
    line = []
    for index, cell in enumerate(cells):
        line.append(line_fraction(tables, cell.sub, mirror, units, tt.current[index][k],
                                  tt.vg1[index][k], tt.vds5[index][k], targets.vdd))
    alpha, beta = trimmed.alpha_units, trimmed.beta_units
    noise = (trimmed.output_ratio ** 2
             * (mirror_noise(model, "pmos", 10.0, units["pmos"].w, 1, mirror, alpha, i_a[k])
                + mirror_noise(model, "pmos", 10.0, units["pmos"].w, 1, mirror, beta, i_b[k]))
             + mirror_noise(model, "pmos", 10.0, units["pmos"].w, output["pmos_stack"], 1,
                            trimmed.output_ratio, output_core))
    prediction = {
        **figures,
        "weight_a": weight_a,
        "weight_b": weight_b,
        "output_ratio": float(trimmed.output_ratio),
        "gm_m1_us": float(gm(i_a[k], specific1, n1, 27.0)) * 1e6,
        "gm_m2_us": float(gm(i_a[k], specific1 * sub_a.ratio, n1, 27.0)) * 1e6,
        "line_pct_v": 100 * (gain * line[0] - (gain - 1) * line[1]),
        **{f"line_{kind}_pct_v": 100 * (gain * line[0] - (gain - 1) * line[1] + added)
           for kind, added in tree.copy_line(tables, units, targets.vdd).items()},
        "inoise_na": math.sqrt(noise) * 1e9,
        "isupply_ua": float(supply_ua(targets, i_a[k], i_b[k], gain)),
        "area_um2": (x2 - x1) * (y2 - y1),
        **tree_sizes["prediction"],
        "startup_na": startup_hand * 1e9,
        **mismatch_figures(model, sub_a, sub_b, temps, units, mirror, alpha, beta, (final_sim[0, 0], final_sim[0, 1]),
                           say, (core_devices, i_beta, output_core)),
    }
    return Result(targets, units, cells, (core_devices, core_arrays), tree_sizes["tree"], tree_sizes["top"],
                  prediction, trimmed,
                  [(subs[p.a], subs[p.b], p, i27[p.a], i27[p.b]) for p in pairs[:5]])


def size_tree(model, targets, units, core, folder, say=print):
    """The filter window and the sizes of ibias_tree and iref_top.

    The window's noise end takes the rendered core's IREFN noise at ff, the
    highest temperature and vdd_max, the tree's copies added, against
    noise_na; its start-up end takes what startup_us leaves after the core's
    own settling at ss, the lowest temperature and vdd_min. Returns the tree's
    and the top's tables and the predictions.
    """
    netlist = render.render_cell(design_file.Design(Path(targets.path), design_file.KIT, units,
                                                    {"iref_core": core_cell.design_cell(*core)}), "iref_core")
    folder = Path(folder)
    hot = ("ff", float(targets.temps_c[-1]), targets.vdd_max)
    cold = ("ss", float(targets.temps_c[0]), targets.vdd_min)
    resistance_hot = tree.series_resistance(units, *hot, folder / "series_hot")
    resistance_cold = tree.series_resistance(units, *cold, folder / "series_cold")
    freq, density = tree.core_noise(netlist, *hot, folder / "noise")
    settle = tree.core_settle(netlist, *cold, folder / "startup")

    # the copies' own noise and gm/ID at the output current
    copies = 0.0
    gm_id = {}
    for kind in ("pmos", "nmos"):
        copies = max(copies, math.sqrt(mirror_noise(model, kind, tree.LENGTH, units[kind].w,
                                                     tree.MIRROR_STACK, 1, 1, targets.output_na * 1e-9)))
        is_sq, n, _ = device_parameters(model, kind, "tt", tree.LENGTH, 27.0)
        gm_id[kind] = float(gm_per_id(targets.output_na * 1e-9, units[kind].w / tree.LENGTH * is_sq
                                      / tree.MIRROR_STACK, n, 27.0))
    win = tree.window(freq, density, targets.noise_na * 1e-9, copies, settle, targets.startup_us * 1e-6,
                      max(gm_id.values()))
    say(f"size: filter window {win.tau_min * 1e6:.1f} to {win.tau_max * 1e6:.1f} us: noise at ff and "
        f"{hot[1]:g} C {tree.filtered_noise(freq, density, 0.0, copies) * 1e9:.3f} nA unfiltered against "
        f"{targets.noise_na:g} nA, the core settles in {settle * 1e6:.0f} us at ss and {cold[1]:g} C, and a "
        f"filter takes {win.settle_factor:.2f} tau of the {targets.startup_us:g} us")
    series, sides, taus = tree.choose(win, resistance_hot, resistance_cold, targets.filter_margin)
    for kind, name in (("p", "source"), ("n", "sink")):
        say(f"size: {name} filter {series[kind]} series units and {sides[kind]:g} x {sides[kind]:g} um, tau "
            f"{taus[kind][0] * 1e6:.1f} us at ff with cap bcs and {taus[kind][1] * 1e6:.1f} us at ss with cap wcs; "
            f"margins {taus[kind][0] / win.tau_min if win.tau_min else math.inf:.2f} times tau_min and "
            f"{win.tau_max / taus[kind][1]:.2f} times under tau_max")
    devices, arrays, caps = tree.tree_table(series, sides, units)
    arrays = with_rows(devices, arrays, units, "tree")
    slowest = max(taus[kind][1] for kind in taus)
    filtered = tree.filtered_noise(freq, density, min(taus[kind][0] for kind in taus), copies)
    prediction = {"tau_min_us": win.tau_min * 1e6, "tau_max_us": win.tau_max * 1e6,
                  "tau_p_us": taus["p"][0] * 1e6, "tau_n_us": taus["n"][0] * 1e6,
                  "core_settle_us": settle * 1e6, "startup_us": (settle + win.settle_factor * slowest) * 1e6,
                  "top_noise_na": filtered * 1e9,
                  "gm_tree_p_us": gm_id["pmos"] * targets.output_na * 1e-3,
                  "gm_tree_n_us": gm_id["nmos"] * targets.output_na * 1e-3}
    top = tree.top_table(core, (devices, arrays, caps))
    return {"tree": (devices, arrays, caps), "top": top, "prediction": prediction}


def kit_coefficients():
    try:
        return mismatch.coefficients_of(matching.read())
    except matching.MatchingError as error:
        raise SizerError(str(error)) from None


def scaled_cells(model, targets, cells, say=print):
    """Each cell with M1 and M2 scaled by every pair_scale and length_scale:
    a dict of (cell, count, length) to its subcircuit.

    A length_scale that puts M1 and M2 on a length the model is not fitted
    at is left out with a message, and so is a scaled cell whose M1 and M2
    cannot share a point-symmetric array.
    """
    out = {}
    refused = {}
    for cell, sub in cells.items():
        for count in targets.pair_scale:
            for length in targets.length_scale:
                try:
                    scaled_length(model, sub.l1, length)
                except SizerError as error:
                    refused[(sub.l1, length)] = str(error)
                    continue
                scaled = mismatch.scale_pair(sub, count, length)
                if centroid_ready(scaled):
                    out[(cell, count, length)] = scaled
    for key in sorted(refused):
        say(f"size: left out of the mismatch front: {refused[key]}")
    return out


def mismatch_choice(model, targets, units, subs, ranked, simulated, temps, build, say=print):
    """The pair, M1-M2 scale and mirror count of least 90th-percentile box
    TC within the area budget, among the best ngspice pairs.

    Every scaled cell is swept in ngspice at every corner and mirror count
    first, because the size of M1 and M2 moves a cell's TC and the mirror
    count changes the rendered cell; a scaled pair that leaves the working
    state, the current window or the worst-corner margin is left out. The
    sampled dies carry the model's relative sensitivities about ngspice's
    currents.
    Returns (pair, sub_a, sub_b, I_A and I_B at tt, mirror units), the
    mirror units None where the goal is out of reach and the best nominal
    pair is kept.
    """
    coefficients = kit_coefficients()
    k = index27(temps)
    w = units["nmos"].w
    core = targets.core_na * 1e-9
    bases = [pair for pair in ranked[:targets.candidates] if pair.worst <= targets.tc_margin_ppm]
    variants = scaled_cells(model, targets, {i: subs[i] for pair in bases for i in (pair.a, pair.b)}, say)

    # the model seeds each sweep, so a cell it cannot solve is not swept
    distinct = list(dict.fromkeys(variants.values()))
    seeded = np.ones(len(distinct), dtype=bool)
    for corner in CORNERS:
        seeded &= loop.solve(model, corner, distinct, temps, w).ok.all(axis=1)
    for sub in (s for s, ok in zip(distinct, seeded) if not ok):
        say(f"size: {sub.label} left out of the mismatch front: the model finds no working state to seed "
            "its ngspice sweep")

    # every scaled cell at every mirror count once, in one ngspice screen
    picked = [(sub, mirror) for sub, ok in zip(distinct, seeded) if ok for mirror in targets.mirror_units]
    swept = {}
    if picked:
        cells = [CellSizes(f"scaled{j}", sub.label, sub, mirror) for j, (sub, mirror) in enumerate(picked)]
        solutions = {c: loop.solve(model, c, [sub for sub, _ in picked], temps, w) for c in CORNERS}
        found = screen.screen(cells, solutions, model, units, targets.vdd, temps,
                              Path(build) / "size" / "scaled", len(os.sched_getaffinity(0)), say)
        for j, (sub, mirror) in enumerate(picked):
            figures = (found[0][:, j], found[1][:, j], found[2][:, j], sub.ratio, temps, targets)
            if screened(*figures)["ok"]:
                swept[(sub, mirror)] = found[0][:, j]
            elif screened(*figures, window=False)["ok"]:
                swept[(sub, mirror)] = (f"{sub.label} leaves the current window of {targets.current_na[0]:g} to "
                                        f"{targets.current_na[1]:g} nA at tt in ngspice")
            else:
                swept[(sub, mirror)] = f"{sub.label} leaves the working state in ngspice"

    # one line for every mirror count left out for the same reason
    left_out = {}
    candidates = []
    for pair in bases:
        for count in targets.pair_scale:
            for length in targets.length_scale:
                if (pair.a, count, length) not in variants or (pair.b, count, length) not in variants:
                    continue
                sub_a, sub_b = variants[(pair.a, count, length)], variants[(pair.b, count, length)]
                for mirror in targets.mirror_units:
                    label = f"{sub_a.label} and {sub_b.label} MP={mirror}"
                    found = [swept.get((sub, mirror), f"{sub.label} has no ngspice sweep") for sub in (sub_a, sub_b)]
                    reasons = [x for x in found if isinstance(x, str)]
                    if reasons:
                        left_out.setdefault((sub_a.label, sub_b.label, "; ".join(reasons)), []).append(mirror)
                        continue
                    again = [p for p in rank_pairs(np.stack(found, axis=1), np.ones(2, dtype=bool), targets,
                                                   lambda line: None) if (p.a, p.b) == (0, 1)]
                    if not again or again[0].worst > targets.tc_margin_ppm:
                        reason = f"no weighting within {targets.tc_margin_ppm:g} ppm/C at every corner in ngspice"
                        left_out.setdefault((sub_a.label, sub_b.label, reason), []).append(mirror)
                        continue
                    gain = again[0].gain
                    weights = (gain * core / found[0][0, k], (gain - 1.0) * core / found[1][0, k])
                    try:
                        alpha, beta = mismatch.copy_units(weights, mirror, targets.units_min, targets.copy_max)
                        figures = mismatch.pair_figures(
                            model, "tt", sub_a, sub_b, temps, units, mirror, alpha, beta, coefficients,
                            nominal=(found[0][0], found[1][0]), weights=weights)[0]
                        area_um2 = cells_area([CellSizes("bmult_a", "", sub_a, mirror),
                                               CellSizes("bmult_b", "", sub_b, mirror)], units)
                    except SizerError as error:
                        left_out.setdefault((sub_a.label, sub_b.label, str(error)), []).append(mirror)
                        continue
                    candidates.append(mismatch.Candidate(label, gain, area_um2, figures,
                                                         (again[0], count, length, mirror, sub_a, sub_b, found)))
    for (label_a, label_b, reason), mirrors in left_out.items():
        say(f"size: {label_a} and {label_b} MP={'/'.join(str(m) for m in mirrors)} left out of the mismatch "
            f"front: {reason}")
    say(f"size: mismatch front at tt, {mismatch.DIES} sampled dies a pair, budget {targets.area_um2:g} um2 "
        "for both cells")
    for line in mismatch.front_lines(candidates, targets.area_um2):
        say("    " + line)
    chosen, reached = mismatch.choose(candidates, targets.area_um2)
    pair, count, length, mirror, sub_a, sub_b, found = chosen.payload
    say(f"size: the mismatch objective takes {chosen.label} (pair_scale {count}, length_scale {length}, "
        f"G = {pair.gain:.2f}, {pair.worst:.0f} ppm/C at the worst corner in ngspice), "
        f"{100 * chosen.figures.yield_:.1f} % at or under {mismatch.TC_LIMIT:g} ppm/C"
        + ("" if reached else f"; no pair within the budget keeps the core within "
                              f"{100 * mismatch.SIGMA_LIMIT:g} %, so the goal is out of reach"))
    if not reached:
        # past the linear model the sampled figures do not rank, so the best
        # nominal pair is kept
        best = ranked[0]
        say(f"size: the best nominal pair {subs[best.a].label} and {subs[best.b].label} is kept")
        return best, subs[best.a], subs[best.b], simulated[0][best.a], simulated[0][best.b], None
    return pair, sub_a, sub_b, found[0][0], found[1][0], mirror


def mismatch_figures(model, sub_a, sub_b, temps, units, mirror, alpha, beta, nominal, say=print, core=None):
    """Sampled mismatch of the chosen cells and the trimmed weights at tt,
    from the kit's coefficients, about ngspice's nominal currents. core, when
    given, is (devices, I_beta, I_core) of iref_core, whose own mirrors then
    add their ratio errors."""
    coefficients = kit_coefficients()
    mirrors = core_cell.mismatch_mirrors(model, units, coefficients, *core) if core else ()
    pair, (nominal_a, sens_a, params_a), (nominal_b, sens_b, params_b) = mismatch.pair_figures(
        model, "tt", sub_a, sub_b, temps, units, mirror, alpha, beta, coefficients, nominal=nominal,
        mirrors=mirrors)
    sigma_i_a, sigma_tc_a = mismatch.cell_sigmas(nominal_a, sens_a, params_a, temps)
    sigma_i_b, sigma_tc_b = mismatch.cell_sigmas(nominal_b, sens_b, params_b, temps)
    say(f"size: mismatch at tt over {mismatch.DIES} sampled dies: sigma(I)/I {100 * sigma_i_a:.1f} % (A) and "
        f"{100 * sigma_i_b:.1f} % (B), sigma(TC) {sigma_tc_a:.0f} and {sigma_tc_b:.0f} ppm/C; the weighted core "
        f"spreads by {100 * pair.sigma_rel:.1f} %, {pair.lost} dies reach zero, {100 * pair.yield_:.1f} % are at "
        f"or under {mismatch.TC_LIMIT:g} ppm/C, and the 90th percentile is {pair.tc_p90:.0f} ppm/C")
    if pair.sigma_rel > mismatch.SIGMA_LIMIT:
        say(f"size: the core's sigma(I)/I passes {100 * mismatch.SIGMA_LIMIT:g} %, where the linear model no "
            "longer holds, so the mismatch goal is out of reach with these cells")
    return {"sigma_i_a_pct": 100 * sigma_i_a, "sigma_i_b_pct": 100 * sigma_i_b, "sigma_tc_a_ppm": sigma_tc_a,
            "sigma_tc_b_ppm": sigma_tc_b, "sigma_core_pct": 100 * pair.sigma_rel, "yield_pct": 100 * pair.yield_,
            "tc_p90_ppm": pair.tc_p90}


def model_figures(model, sub_a, sub_b, weight_a, weight_b, temps_c, w):
    """The model's currents, gain and TCs of a weighted pair: a dict of the
    predictions' names, and the loop solution at tt."""
    temps = np.asarray(temps_c, dtype=float)
    k = index27(temps)
    found = {}
    for corner in CORNERS:
        solution = loop.Batch(model, corner, [sub_a, sub_b], temps, w).solve()
        if not solution.ok.all():
            raise SizerError(f"the model leaves the working state of the chosen pair at {corner}")
        found[corner] = solution
    tt = found["tt"]
    i_a, i_b = tt.current[0], tt.current[1]
    out = {c: weight_a * found[c].current[0] - weight_b * found[c].current[1] for c in CORNERS}
    i_core = out["tt"][k]
    if i_core <= 0:
        raise SizerError(f"the model puts the core current of the chosen weights at {i_core * 1e9:.2f} nA")
    figures = {
        "i_a_na": float(i_a[k]) * 1e9,
        "i_b_na": float(i_b[k]) * 1e9,
        "gain_g": float(weight_a * i_a[k] / i_core),
        "i_core_na": float(i_core) * 1e9,
        "tc_a_ppm": float(box_tc(i_a, temps)),
        "tc_b_ppm": float(box_tc(i_b, temps)),
        "tc_diff_ppm": float(box_tc(i_b, temps) - box_tc(i_a, temps)),
        **{f"tc_ppm_{c}": float(abs(box_tc(out[c], temps))) for c in CORNERS},
    }
    return figures, tt



# ----------------------------------------------------------------------------
# Design file
# ----------------------------------------------------------------------------

def _rule(title):
    return ["# " + "-" * 76, f"# {title}", "# " + "-" * 76, ""]


def _decimal(value):
    """A length or width with its decimal point, as a user writes it."""
    return repr(round(float(value), 4))


def _figure(value):
    return f"{value:.4g}"


def format_design(result):
    lines = ["# " + "=" * 76,
             "# nanobias.toml   device sizes of the nanobias cells",
             "# " + "=" * 76,
             "# Generated by `make size` (python -m truebias.cli size) from",
             "# design/targets.toml and model/ekv_fit.toml. Do not edit.", "",
             f'kit = "{design_file.KIT}"', ""]
    lines += _rule("Units")
    for kind, unit in result.units.items():
        lines += [f"[unit.{kind}]", f'device = "{unit.model}"', f"w      = {_decimal(unit.w)}", ""]
    for cell in result.cells:
        devices, arrays = cell_table(cell, result.units)
        lines += _rule(cell.name)
        lines += [f"[cell.{cell.name}]", 'template = "bmult"', f'about    = "{cell.about}"', "",
                  f"[cell.{cell.name}.device]"]
        lines += [core_cell.device_line(name, *spec) for name, spec in devices.items()]
        lines.append("")
        for name, (kind, style, rows, members) in arrays.items():
            listed = ", ".join(f'"{m}"' for m in members)
            lines += [f"[cell.{cell.name}.array.{name}]", f'type    = "{kind}"', f'style   = "{style}"',
                      f"rows    = {rows}", f"devices = [{listed}]", ""]
    lines += _rule("iref_core")
    lines += ["# The two cells drawn again inside the core with the loop as prefix,",
              "# each weight a copy of its cell's mirror in that cell's array, the",
              "# outputs at the trim's ratio and one start-up circuit a loop.", ""]
    lines += core_cell.format_cell(*result.core).splitlines()
    lines += _rule("ibias_tree")
    lines += ["# A pMOS diode fed by IREFN and an nMOS diode fed by IREFP, each with a",
              "# bias diode under it that sets its series device's gate, four copies",
              "# of each, the sinks cascoded, and one filter on each gate line.", ""]
    lines += core_cell.format_cell(*result.tree[:2], about="bias tree of four sources and four sinks",
                                   name="ibias_tree", template="tree", caps=result.tree[2]).splitlines()
    lines += _rule("iref_top")
    lines += ["# iref_core and ibias_tree drawn whole, the core's outputs joined to the",
              "# tree's diodes inside the cell.", ""]
    lines += core_cell.format_cell(*result.top[:2], about="reference with its bias tree",
                                   name="iref_top", template="top", caps=result.top[2]).splitlines()
    lines += _rule("Predictions")
    lines += ["# Appendix C model at tt, 27 C and 3.3 V unless named. TCs are box",
              "# TCs from -20 C to 80 C, the weighted ones with weight_a and weight_b,",
              "# the weights of the whole-unit step before the trim. output_ratio is",
              "# the trimmed one that iref_core builds, area_um2 iref_top's drawn box",
              "# and startup_na both pull-ups at ff and vdd_max by hand from the model.", "",
              "[prediction]"]
    lines += [f"{name:<12} = {_figure(result.prediction[name])}" for name in PREDICTIONS]
    tr = result.trim
    lines += ["", *_rule("Trim"),
              "# ngspice sweeps of the rendered cells at every corner, with the whole",
              "# units of least worst-corner box TC and the output at output_na at tt.", "",
              "[trim]",
              f"{'mirror_units':<12} = {tr.mirror_units}",
              f"{'alpha_units':<12} = {tr.alpha_units}",
              f"{'beta_units':<12} = {tr.beta_units}",
              f"{'output_ratio':<12} = {tr.output_ratio}",
              f"{'weight_a':<12} = {_figure(tr.weight_a)}",
              f"{'weight_b':<12} = {_figure(tr.weight_b)}",
              f"{'i_core_na':<12} = {_figure(tr.i_core_na)}",
              f"{'i_out_na':<12} = {_figure(tr.i_out_na)}"]
    lines += [f"{'tc_ppm_' + c:<12} = {_figure(tr.tc_ppm[c])}" for c in CORNERS]
    return "\n".join(lines) + "\n"


def report(result, say=print):
    for name in PREDICTIONS:
        say(f"{name} = {_figure(result.prediction[name])}")


def main(model_path, targets_path, build, out, say=print):
    result = size(model_path, targets_path, build, say)
    report(result, say)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(format_design(result))
    say(f"size: wrote {out}")
    return out
