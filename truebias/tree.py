# ============================================================================
# tree.py   distribution tree, gate filters and their window
# ============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from .weighting import SizerError

LENGTH = 10.0
OUTPUTS = 4

# the tree's mirrors carry the output current in every unit
MIRROR_STACK = 2
# the diode stacked on each tree diode sets the series device's gate, so
# that the series device sees the gate-source voltage of a unit at a
# quarter of the output current
BIAS_UNITS = 4

# the filtered gate must end within 1 % / (gm/ID) of its final voltage after
# a step of about STEP_V from rest, which takes ln((gm/ID) STEP_V / 0.01) tau
STEP_V = 1.2
SETTLE_BAND = 0.01

# filter capacitor: one MIM device of at most MIM_SIDE x MIM_SIDE um, and
# the kit's cap corners scale its density
MIM_DENSITY = 1.5e-15
MIM_SIDE = 75.0
CAP_CORNERS = {"bcs": 0.9, "typ": 1.0, "wcs": 1.1}

# corners of the window: noise where the series device is weakest, start-up
# where the filter is slowest and the core slowest
NOISE_CORNER = ("ff", 80.0, 3.6, "bcs")
STARTUP_CORNER = ("ss", -20.0, 3.0, "wcs")
SERIES_MOST = 64
RUN_TIMEOUT_S = 300

# a filter is kept even where the noise needs none, and one MIM device is
# kept above a few um a side
TAU_LEAST = 1e-6
MIM_SIDE_LEAST = 5.0


# ----------------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------------

def tree_table(series, cap_sides, units):
    """Devices, arrays and capacitors of ibias_tree.

    series maps 'p' and 'n' to the units in series of each gate line's series
    device (even), cap_sides the side of each line's square filter
    capacitor, um.
    Devices are (type, l, m, stack, diode) as core.core_table gives them.
    """
    devices = {
        "tpd": ("pmos", LENGTH, 1, MIRROR_STACK, False),
        "tpdc": ("pmos", LENGTH, BIAS_UNITS, 1, False),
        "tpr": ("pmos", LENGTH, 1, series["p"], False),
        **{f"tps{k}": ("pmos", LENGTH, 1, MIRROR_STACK, False) for k in range(1, OUTPUTS + 1)},
        "tnd": ("nmos", LENGTH, 1, MIRROR_STACK, False),
        "tndc": ("nmos", LENGTH, BIAS_UNITS, 1, False),
        "tnr": ("nmos", LENGTH, 1, series["n"], False),
        **{f"tns{k}": ("nmos", LENGTH, 1, MIRROR_STACK, False) for k in range(1, OUTPUTS + 1)},
        **{f"tnsc{k}": ("nmos", LENGTH, BIAS_UNITS, 1, False) for k in range(1, OUTPUTS + 1)},
    }
    arrays = {
        "tree_p": ("pmos", "centroid", ["tpd", *(f"tps{k}" for k in range(1, OUTPUTS + 1)), "tpdc"]),
        "tree_n": ("nmos", "centroid", ["tnd", *(f"tns{k}" for k in range(1, OUTPUTS + 1)), "tndc",
                                        *(f"tnsc{k}" for k in range(1, OUTPUTS + 1))]),
        "series_p": ("pmos", "chain", ["tpr"]),
        "series_n": ("nmos", "chain", ["tnr"]),
    }
    caps = {"cp": (cap_sides["p"], cap_sides["p"], "pf", "VDD"), "cn": (cap_sides["n"], cap_sides["n"], "nf", "VSS")}
    return devices, arrays, caps


def top_table(core, tree):
    """Devices, arrays and capacitors of iref_top: the core's and the tree's
    together, their outputs joined inside the cell."""
    (core_devices, core_arrays), (tree_devices, tree_arrays, caps) = core, tree
    clash = sorted(set(core_devices) & set(tree_devices)) + sorted(set(core_arrays) & set(tree_arrays))
    if clash:
        raise SizerError(f"iref_top: the core and the tree both name {clash}")
    return {**core_devices, **tree_devices}, {**core_arrays, **tree_arrays}, caps


# ----------------------------------------------------------------------------
# ngspice estimates
# ----------------------------------------------------------------------------

def _lib(corner):
    return f".lib cornerMOShv.lib mos_{corner}"


