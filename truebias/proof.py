# ============================================================================
# proof.py   sizer predictions against ngspice on the rendered cells
# ============================================================================

import math
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design as design_file, ekv, loop, screen, spice
from .search import screened
from .targets import load_model, load_targets
from .weighting import CORNERS, SizerError, box_tc, index27


# relative error allowed for each kind of figure, and the difference in
# ppm/C allowed for a weighted TC
TOLERANCE = {"current": 0.15, "gm": 0.15, "tc": 0.25, "line": 0.30, "trim_current": 0.02, "sigma": 0.25,
             "noise": 0.30, "startup": 0.10, "startup_estimate": 0.20, "area": 0.15}
PPM_TOLERANCE = {"weighted": 150.0, "trim_tc": 10.0}
# kinds held in percentage points, within the binomial spread of the samples
POINTS = {"yield"}

# The trim's figures come from ngspice on the same netlists and the same
# temperature grid, so they are held far tighter than the model's.
ROWS = ([("i_a_na", "tt", "current"), ("i_b_na", "tt", "current"), ("i_core_na", "tt", "current"),
         ("gm_m1_us", "tt", "gm"), ("gm_m2_us", "tt", "gm"),
         ("tc_a_ppm", "tt", "tc"), ("tc_b_ppm", "tt", "tc"), ("tc_diff_ppm", "tt", "tc")]
        + [(f"tc_ppm_{corner}", corner, "weighted") for corner in CORNERS]
        + [("line_pct_v", "tt", "line"), ("trim_i_core_na", "tt", "trim_current")]
        + [(f"trim_tc_ppm_{corner}", corner, "trim_tc") for corner in CORNERS]
        + [(f"sigma_{figure}", "tt", "sigma") for figure in ("i_a_pct", "i_b_pct", "tc_a_ppm", "tc_b_ppm")]
        + [("yield_pct", "tt", "yield")]
        + [("core_iout_na", "tt", "current"), ("core_tc_ppm", "tt", "weighted"),
           ("trim_core_iout_na", "tt", "trim_current"), ("trim_core_tc_ppm", "tt", "trim_tc"),
           ("inoise_na", "tt", "noise"), ("startup_na", "ff_hot", "startup")]
        + [("top_startup_us", "ss_cold", "startup_estimate")]
        + [(f"line_{kind}_pct_v", corner, "line") for kind in ("src", "snk") for corner in ("tt", "ff_hot")]
        + [("area_um2", "drawn", "area")])

# mismatch figures from signoff's Monte Carlo at tt, with its default seeds
SIGNOFF_CONFIG = "signoff/nanobias.toml"
MC_SAMPLES = 30
MC_LEAST = 27
SPREADS = {"sigma_i_a_pct": "i_a_na", "sigma_i_b_pct": "i_b_na",
           "sigma_tc_a_ppm": "tc_a_ppm", "sigma_tc_b_ppm": "tc_b_ppm"}

# the benches of iref_core and iref_top, nominal on the schematics, at the
# corner each row names: (bench, printed name, which of its values). A
# figure printed once a run is 'one'; the top's benches print one a output,
# the four sources first, and a row takes the largest of all, of the sources
# or of the sinks. The startup bench prints its eight outputs for the start
# from 0 V and then for the restart, and the sizer's estimate is of the
# former.
SIM_FIGURES = {
    ("core_iout_na", "tt"): ("core_dc", "iout_n_na", "one"),
    ("trim_core_iout_na", "tt"): ("core_dc", "iout_n_na", "one"),
    ("core_tc_ppm", "tt"): ("core_temp", "tc_n_ppm", "one"),
    ("trim_core_tc_ppm", "tt"): ("core_temp", "tc_n_ppm", "one"),
    ("inoise_na", "tt"): ("core_noise", "inoise_n_na", "one"),
    ("startup_na", "ff_hot"): ("core_dc", "startup_na", "one"),
    ("top_startup_us", "ss_cold"): ("startup", "tsettle_us", "cold"),
    **{(f"line_{kind}_pct_v", corner): ("line", "line_pct_v", kind) for kind in ("src", "snk")
       for corner in ("tt", "ff_hot")},
}
PICKS = {"cold": slice(0, 8), "src": slice(0, 4), "snk": slice(4, 8)}
PRINTED = {"startup": 16}

RUN_TIMEOUT_S = 120

