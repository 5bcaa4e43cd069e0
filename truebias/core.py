# ============================================================================
# core.py   subtraction, outputs and start-up of iref_core
# ============================================================================

import math
from pathlib import Path

import numpy as np

from . import design as design_file, ekv, loop, mismatch, spice, stage
from .floorplan import with_rows
from .weighting import SizerError

LOOPS = design_file.LOOPS
LENGTH = 10.0

# The pMOS output diode carries FEED times the core current, because its
# gate holds the IREFP copies and its charge sets how fast IREFP settles.
FEED = 2

# the pull-up of the start-up inverter is sized where it conducts most
PULLUP_CORNER = "ff"
PULLUP_STACK_MOST = 12

# gate area of the start-up kick capacitor over the gate area on g5; a
# larger kick overdrives the loops (docs/iref_core.md, section 5)
KICK_SHARE = 0.25


def even(count):
    return count + count % 2


def cascode_units(copy_units, mirror_units):
    """Cascode of a mirror copy: two units for each mirror's worth of current."""
    return 2 * math.ceil(copy_units / mirror_units)


# ----------------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------------

def core_table(cells, trim, stacks, pullup_stack, units):
    """Devices and arrays of iref_core.

    cells holds the design.Cell of bmult_a and bmult_b, trim the whole units
    (mirror_units, alpha_units, beta_units, output_ratio), stacks the series
    units of the subtraction mirror and of the nMOS and pMOS output mirrors.
    Devices are (type, l, m, stack, diode), arrays (type, style, rows,
    members). Every centroid array keeps at most one odd group.
    """
    devices, arrays = {}, {}
    for side, cell in zip(LOOPS, (cells["bmult_a"], cells["bmult_b"])):
        for name, dev in cell.devices.items():
            devices[f"{side}_{name}"] = (dev.type, dev.l, dev.m, dev.stack, False)
        for name, array in cell.arrays.items():
            arrays[f"{side}_{name}"] = [array.type, array.style, [f"{side}_{m}" for m in array.devices]]

    # weights, each a copy of its cell's mirror inside that cell's array
    mirror = int(trim["mirror_units"])
    for name, side, units_key in (("alpha", "a", "alpha_units"), ("beta", "b", "beta_units")):
        copies = int(trim[units_key])
        devices[name] = ("pmos", LENGTH, copies, 1, False)
        devices[f"{name}c"] = ("pmos", LENGTH, cascode_units(copies, mirror), 1, False)
        arrays[f"{side}_mirror"][2] += [name, f"{name}c"]

    # beta I_B turned round by a 1:1 nMOS mirror
    sub = even(stacks["sub"])
    devices.update(subd=("nmos", LENGTH, 1, sub, False), sub=("nmos", LENGTH, 1, sub, False),
                   subdc=("nmos", LENGTH, 2, 1, False), subc=("nmos", LENGTH, 2, 1, False))
    arrays["sub"] = ["nmos", "centroid", ["subd", "sub", "subdc", "subc"]]

    # output mirrors: an nMOS diode of one unit with copies of output_ratio
    # units, and a pMOS diode of FEED units fed by FEED nMOS units
    ratio = int(trim["output_ratio"])
    nout, pout = even(stacks["nmos"]), even(stacks["pmos"])
    devices.update(outnd=("nmos", LENGTH, 1, nout, False), outn=("nmos", LENGTH, ratio, nout, False),
                   outn1=("nmos", LENGTH, FEED, nout, False), outndc=("nmos", LENGTH, 2, 1, False),
                   outnc=("nmos", LENGTH, 2 * ratio, 1, False), outn1c=("nmos", LENGTH, 2 * FEED, 1, False))
    devices.update(outpd=("pmos", LENGTH, FEED, pout, False), outp=("pmos", LENGTH, ratio, pout, False),
                   outpdc=("pmos", LENGTH, 2 * FEED, 1, False), outpc=("pmos", LENGTH, 2 * ratio, 1, False))
    arrays["outn"] = ["nmos", "centroid", ["outnd", "outn", "outn1", "outndc", "outnc", "outn1c"]]
    arrays["outp"] = ["pmos", "centroid", ["outpd", "outp", "outpdc", "outpc"]]

    # start-up: the inverter's nMOS at the W/L of M1 or more, and a kick
    # capacitor from VDD to its output
    for side, cell in zip(LOOPS, (cells["bmult_a"], cells["bmult_b"])):
        m1 = cell.devices["m1"]
        devices[f"{side}_sun"] = ("nmos", LENGTH, math.ceil(m1.m * LENGTH / m1.l - 1e-9), 1, False)
        devices[f"{side}_sup"] = ("pmos", LENGTH, 1, pullup_stack, True)
        devices[f"{side}_supd"] = ("nmos", LENGTH, 1, 1, False)
        devices[f"{side}_suk"] = ("pmos", LENGTH, kick_units(cell, units), 1, False)
    arrays["startn"] = ["nmos", "chain", [f"{side}_{n}" for n in ("sun", "supd") for side in LOOPS]]
    arrays["startp"] = ["pmos", "chain", [f"{side}_{n}" for n in ("sup", "suk") for side in LOOPS]]

    return devices, with_rows(devices, arrays, units, "core")


