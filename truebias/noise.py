# ============================================================================
# noise.py   drain current noise runs and the flicker fit
# ============================================================================

import math
import re
from pathlib import Path

import jinja2
import numpy as np
from scipy import optimize

from . import design as design_file
from . import spice

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates" / "char"
TEMPLATE = "noise.sp.j2"

# ----------------------------------------------------------------------------
# Bias grid
# ----------------------------------------------------------------------------

LENGTHS   = {"nmos": (2.0, 10.0), "pmos": (2.0, 10.0)}   # um
DENSITIES = (1e-8, 1e-7, 1e-6)                           # ID/(W/L), A
VDS       = 1.0                                          # V
SIGNS     = {"nmos": 1.0, "pmos": -1.0}

# gate sweep that finds each bias point
SWEEP_STOP = 2.5    # V
SWEEP_STEP = 1e-3   # V

# noise analysis
F_START     = 1.0   # Hz
F_STOP      = 1e6   # Hz
PER_DECADE  = 10
DECADES     = round(math.log10(F_STOP / F_START))
FREQUENCIES = F_START * 10.0 ** (np.arange(PER_DECADE * DECADES + 1) / PER_DECADE)

# A failed measure leaves the gate at the previous point's bias, so every
# point's drain current is checked against its own target.
BIAS_TOLERANCE = 0.01
TIMEOUT_S = 300

# fit limits
FIT_EVALUATIONS = 400
FIT_RESIDUAL    = 0.05   # rms of ln S


class NoiseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck_file(kind):
    return f"noise_{kind}.sp"


def _grid(kind, w):
    lengths = []
    number = 0
    for index, length in enumerate(LENGTHS[kind], start=1):
        points = []
        for density in DENSITIES:
            number += 1
            points.append({"n": number, "density": density, "target": density * w / length})
        lengths.append({"n": index, "l": length, "points": points})
    return lengths


def render_noise(kind, model, w):
    if kind not in LENGTHS:
        raise NoiseError(f"{deck_file(kind)}: device type '{kind}' is not one of {sorted(LENGTHS)}")
    if model != design_file.DEVICES[kind]:
        raise NoiseError(f"{deck_file(kind)}: model '{model}' is not the {kind} "
                         f"device '{design_file.DEVICES[kind]}'")
    if not design_file.WIDTH_RANGE[0] <= w <= design_file.WIDTH_RANGE[1]:
        raise NoiseError(f"{deck_file(kind)}: w = {w} um lies outside {design_file.WIDTH_RANGE} um")
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    sign = SIGNS[kind]
    return env.get_template(TEMPLATE).render(
        kind=kind, model=model, w=w, vds=sign * VDS, lengths=_grid(kind, w),
        sweep={"stop": sign * SWEEP_STOP, "step": sign * SWEEP_STEP},
        noise={"start": F_START, "stop": F_STOP, "per_decade": PER_DECADE},
        template=f"templates/char/{TEMPLATE}")


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def _check_log(log, deck):
    failed = re.search(r"^\s*meas \w+ (\w+) .*failed", log, re.M) or \
        re.search(r"Error: measure\s+(\w+)", log)
    if failed:
        raise NoiseError(f"{deck}: bias point not found, measure {failed.group(1)} failed")
    error = re.search(r"^.*Error.*$", log, re.M)
    if error:
        raise NoiseError(f"{deck}: ngspice reports '{error.group(0).strip()}'")


def run_noise(kind, model, w, run_dir):
    deck = deck_file(kind)
    text = render_noise(kind, model, w)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / deck).write_text(text)
    spice.copy_spiceinit(run_dir, NoiseError)
    result, log = spice.run(deck, run_dir, deck, TIMEOUT_S, NoiseError)

    _check_log(log, deck)
    if result.returncode != 0:
        raise NoiseError(f"{deck}: ngspice exited with status {result.returncode}")
    return parse_noise(result.stdout, deck, kind, model, w)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def _numbers(words, count, deck, line_number):
    try:
        values = [float(word) for word in words]
    except ValueError:
        values = []
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise NoiseError(f"{deck}: line {line_number} cannot be parsed")
    return values