# operating-point figures of each cell at tt, 27 C and 3.3 V
POINT_FIGURES = ("gm_m1", "gm_m2", "i_m5", "vds5")
SUPPLY_DOWN = np.round(np.arange(3.3, 2.995, -0.01), 2)
SUPPLY_UP = np.round(np.arange(3.3, 3.605, 0.01), 2)


class ProofError(Exception):
    pass


@dataclass
class Row:
    figure: str
    corner: str
    predicted: float
    simulated: float
    error: float
    limit: float
    miss: bool
    kind: str

    @property
    def tolerance(self):
        if self.kind in POINTS:
            return f"{self.limit:.1f} points"
        return f"{self.limit:g} ppm/C" if self.kind in PPM_TOLERANCE else f"{100 * self.limit:g} %"

    @property
    def key(self):
        return f"{self.figure} {self.corner}"


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def verdict(figure, corner, kind, predicted, simulated):
    """One row: relative error for currents, gm, TCs and line, and the
    difference in ppm/C for a weighted TC."""
    for name, value in (("predicted", predicted), ("simulated", simulated)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ProofError(f"{figure} at {corner}: the {name} figure is {value!r}")
    if kind in PPM_TOLERANCE:
        error = predicted - simulated
        limit = PPM_TOLERANCE[kind]
        return Row(figure, corner, predicted, simulated, error, limit, abs(error) > limit, kind)
    if kind in POINTS:
        error = predicted - simulated
        limit = binomial_spread(predicted, MC_SAMPLES)
        return Row(figure, corner, predicted, simulated, error, limit, abs(error) > limit, kind)
    if kind not in TOLERANCE:
        raise ProofError(f"{figure}: no tolerance for a figure of kind {kind!r}")
    if simulated == 0:
        raise ProofError(f"{figure} at {corner}: the simulated figure is zero")
    error = (predicted - simulated) / abs(simulated)
    limit = TOLERANCE[kind]
    return Row(figure, corner, predicted, simulated, error, limit, abs(error) > limit, kind)


def judge(prediction, simulated):
    """Every row of ROWS, or ProofError for a missing prediction or figure."""
    rows = []
    for figure, corner, kind in ROWS:
        if figure not in prediction:
            raise ProofError(f"the design file has no prediction {figure}")
        if (figure, corner) not in simulated:
            raise ProofError(f"the simulation gave no {figure} at {corner}")
        rows.append(verdict(figure, corner, kind, prediction[figure], simulated[(figure, corner)]))
    return rows


def predictions(design):
    """The model's predictions and the trim's own figures under the proof's
    names, or ProofError for a design file without a trim."""
    trim = design.trim
    wanted = ["i_core_na"] + [f"tc_ppm_{corner}" for corner in CORNERS]
    missing = [name for name in wanted if name not in trim]
    if missing:
        raise ProofError(f"{design.path}: [trim] has no {', '.join(missing)}")
    if "i_out_na" not in trim:
        raise ProofError(f"{design.path}: [trim] has no i_out_na")
    found = {**design.prediction, **{f"trim_{name}": trim[name] for name in wanted},
             "trim_core_iout_na": trim["i_out_na"], "trim_core_tc_ppm": trim["tc_ppm_tt"]}
    if "i_core_na" in design.prediction and "output_ratio" in design.prediction:
        found["core_iout_na"] = design.prediction["i_core_na"] * design.prediction["output_ratio"]
    if "tc_ppm_tt" in design.prediction:
        found["core_tc_ppm"] = design.prediction["tc_ppm_tt"]
    if "startup_us" in design.prediction:
        found["top_startup_us"] = design.prediction["startup_us"]
    return found


def binomial_spread(percent, samples):
    """Two sigma, in percentage points, of a yield of percent measured on
    samples dies; the yield is held one die from 0 and from all, so that a
    predicted 0 % still leaves room for one die."""
    p = min(max(percent / 100.0, 1.0 / samples), 1.0 - 1.0 / samples)
    return 200.0 * math.sqrt(p * (1.0 - p) / samples)


def _error_text(kind, error):
    if kind in POINTS:
        return f"{error:+.1f} points"
    if kind == "trim_tc":
        return f"{error:+.1f} ppm/C"
    return f"{error:+.0f} ppm/C" if kind in PPM_TOLERANCE else f"{100 * error:+.1f} %"


def read_misses(path):
    """Listed misses, 'figure corner | error | reason' a line.

    The error is the understood one, in % or in ppm/C as the proof prints
    it. Returns {key: (error, reason)} with the error as the proof holds it.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise ProofError(f"{path}: cannot read ({err.strerror})") from None
    kinds = {f"{figure} {corner}": kind for figure, corner, kind in ROWS}
    listed = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split("|")]
        if len(fields) != 3 or not all(fields):
            raise ProofError(f"{path}:{number}: expected 'figure corner | error | reason'")
        key = " ".join(fields[0].split())
        if key not in kinds:
            raise ProofError(f"{path}:{number}: '{key}' is no figure and corner of the proof")
        if key in listed:
            raise ProofError(f"{path}:{number}: '{key}' is listed twice")
        unit = "ppm/C" if kinds[key] in PPM_TOLERANCE else "points" if kinds[key] in POINTS else "%"
        value, _, written = fields[1].partition(" ")
        try:
            error = float(value)
        except ValueError:
            raise ProofError(f"{path}:{number}: error '{fields[1]}' is not a number") from None
        if written != unit or not math.isfinite(error):
            raise ProofError(f"{path}:{number}: error '{fields[1]}' must be a number in {unit}")
        listed[key] = (error / 100 if unit == "%" else error, fields[2])
    return listed


def compare(rows, listed):
    """Misses that are not listed or that moved from their listed error by
    more than the tolerance, and listed misses that no longer miss."""
    unlisted, stale = [], []
    for row in rows:
        if row.key in listed:
            if not row.miss:
                stale.append(row.key)
            elif abs(row.error - listed[row.key][0]) > row.limit:
                unlisted.append(row.key)
        elif row.miss:
            unlisted.append(row.key)
    stale += [key for key in listed if key not in {row.key for row in rows}]
    return sorted(unlisted), sorted(stale)


def table(rows):
    lines = [f"{'figure':<15} {'corner':<6} {'predicted':>11} {'simulated':>11} {'error':>11} "
             f"{'tolerance':>10}  verdict"]
    for row in rows:
        error = _error_text(row.kind, row.error)
        lines.append(f"{row.figure:<15} {row.corner:<6} {row.predicted:11.4g} {row.simulated:11.4g} "
                     f"{error:>11} {row.tolerance:>10}  {'miss' if row.miss else 'pass'}")
    return lines


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def subcircuit_of(cell):
    devices = cell.devices
    ratio = devices["m2"].m / devices["m1"].m
    if ratio != int(ratio):
        raise ProofError(f"{cell.name}: K2/K1 = {ratio:g} is not a whole number")
    return loop.Subcircuit(int(ratio), devices["m1"].m, devices["m1"].l, devices["m5"].stack,
                           devices["m5"].l, devices["m6"].stack, devices["m6"].l)


def point_deck(name, netlist, nodes):
    nodesets = " ".join(f"v(x.{node})={value:.4f}" for node, value in nodes.items()
                        if node not in ("NBIAS", "PBIAS"))
    return f"""* {name} at tt: operating point and supply sweep of the proof
.lib cornerMOShv.lib mos_tt
.options reltol={screen.RELTOL:g}
{netlist}
vdd vdd 0 3.3
x vdd 0 nbias pbias {name}
.nodeset v(nbias)={nodes['NBIAS']:.4f} v(pbias)={nodes['PBIAS']:.4f} {nodesets}

.control
set num_threads = 1
set wr_singlescale
option numdgt = 8
op
let gm1 = @n.x.xm1.nsg13_hv_nmos[gm]
let gm2 = @n.x.xm2.nsg13_hv_nmos[gm]
let im5 = @n.x.xm5_1.nsg13_hv_nmos[ids]
let vds5 = v(x.s2)
echo "gm_m1 = $&gm1"
echo "gm_m2 = $&gm2"
echo "i_m5 = $&im5"
echo "vds5 = $&vds5"
dc vdd 3.3 3.0 -0.01
wrdata down.txt i(vdd)
destroy all
dc vdd 3.3 3.6 0.01
wrdata up.txt i(vdd)
.endc
.end
"""


def run_point(job):
    name, netlist, nodes, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    spice.copy_spiceinit(folder, ProofError)
    (folder / "point.sp").write_text(point_deck(name, netlist, nodes))
    for stale in ("up.txt", "down.txt"):
        (folder / stale).unlink(missing_ok=True)
    result, log = spice.run(f"{name} point", folder, "point.sp", RUN_TIMEOUT_S, ProofError)
    deck = folder / "point.sp"
    if result.returncode != 0:
        raise ProofError(f"{deck}: ngspice ended with status {result.returncode}")
    figures = {}
    for line in log.splitlines():
        key, _, value = line.partition(" = ")
        if key in POINT_FIGURES:
            try:
                figures[key] = float(value)
            except ValueError:
                raise ProofError(f"{deck}: unreadable line '{line}' in point.log") from None
            if not math.isfinite(figures[key]):
                raise ProofError(f"{deck}: {key} is {value} in point.log")
    missing = [key for key in POINT_FIGURES if key not in figures]
    if missing:
        raise ProofError(f"{deck}: no {', '.join(missing)} in point.log")
    try:
        down = read_sweep(folder / "down.txt", SUPPLY_DOWN)
        up = read_sweep(folder / "up.txt", SUPPLY_UP)
    except ProofError as error:
        raise ProofError(f"{deck}: {error}") from None
    data = np.vstack([down[::-1], up[1:]])
    return figures, data[:, 0], -data[:, 1] / 3.0


def read_sweep(path, grid):
    """A wrdata table of the sweep variable and one current on grid."""
    data = spice.read_table(path, grid, 2, ProofError)
    if not np.isfinite(data).all():
        raise ProofError(f"{path}: a figure of the sweep is not a number")
    return data


def _entries(design, netlists, model, targets, corners):
    """Names, subcircuits and (name, netlist, nodesets by corner) of both
    cells, with the model's node voltages as nodesets."""
    temps = np.asarray(targets.temps_c)
    units = design.units
    names = ("bmult_a", "bmult_b")
    for name in names:
        if name not in design.cells:
            raise ProofError(f"{design.path}: no cell {name}")
    subs = [subcircuit_of(design.cells[name]) for name in names]
    mirror = design.cells["bmult_a"].devices["mp2"].m
    entries = []
    for index, name in enumerate(names):
        nodes = {}
        for corner in corners:
            solution = loop.solve(model, corner, [subs[index]], temps, units["nmos"].w)
            if not solution.ok.all():
                raise ProofError(f"the model finds no working state of {name} at {corner} for the nodesets")
            nodes[corner] = screen.nodes_of(solution, 0, targets.vdd, model, corner, mirror, units)
        entries.append((name, netlists[name], nodes))
    return names, subs, entries


def sweep_cells(design, netlists, model, targets, build, jobs):
    """Temperature sweeps of both cells at every corner, of shape (corners,
    cells, temps), and the operating point and supply sweep of each at tt.
    The model's node voltages are the nodesets."""
    temps = np.asarray(targets.temps_c)
    names, subs, entries = _entries(design, netlists, model, targets, CORNERS)
    current, vds5, vg5 = screen.sweep(entries, targets.vdd, temps, Path(build) / "proof" / "temp", jobs)
    for index, name in enumerate(names):
        state = screened(current[:, index], vds5[:, index], vg5[:, index], subs[index].ratio,
                               temps, targets, window=False)
        if not state["ok"]:
            factor = vds5[:, index] / (ekv.thermal_voltage(temps)[None, :] * math.log(subs[index].ratio))
            raise ProofError(f"{name} leaves the working state in the proof's sweeps: V_DS5 is "
                             f"{np.nanmin(factor):.2f} to {np.nanmax(factor):.2f} U_T ln(K2/K1) of the design, "
                             f"the gate of M6 reaches {np.nanmax(vg5[:, index]):.2f} V and the current "
                             f"{1e9 * np.nanmin(current[:, index]):.2f} to {1e9 * np.nanmax(current[:, index]):.2f} nA")

    points = [run_point((name, netlists[name], entries[index][2]["tt"], Path(build) / "proof" / f"{name}_point"))
              for index, name in enumerate(names)]
    return current, points


def trim_weights(design):
    """Weights of the trim's whole units, as [core] builds them."""
    trim = design.trim
    missing = [key for key in ("mirror_units", "alpha_units", "beta_units") if key not in trim]
    if missing:
        raise ProofError(f"{design.path}: [trim] has no {', '.join(missing)}")
    return trim["alpha_units"] / trim["mirror_units"], trim["beta_units"] / trim["mirror_units"]


def figures_from(design, targets, current, points):
    """The proof's figures from the sweeps: those of the model's rows with
    the predicted weights, and the trim's rows with the trim's units."""
    temps = np.asarray(targets.temps_c)
    k = index27(temps)
    weight_a, weight_b = design.prediction.get("weight_a"), design.prediction.get("weight_b")
    if weight_a is None or weight_b is None:
        raise ProofError(f"{design.path}: the predictions hold no weight_a and weight_b")
    figures = {}
    i_a, i_b = current[:, 0], current[:, 1]
    figures[("i_a_na", "tt")] = i_a[0, k] * 1e9
    figures[("i_b_na", "tt")] = i_b[0, k] * 1e9
    figures[("i_core_na", "tt")] = (weight_a * i_a[0, k] - weight_b * i_b[0, k]) * 1e9
    figures[("gm_m1_us", "tt")] = points[0][0]["gm_m1"] * 1e6
    figures[("gm_m2_us", "tt")] = points[0][0]["gm_m2"] * 1e6
    figures[("tc_a_ppm", "tt")] = float(box_tc(i_a[0], temps))
    figures[("tc_b_ppm", "tt")] = float(box_tc(i_b[0], temps))
    figures[("tc_diff_ppm", "tt")] = figures[("tc_b_ppm", "tt")] - figures[("tc_a_ppm", "tt")]

    trim_a, trim_b = trim_weights(design)
    figures[("trim_i_core_na", "tt")] = (trim_a * i_a[0, k] - trim_b * i_b[0, k]) * 1e9

    # weighted output at every corner, with both sets of weights
    for prefix, wa, wb in (("", weight_a, weight_b), ("trim_", trim_a, trim_b)):
        for c, corner in enumerate(CORNERS):
            out = wa * i_a[c] - wb * i_b[c]
            if out.min() <= 0:
                raise ProofError(f"the weighted output of the rendered cells with weights {wa:.4g} and "
                                 f"{wb:.4g} is not positive at {corner}")
            figures[(f"{prefix}tc_ppm_{corner}", corner)] = float(abs(box_tc(out, temps)))

    supply = points[0][1]
    out = weight_a * points[0][2] - weight_b * points[1][2]
    at = int(np.flatnonzero(np.isclose(supply, 3.3))[0])
    figures[("line_pct_v", "tt")] = float((out.max() - out.min()) / (out[at] * 0.6) * 100)
    return figures


# ----------------------------------------------------------------------------
# signoff's Monte Carlo
# ----------------------------------------------------------------------------

def run_signoff(config, folder, benches, corner, jobs, samples=0):
    """signoff sim of benches at one corner, over samples when given.
    signoff empties folder first, so its output is kept beside it in
    folder.log. A nominal run must pass; for samples, status 1 is returned
    for mc_figures to judge."""
    folder = Path(folder)
    # removed first, so that a run that writes nothing leaves nothing to read
    shutil.rmtree(folder, ignore_errors=True)
    folder.parent.mkdir(parents=True, exist_ok=True)
    log = folder.with_name(f"{folder.name}.log")
    command = ["signoff", "sim", str(config), *benches, "--corner", corner, "--schematic"]
    if samples:
        command += ["--samples", str(samples)]
    command += ["-j", str(jobs), "--out", str(folder)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as err:
        raise ProofError(f"cannot run signoff sim ({err.strerror})") from None
    log.write_text(f"{' '.join(command)}\n{result.stdout}{result.stderr}")
    # Status 1 says that some run failed, as a sample out of its working
    # state does. mc_figures then finds every sample's log and counts the
    # samples that gave each figure, so that status is left to it.
    if result.returncode not in ((0, 1) if samples else (0,)):
        failed = [line.strip() for line in (result.stdout + result.stderr).splitlines() if "fail" in line.lower()]
        raise ProofError(f"signoff sim ended with status {result.returncode}, see {log}"
                         + "".join(f": {line}" for line in failed[:1]))
    return result.returncode


def run_signoff_mc(config, folder, jobs):
    """signoff sim of bmult_temp and bmult_pair at tt over MC_SAMPLES samples."""
    return run_signoff(config, folder, ("bmult_temp", "bmult_pair"), "tt", jobs, MC_SAMPLES)


def core_spread(folder):
    """sigma / mean of IREFN over the samples of core_dc that printed it, in
    %, with the count of those samples. It is printed and judges nothing:
    core_dc voids a sample whose output falls under 50 nA, so the low tail
    is left out."""
    logs = [Path(folder) / "spec" / "core_dc" / f"tt_sample_{sample}" / "run.log"
            for sample in range(1, MC_SAMPLES + 1)]
    values = np.array([v for v in (read_run(path, ("iout_n_na",)).get("iout_n_na") for path in logs)
                       if v is not None])
    if len(values) < 3 or np.mean(values) <= 0:
        raise ProofError(f"{folder}: {len(values)} of {MC_SAMPLES} samples of core_dc gave iout_n_na")
    return 100 * float(np.std(values, ddof=1) / np.mean(values)), len(values)


def simulate_core(config, build, jobs):
    """The figures of SIM_FIGURES, each corner's benches in one nominal
    signoff sim on the schematics."""
    folders = {}
    for corner in sorted({corner for _, corner in SIM_FIGURES}):
        folders[corner] = Path(build) / "proof" / f"sim_{corner}"
        benches = sorted({bench for (_, at), (bench, _, _) in SIM_FIGURES.items() if at == corner})
        run_signoff(config, folders[corner], benches, corner, jobs)
    return core_figures(folders)


def read_values(path, name):
    """Every value printed under name in one run's log, in order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise ProofError(f"{path}: cannot read ({err.strerror})") from None
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        key, equals, value = line.partition("=")
        if not equals or key.strip() != name:
            continue
        try:
            values.append(float(value))
        except ValueError:
            raise ProofError(f"{path}:{number}: {name} is '{value.strip()}', not a number") from None
        if not math.isfinite(values[-1]):
            raise ProofError(f"{path}:{number}: {name} is {value.strip()}")
    return values


def core_figures(folders):
    """The figures of SIM_FIGURES from nominal signoff sim runs, folders
    mapping each corner to its --out folder."""
    figures = {}
    for (row, corner), (bench, name, pick) in SIM_FIGURES.items():
        path = Path(folders[corner]) / "spec" / bench / corner / "run.log"
        values = read_values(path, name)
        if pick == "one":
            if len(values) != 1:
                raise ProofError(f"{path}: {bench} printed {len(values)} values of {name}, expected one")
            value = values[0]
        else:
            expected = PRINTED.get(bench, 8)
            if len(values) != expected:
                raise ProofError(f"{path}: {bench} printed {len(values)} values of {name}, {expected} expected, "
                                 f"{expected // 8} for each of the eight outputs")
            value = max(values[PICKS[pick]], key=abs)
        # a box TC is judged by its size, whatever its slope
        figures[(row, corner)] = abs(value) if name.startswith("tc_") else value
    return figures


def drawn_area(gds):
    """Bounding box of the GDS's top cell, um2, read with KLayout."""
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise ProofError(f"{gds}: cannot read ({err}); run make layout") from None
    box = layout.top_cell().dbbox()
    return box.width() * box.height()


def read_run(path, names):
    """Figures of one run's log among names, each printed as 'name = number'.
    A name printed with no number maps to None, and a name that is not
    printed is left out."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise ProofError(f"{path}: cannot read ({err.strerror})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        name, equals, value = line.partition("=")
        name, value = name.strip(), value.strip()
        if not equals or name not in names:
            continue
        if name in found:
            raise ProofError(f"{path}:{number}: {name} is printed twice")
        if not value:
            found[name] = None
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise ProofError(f"{path}:{number}: {name} is '{value}', not a number") from None
        if not math.isfinite(found[name]):
            raise ProofError(f"{path}:{number}: {name} is {value}")
    return found


def mc_figures(folder):
    """Spreads of both cells and the pair's yield from the samples that
    signoff sim left in folder, and the number of samples behind each.

    A spread leaves out a sample that printed no figure and needs MC_LEAST
    of them. A sample of bmult_pair without yield_pair is a failed die.
    """
    spec = Path(folder) / "spec"
    logs = {bench: [spec / bench / f"tt_sample_{sample}" / "run.log" for sample in range(1, MC_SAMPLES + 1)]
            for bench in ("bmult_temp", "bmult_pair")}
    temp = [read_run(path, SPREADS.values()) for path in logs["bmult_temp"]]
    pair = [read_run(path, ("yield_pair",)) for path in logs["bmult_pair"]]

    # spreads of each cell
    figures, used = {}, {}
    for figure, name in SPREADS.items():
        if not any(name in run for run in temp):
            raise ProofError(f"{spec / 'bmult_temp'}: no sample printed {name}")
        values = np.array([run[name] for run in temp if run.get(name) is not None])
        if len(values) < MC_LEAST:
            raise ProofError(f"{spec / 'bmult_temp'}: {len(values)} of {MC_SAMPLES} samples gave {name}, "
                             f"fewer than {MC_LEAST}")
        spread = float(np.std(values, ddof=1))
        if figure.endswith("_pct"):
            if np.mean(values) <= 0:
                raise ProofError(f"{spec / 'bmult_temp'}: the mean of {name} is not positive")
            spread = 100 * spread / float(np.mean(values))
        figures[(figure, "tt")] = spread
        used[figure] = len(values)

    # yield of the pair
    if not any("yield_pair" in run for run in pair):
        raise ProofError(f"{spec / 'bmult_pair'}: no sample printed yield_pair")
    for path, run in zip(logs["bmult_pair"], pair):
        if run.get("yield_pair") not in (None, 0.0, 1.0):
            raise ProofError(f"{path}: yield_pair is {run['yield_pair']:g}, not 0 or 1")
    figures[("yield_pct", "tt")] = 100 * sum(run.get("yield_pair") or 0.0 for run in pair) / MC_SAMPLES
    used["yield_pct"] = sum(run.get("yield_pair") is not None for run in pair)
    return figures, used


def mc_note(used):
    spreads = ", ".join(f"{figure} from {used[figure]}" for figure in SPREADS)
    failed = MC_SAMPLES - used["yield_pct"]
    return (f"proof: signoff sim at tt, {MC_SAMPLES} samples: {spreads}; yield_pct over all {MC_SAMPLES}, "
            f"{failed} without yield_pair counted as failed")


def main(design_path, model_path, targets_path, build, misses_path, jobs, say=print,
         signoff_config=SIGNOFF_CONFIG):
    """Print the proof table and return 0 when every miss is listed and
    every listed miss still misses. Any failure to simulate or read fails."""
    try:
        design = design_file.load(design_path)
        model = load_model(model_path)
        targets = load_targets(targets_path)
        listed = read_misses(misses_path)
        netlists = {}
        for name in ("bmult_a", "bmult_b"):
            path = Path(build) / "cells" / f"{name}.spice"
            try:
                netlists[name] = path.read_text()
            except OSError as err:
                raise ProofError(f"{path}: cannot read ({err.strerror}); run make netlists") from None
        simulated = figures_from(design, targets, *sweep_cells(design, netlists, model, targets, build, jobs))
        folder = Path(build) / "proof" / "signoff_mc"
        run_signoff_mc(signoff_config, folder, jobs)
        found, used = mc_figures(folder)
        simulated.update(found)
        simulated.update(simulate_core(signoff_config, build, jobs))
        simulated[("area_um2", "drawn")] = drawn_area(Path(build) / "gds" / "iref_top.gds")
        core_mc = Path(build) / "proof" / "core_mc"
        run_signoff(signoff_config, core_mc, ("core_dc",), "tt", jobs, MC_SAMPLES)
        spread, counted = core_spread(core_mc)
        rows = judge(predictions(design), simulated)
    except (ProofError, design_file.DesignError, SizerError, loop.LoopError, ekv.FitError,
            screen.ScreenError) as err:
        say(f"proof: FAIL, {err}")
        return 1
    say(mc_note(used))
    say(f"proof: core_dc at tt over {MC_SAMPLES} samples: sigma(IREFN) / IREFN {spread:.1f} % from the "
        f"{counted} samples at 50 nA or more, against the sampled model's {design.prediction.get('sigma_core_pct', math.nan):.1f} % "
        "of the core; printed, judged by no row")
    for line in table(rows):
        say(line)
    unlisted, stale = compare(rows, listed)
    by_key = {row.key: row for row in rows}
    for key in unlisted:
        row = by_key[key]
        where = f" where {_error_text(row.kind, listed[key][0])} is listed" if key in listed else ""
        say(f"proof: unlisted miss {key}, {_error_text(row.kind, row.error)}{where}")
    for key in stale:
        say(f"proof: listed miss {key} no longer misses")
    misses = sum(row.miss for row in rows)
    if unlisted or stale:
        say(f"proof: FAIL, {misses} misses, {len(unlisted)} not listed or moved, "
            f"{len(stale)} listed that no longer miss")
        return 1
    say(f"proof: PASS, {misses} misses, each listed in {misses_path} with its error")
    return 0