def design_cell(devices, arrays, about="current reference with start-up", name="iref_core", template="core",
                caps=None):
    """design.Cell for the layout writer, without a file."""
    return design_file.Cell(
        name, template, about,
        {n: design_file.Device(n, t, l, m, s, d) for n, (t, l, m, s, d) in devices.items()},
        {n: design_file.Array(n, t, st, r, list(ds)) for n, (t, st, r, ds) in arrays.items()},
        {n: design_file.Capacitor(n, w, l, top, bottom) for n, (w, l, top, bottom) in (caps or {}).items()})


def kick_units(cell, units):
    """pMOS units of the start-up kick capacitor of one loop, the fewest
    whose gate area reaches KICK_SHARE of the gate area on the loop's g5 net
    (M5 and M6), which the start-up must charge.

    After a short supply interruption NBIAS comes back charged and g5
    discharged, so the inverter alone hardly fires. The capacitor lifts the
    inverter's output on every rise of VDD.
    """
    g5_area = sum(units[dev.type].w * dev.l * dev.units for dev in (cell.devices["m5"], cell.devices["m6"]))
    return math.ceil(KICK_SHARE * g5_area / (units["pmos"].w * LENGTH) - 1e-9)


# ----------------------------------------------------------------------------
# Mirror stacks
# ----------------------------------------------------------------------------

def sub_stack(model, units, targets, i_beta):
    """Series nMOS units of length 10 um of the subtraction's 1:1 mirror for
    gm/ID of at most gm_id_max."""
    is_sq, n, _ = stage.device_parameters(model, "nmos", "tt", LENGTH, 27.0)
    return stage.mirror_stack(i_beta, units["nmos"].w / LENGTH * is_sq, n, targets.gm_id_max)


# ----------------------------------------------------------------------------
# Start-up pull-up
# ----------------------------------------------------------------------------