def parse_noise(text, deck_name, kind, model, w):
    """Bias points and spectra of a noise log of exactly this kind, model and w.

    A log of the other device would parse cleanly and pass its K and af off as
    this device's, so its header must match.
    """
    deck = deck_name
    _check_log(text, deck)

    header = None
    records = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or not words[0].startswith("noise_"):
            continue
        tag = words[0]
        if tag == "noise_table":
            if header is not None or len(words) != 4 or words[1] not in LENGTHS:
                raise NoiseError(f"{deck}: line {line_number} cannot be parsed")
            width = _numbers(words[3:], 1, deck, line_number)[0]
            header = {"kind": words[1], "model": words[2], "w": width}
            found = f"{words[1]} {words[2]} w = {width:g} um"
            wanted = f"{kind} {model} w = {w:g} um"
            if found != wanted:
                raise NoiseError(f"{deck}: noise table of {found}, expected {wanted}")
        elif tag == "noise_point" and header is not None:
            number, length, density, vgs, current, gm = _numbers(words[1:], 6, deck, line_number)
            records.append({"deck": deck, "kind": header["kind"], "model": header["model"],
                            "w": header["w"], "number": number, "length": length,
                            "density": density, "vgs": vgs, "id": current, "gm": gm,
                            "f": [], "s_id": []})
        elif tag == "noise_row" and records:
            frequency, amplitude = _numbers(words[1:], 2, deck, line_number)
            if amplitude <= 0:
                raise NoiseError(f"{deck}: line {line_number} has a noise density of {amplitude:g}")
            records[-1]["f"].append(frequency)
            records[-1]["s_id"].append(amplitude ** 2)
        else:
            raise NoiseError(f"{deck}: line {line_number} cannot be parsed")

    if header is None:
        raise NoiseError(f"{deck}: no noise table in the output")
    if not records:
        raise NoiseError(f"{deck}: the noise table is empty")

    width = header["w"]
    expected = [(length, density) for length in LENGTHS[kind] for density in DENSITIES]
    count_error = NoiseError(f"{deck}: {len(records)} bias points, expected {len(expected)}")
    if len(records) > len(expected):
        raise count_error
    for position, (record, (length, density)) in enumerate(zip(records, expected), start=1):
        where = f"{deck}: point {record['number']:g}"
        if record["number"] != position:
            raise NoiseError(f"{where} stands in place of point {position}")
        if not math.isclose(record["length"], length) or not math.isclose(record["density"], density):
            raise NoiseError(f"{where} is L = {record['length']:g} um at {record['density']:g} A, "
                             f"expected L = {length:g} um at {density:g} A")
        rows = len(record["f"])
        if rows != len(FREQUENCIES):
            raise NoiseError(f"{where}: {rows} noise rows, expected {len(FREQUENCIES)}")
        record["f"] = np.array(record["f"])
        record["s_id"] = np.array(record["s_id"])
        if not np.allclose(record["f"], FREQUENCIES, rtol=1e-4):
            raise NoiseError(f"{where}: frequencies are not {F_START:g} Hz to {F_STOP:g} Hz "
                             f"at {PER_DECADE} per decade")
        target = density * width / length
        if not abs(record["id"] - target) <= BIAS_TOLERANCE * target:
            raise NoiseError(f"{where}: bias point not found, ID = {record['id']:g} A "
                             f"for a target of {target:g} A")
        if not record["gm"] > 0:
            raise NoiseError(f"{where}: gm = {record['gm']:g} S is not positive")
    if len(records) < len(expected):
        raise count_error
    return records


# ----------------------------------------------------------------------------
# Flicker fit
# ----------------------------------------------------------------------------

def _log_model(params, frequency):
    log_a, af, log_b = params
    return np.logaddexp(log_a - af * np.log(frequency), log_b)


def fit_point(frequency, s_id, where):
    frequency = np.asarray(frequency, dtype=float)
    s_id = np.asarray(s_id, dtype=float)
    if len(s_id) < 4 or len(frequency) != len(s_id):
        raise NoiseError(f"{where}: {len(s_id)} noise rows are too few to fit")
    if not (np.all(s_id > 0) and np.all(frequency > 0) and np.all(np.isfinite(s_id))):
        raise NoiseError(f"{where}: noise densities and frequencies must be positive")

    log_s = np.log(s_id)
    start = np.array([log_s[0], 1.0, log_s.min()])
    result = optimize.least_squares(lambda params: _log_model(params, frequency) - log_s,
                                    start, method="lm", xtol=1e-12, ftol=1e-12, gtol=1e-12,
                                    max_nfev=FIT_EVALUATIONS)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise NoiseError(f"{where}: flicker fit did not converge ({result.message})")
    residual = math.sqrt(np.mean(result.fun ** 2))
    if residual > FIT_RESIDUAL:
        raise NoiseError(f"{where}: flicker fit leaves an rms error of {residual:.3g} in ln S")
    log_a, af, log_b = result.x
    return {"a": math.exp(log_a), "af": float(af), "b": math.exp(log_b), "residual": residual}


def fit_flicker(records):
    if not records:
        raise NoiseError("no noise records to fit")
    points = []
    for record in records:
        where = f"{record['deck']}: point {record['number']:g}"
        fit = fit_point(record["f"], record["s_id"], where)
        k = fit["a"] * record["w"] * record["length"] / record["gm"] ** 2
        if not (math.isfinite(k) and k > 0):
            raise NoiseError(f"{where}: K = {k:g} is not positive")
        points.append({"length": float(record["length"]), "density": float(record["density"]),
                       "vgs": float(record["vgs"]), "id": float(record["id"]),
                       "gm": float(record["gm"]), "k": k, **fit})

    coefficients = [point["k"] for point in points]
    return {"k": math.exp(sum(math.log(k) for k in coefficients) / len(coefficients)),
            "af": sum(point["af"] for point in points) / len(points),
            "k_spread": max(coefficients) / min(coefficients),
            "points": points}