def series_deck(units, corner, temp_c, vdd, current=100e-9):
    """One series unit of each type between its diode's gate and a node held
    1 mV away, with the diodes at the output current."""
    p, n = units["pmos"], units["nmos"]
    lines = [f"* tree series units at {corner}, {temp_c:g} C", _lib(corner), f".temp {temp_c:g}",
             f"vdd vdd 0 {vdd}"]
    # pMOS diode stack from VDD, the series unit from pg to pf
    lines += [f"Xtpd1 pg pg pd1 vdd {p.model} w={p.w}u l={LENGTH}u ng=1 m=1",
              f"Xtpd2 pd1 pg vdd vdd {p.model} w={p.w}u l={LENGTH}u ng=1 m=1",
              f"Xtpdc irefn irefn pg vdd {p.model} w={p.w}u l={LENGTH}u ng=1 m={BIAS_UNITS}",
              f"ip irefn 0 {current}",
              f"Xtpr pf irefn pg vdd {p.model} w={p.w}u l={LENGTH}u ng=1 m=1",
              "vsp pf pg -1m"]
    lines += [f"Xtnd1 ng ng nd1 0 {n.model} w={n.w}u l={LENGTH}u ng=1 m=1",
              f"Xtnd2 nd1 ng 0 0 {n.model} w={n.w}u l={LENGTH}u ng=1 m=1",
              f"Xtndc irefp irefp ng 0 {n.model} w={n.w}u l={LENGTH}u ng=1 m={BIAS_UNITS}",
              f"in vdd irefp {current}",
              f"Xtnr nf irefp ng 0 {n.model} w={n.w}u l={LENGTH}u ng=1 m=1",
              "vsn nf ng 1m"]
    lines += [".control", "set num_threads = 1", "op",
              "let rp = 1m/abs(i(vsp))", "let rn = 1m/abs(i(vsn))",
              "echo \"series_p = $&rp\"", "echo \"series_n = $&rn\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _printed(log, names, deck):
    found = {}
    for line in log.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in names:
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise SizerError(f"{deck}: unreadable line '{line.strip()}'") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise SizerError(f"{deck}: ngspice gave no {', '.join(missing)}")
    return found


def run_deck(name, text, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.copy_spiceinit(folder, SizerError)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result, log = spice.run(name, folder, deck.name, RUN_TIMEOUT_S, SizerError)
    if result.returncode != 0:
        raise SizerError(f"{deck}: ngspice ended with status {result.returncode}")
    return deck, log


def series_resistance(units, corner, temp_c, vdd, folder):
    """Resistance of one series unit of each gate line, ohm: {'p': .., 'n': ..}."""
    deck, log = run_deck("series", series_deck(units, corner, temp_c, vdd), folder)
    found = _printed(log, ("series_p", "series_n"), deck)
    if found["series_p"] <= 0 or found["series_n"] <= 0:
        raise SizerError(f"{deck}: a series unit shows no positive resistance")
    return {"p": found["series_p"], "n": found["series_n"]}


# nodesets of the core near its working point, relative to the supply where
# the node follows it
CORE_NODESETS = {"a_s2": 0.050, "a_g5": 1.28, "a_nbias": 0.572, "a_su": 0.0, "b_s2": 0.070, "b_g5": 1.12,
                 "b_nbias": 0.606, "b_su": 0.0, "x": 1.654, "xm": 0.836, "sb": 1.806, "sbm": 0.903}
CORE_BELOW_SUPPLY = {"a_pbias": 0.629, "a_pcas": 1.652, "b_pbias": 0.628, "b_pcas": 1.649, "y": 1.972, "ym": 0.907}


def core_noise_deck(netlist, corner, temp_c, vdd, folder_name="spectrum.txt"):
    """.noise of IREFN of the rendered core from 10 Hz to 100 kHz, its
    density written as A/rtHz on frequency."""
    nodes = {**CORE_NODESETS, **{k: vdd - v for k, v in CORE_BELOW_SUPPLY.items()}}
    lines = [f"* core noise at {corner}, {temp_c:g} C", _lib(corner), netlist, f".temp {temp_c:g}",
             f"vsup vdd 0 {vdd} ac 1", f"vloadn loadn 0 {vdd - 1.0}", "vsensen loadn irefn 0",
             "vloadp irefp 0 1.0", "xdut vdd 0 irefn irefp iref_core", "hsense sense 0 vsensen 1",
             ".nodeset " + " ".join(f"v(xdut.{k})={v:.4f}" for k, v in nodes.items()),
             ".options reltol=1e-3", ".control", "set num_threads = 1", "op",
             "let iout = i(vsensen)", "echo \"iout = $&iout\"",
             "noise v(sense) vsup dec 20 10 100k", "setplot noise1", "set wr_singlescale",
             f"wrdata {folder_name} onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path, columns, rows_least, deck):
    """A wrdata table of finite numbers, or SizerError naming the deck."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError):
        raise SizerError(f"{deck}: no readable {path.name}") from None
    if data.shape[1] != columns or len(data) < rows_least or not np.all(np.isfinite(data)):
        raise SizerError(f"{deck}: {path.name} is not a table of {columns} finite columns and at least "
                         f"{rows_least} rows")
    return data


def core_noise(netlist, corner, temp_c, vdd, folder, least=50e-9):
    """Frequency and IREFN noise density (A/rtHz) of the rendered core."""
    deck, log = run_deck("noise", core_noise_deck(netlist, corner, temp_c, vdd), folder)
    iout = _printed(log, ("iout",), deck)["iout"]
    if iout < least:
        raise SizerError(f"{deck}: IREFN carries {iout * 1e9:.2f} nA at the operating point, under "
                         f"{least * 1e9:g} nA, so its noise means nothing")
    data = read_table(Path(folder) / "spectrum.txt", 2, 10, deck)
    return data[:, 0], data[:, 1]


def core_startup_deck(netlist, corner, temp_c, vdd, ramp=10e-6, span=1.5e-3):
    """Transient of the rendered core from 0 V with a supply ramp; IREFN and
    IREFP against time."""
    lines = [f"* core start-up at {corner}, {temp_c:g} C", _lib(corner), netlist, f".temp {temp_c:g}",
             f"vsup vdd 0 pwl(0 0 {ramp} {vdd})", f"vloadn loadn 0 pwl(0 0 {ramp} {vdd - 1.0})",
             "vsensen loadn irefn 0", f"vloadp loadp 0 pwl(0 0 {ramp} 1.0)", "vsensep irefp loadp 0",
             "xdut vdd 0 irefn irefp iref_core", ".options reltol=1e-3 cshunt=1e-16 method=gear", ".control",
             "set num_threads = 1", "set wr_singlescale", f"tran 0.1u {ramp + span} 0 1u uic",
             "wrdata outputs.txt i(vsensen) i(vsensep)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_time(time, current, tail=50e-6, band=0.01, least=50e-9):
    """Last time outside band of the final value, the mean over the last
    tail; SizerError when the final value is under least."""
    time, current = np.asarray(time, dtype=float), np.abs(np.asarray(current, dtype=float))
    end = time >= time[-1] - tail
    final = float(np.mean(current[end]))
    if final < least:
        raise SizerError(f"the output ends at {final * 1e9:.2f} nA, under {least * 1e9:g} nA")
    outside = np.flatnonzero(np.abs(current / final - 1.0) > band)
    return float(time[outside[-1]]) if outside.size else 0.0


def core_settle(netlist, corner, temp_c, vdd, folder):
    """Settling of the slower of IREFN and IREFP of the rendered core, s."""
    deck, log = run_deck("startup", core_startup_deck(netlist, corner, temp_c, vdd), folder)
    data = read_table(Path(folder) / "outputs.txt", 3, 100, deck)
    try:
        return max(settle_time(data[:, 0], data[:, k]) for k in (1, 2))
    except SizerError as error:
        raise SizerError(f"{deck}: {error}") from None


# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

@dataclass
class Window:
    tau_min: float          # s, least time constant for the noise limit at the noise corner
    tau_max: float          # s, largest time constant for the start-up limit at the start-up corner
    core_settle: float      # s, the core's own settling at the start-up corner
    settle_factor: float    # ln((gm/ID) dV / 0.01)

    @property
    def empty(self):
        return not self.tau_min <= self.tau_max


def filtered_noise(freq, density, tau, extra=0.0):
    """rms of a noise density (A/rtHz on freq) through a single pole of time
    constant tau, with extra (A rms) added as uncorrelated."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise SizerError("the noise spectrum needs rising frequencies with one density each")
    gain = 1.0 / (1.0 + (2 * math.pi * freq * tau) ** 2)
    return math.sqrt(float(np.trapezoid(density ** 2 * gain, freq)) + extra ** 2)


def tau_for_noise(freq, density, limit, extra=0.0, most=1e-2):
    """Least tau whose filtered noise is at most limit; 0 when the unfiltered
    noise already is, and SizerError when even tau = most is not enough."""
    if filtered_noise(freq, density, 0.0, extra) <= limit:
        return 0.0
    if filtered_noise(freq, density, most, extra) > limit:
        raise SizerError(f"no filter of up to {most * 1e6:g} us brings the noise under {limit * 1e9:g} nA rms")
    low, high = 0.0, most
    for _ in range(60):
        middle = (low + high) / 2
        if filtered_noise(freq, density, middle, extra) <= limit:
            high = middle
        else:
            low = middle
    return high


def window(freq, density, noise_limit, tree_noise, core_settle, startup_limit, gm_id):
    """The filter window: tau_min from the noise limit, tau_max from what the
    start-up limit leaves after the core's own settling."""
    factor = math.log(gm_id * STEP_V / SETTLE_BAND)
    tau_min = tau_for_noise(freq, density, noise_limit, tree_noise)
    tau_max = (startup_limit - core_settle) / factor
    return Window(tau_min, tau_max, core_settle, factor)


def choose(win, resistance_noise, resistance_startup, margin=1.2, say=print):
    """Series units and capacitor side of each gate line for tau within the
    window.

    resistance_noise and resistance_startup are one series unit's resistance
    at the window's two corners, each a dict of 'p' and 'n'. Each line takes
    tau of margin times tau_min at the noise corner with cap bcs, from the
    fewest even series units whose capacitor stays within one MIM device of
    MIM_SIDE um; that tau at the start-up corner with cap wcs must stay
    within tau_max. Returns ({line: units}, {line: side um}, {line: (tau at
    the noise corner, tau at the start-up corner)}).
    """
    if win.empty:
        raise SizerError(f"the filter window is empty: noise needs tau of {win.tau_min * 1e6:.1f} us or more at "
                         f"{NOISE_CORNER[0]} and {NOISE_CORNER[1]:g} C, start-up allows {win.tau_max * 1e6:.1f} us "
                         f"at {STARTUP_CORNER[0]} and {STARTUP_CORNER[1]:g} C")
    target = max(win.tau_min * margin, TAU_LEAST)
    series, sides, taus = {}, {}, {}
    for kind in ("p", "n"):
        for units in range(2, SERIES_MOST + 1, 2):
            cap = target / (units * resistance_noise[kind] * CAP_CORNERS[NOISE_CORNER[3]])
            side = math.sqrt(cap / MIM_DENSITY)
            if side <= MIM_SIDE:
                break
        else:
            raise SizerError(f"the {kind} gate line needs more than {SERIES_MOST} series units for "
                             f"{target * 1e6:.1f} us with one MIM device of {MIM_SIDE:g} um")
        side = max(round(side, 1), MIM_SIDE_LEAST)
        cap = side * side * MIM_DENSITY
        fast = units * resistance_noise[kind] * cap * CAP_CORNERS[NOISE_CORNER[3]]
        slow = units * resistance_startup[kind] * cap * CAP_CORNERS[STARTUP_CORNER[3]]
        if slow > win.tau_max:
            raise SizerError(f"the {kind} gate line's filter of {fast * 1e6:.1f} us at the noise corner takes "
                             f"{slow * 1e6:.1f} us at the start-up corner, past tau_max of {win.tau_max * 1e6:.1f} us")
        series[kind], sides[kind], taus[kind] = units, side, (fast, slow)
    return series, sides, taus


# ----------------------------------------------------------------------------
# Line and noise of the tree's copies
# ----------------------------------------------------------------------------

def copy_line(tables, units, vdd, current=100e-9):
    """Relative change per volt of supply that each kind of copy adds.

    A source's upper unit takes nearly all of the supply less the 1.0 V of
    its output, so the pair passes that unit's gds. A sink's lower pair sits
    at its diode's gate voltage, about 1 V, under its cascode of BIAS_UNITS
    units, and passes gds gds_c / gm_c. Returns {'src': .., 'snk': ..}.
    """
    w_p, w_n = units["pmos"].w, units["nmos"].w
    _, _, gds = tables.point("pmos", w_p, LENGTH, vdd - 1.0, current)
    source = gds / current
    share = current / BIAS_UNITS
    _, _, gds_low = tables.point("nmos", w_n, LENGTH, 1.0, current)
    _, gm_c, gds_c = tables.point("nmos", w_n, LENGTH, max(vdd - 2.0, 0.1), share)
    sink = gds_low * gds_c / gm_c / current
    return {"src": source, "snk": sink}