def pullup_deck(stack, unit, vdd, temps_c, corner):
    lines = [f"* pull-up of {stack} diode-connected units at {corner}",
             f".lib cornerMOShv.lib mos_{corner}",
             f"vdd top 0 {vdd}",
             "vsense bottom 0 0"]
    for k in range(stack):
        drain = "bottom" if k == stack - 1 else f"n{k + 1}"
        source = "top" if k == 0 else f"n{k}"
        lines.append(f"Xu{k} {drain} {drain} {source} top {unit.model} w={unit.w}u l={LENGTH}u ng=1 m=1")
    lines += [".control", "set num_threads = 1"]
    for temp in temps_c:
        lines += [f"set temp = {temp}", "op", "print i(vsense)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pullup_current(stack, unit, vdd, temps_c, folder, corner=PULLUP_CORNER):
    """Current of a stack of diode-connected pMOS units across vdd, one
    figure per temperature, from ngspice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.copy_spiceinit(folder, SizerError)
    deck = folder / "pullup.sp"
    deck.write_text(pullup_deck(stack, unit, vdd, temps_c, corner))
    result, log = spice.run(f"pull-up of {stack} units", folder, deck.name, 60, SizerError)
    values = [float(line.split("=")[1]) for line in log.splitlines()
              if line.strip().startswith("i(vsense)") and "=" in line]
    if result.returncode != 0 or len(values) != len(temps_c) or not np.all(np.isfinite(values)):
        raise SizerError(f"{deck}: ngspice gave no pull-up current at every temperature, see pullup.log")
    return np.abs(values)


def pullup_stack(unit, vdd, temps_c, limit, folder, current_of=pullup_current):
    """Fewest diode-connected units whose current stays at or under limit
    at every temperature. Returns (stack, largest current)."""
    for stack in range(2, PULLUP_STACK_MOST + 1):
        worst = float(np.max(current_of(stack, unit, vdd, temps_c, Path(folder) / f"stack{stack}")))
        if worst <= limit:
            return stack, worst
    raise SizerError(f"no pull-up of up to {PULLUP_STACK_MOST} units stays within "
                     f"{limit * 1e9:g} nA at {PULLUP_CORNER} and {vdd:g} V")


# ----------------------------------------------------------------------------
# Design file text
# ----------------------------------------------------------------------------

def device_line(name, kind, l, m, stack=1, diode=False):
    fields = f'type = "{kind}", l = {round(float(l), 4)!r}, m = {m}'
    if stack > 1:
        fields += f", stack = {stack}"
    if diode:
        fields += ", diode = true"
    return f"{name:<10} = {{ {fields} }}"


def format_cell(devices, arrays, about="current reference with start-up", name="iref_core", template="core",
                caps=None):
    """[cell.NAME] of design/nanobias.toml; caps maps each capacitor to (w,
    l, top net, bottom net)."""
    lines = [f"[cell.{name}]", f'template = "{template}"', f'about    = "{about}"', "", f"[cell.{name}.device]"]
    lines += [device_line(device, *spec) for device, spec in devices.items()]
    lines.append("")
    for array, (kind, style, rows, members) in arrays.items():
        listed = ", ".join(f'"{m}"' for m in members)
        lines += [f"[cell.{name}.array.{array}]", f'type    = "{kind}"', f'style   = "{style}"',
                  f"rows    = {rows}", f"devices = [{listed}]", ""]
    for cap, (w, l, top, bottom) in (caps or {}).items():
        lines += [f"[cell.{name}.cap.{cap}]", f"w      = {round(float(w), 2)!r}", f"l      = {round(float(l), 2)!r}",
                  f'top    = "{top}"', f'bottom = "{bottom}"', ""]
    return "\n".join(lines) + "\n"


def pullup_hand(model, unit, stack, vdd, temp_c, corner=PULLUP_CORNER):
    """Current of the diode-connected stack from the fitted weak-inversion
    figures: every unit carries the same current, each unit's drop found from
    the one above it, and the current bisected until the drops add up to vdd.

    Voltages are taken down from the supply, which is the pMOS bulk, so the
    law reads as for an nMOS with its bulk at 0 V.
    """
    p = loop.parameters(model, design_file.DEVICES[unit.type], corner, LENGTH, [temp_c])
    params = ekv.Params(float(p.is_per_square[0]), float(p.n[0]), float(p.vt0[0]))

    def drop(current):
        node = 0.0
        for _ in range(stack):
            low, high = node, node + vdd
            for _ in range(100):
                middle = (low + high) / 2
                if ekv.drain_current(middle, middle, node, params, unit.w, LENGTH, temp_c) < current:
                    low = middle
                else:
                    high = middle
            node = (low + high) / 2
        return node

    low, high = math.log(1e-20), math.log(1e-3)
    for _ in range(100):
        middle = (low + high) / 2
        if drop(math.exp(middle)) < vdd:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


# ----------------------------------------------------------------------------
# Mismatch of the core's own mirrors
# ----------------------------------------------------------------------------

def mismatch_mirrors(model, units, coefficients, devices, i_beta, i_core):
    """The subtraction's 1:1 mirror on the beta branch and the IREFN mirror
    on the output, as mismatch.Mirror entries at tt and 27 C."""
    out = []
    for name, diode, copy, current, target in (("sub", "subd", "sub", i_beta, "b"),
                                               ("outn", "outnd", "outn", i_core, "out")):
        kind, length, m_d, s_d, _ = devices[diode]
        _, _, m_c, s_c, _ = devices[copy]
        is_sq, n, _ = stage.device_parameters(model, kind, "tt", length, 27.0)
        specific = m_d * units[kind].w / (length * s_d) * is_sq
        gm_id = float(stage.gm_per_id(current, specific, n, 27.0))
        out.append(mismatch.core_mirror(coefficients, name, kind, units[kind].w, length, (m_d, s_d), (m_c, s_c),
                                        gm_id, target))
    return out
