# ============================================================================
# matching.py   mismatch coefficients of the hv devices
# ============================================================================

import math
import numbers
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from . import design as design_file
from . import spice

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates" / "matching"

# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------

MODELS = Path("libs.tech") / "ngspice" / "models"
COEFFICIENT_FILE = "sg13g2_moshv_mismatch.lib"
MODEL_FILE = "sg13g2_moshv_mod_mismatch.lib"
CORNER_FILE = "cornerMOShv.lib"
SECTION = "mos_tt_mismatch"

PREFIX = {"sg13_hv_nmos": "sg13g2_hv_nmos", "sg13_hv_pmos": "sg13g2_hv_pmos"}
TYPES = {model: kind for kind, model in design_file.DEVICES.items()}

# instance draws the model file must make, spaces removed
ENABLE = "(mm_ok!=1?0:1)"
DRAWS = {
    "delvto": "agauss(0,{prefix}_delvto_mm/sqrt(m*l*w*1e12)," + ENABLE + ")",
    "factuo": "agauss(1,{prefix}_factuo_mm/sqrt(m*l*w*1e12)," + ENABLE + ")",
    "w":      "agauss(w,{prefix}_dw_mm," + ENABLE + ")",
    "l":      "agauss(l,{prefix}_dl_mm," + ENABLE + ")",
}
COEFFICIENTS = ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")

# ----------------------------------------------------------------------------
# Monte Carlo
# ----------------------------------------------------------------------------

SAMPLES = 400
LENGTHS = (5.0, 10.0)
SEED = 1
WEAK_A_PER_SQUARE = 10e-9
STRONG_A_PER_SQUARE = 10e-6
MIN_SEPARATION = 4.0
TOLERANCE = 0.15

# hang guard only, a deck of 400 pairs runs in a few seconds
TIMEOUT_S = 600


class MatchingError(Exception):
    pass


@dataclass(frozen=True)
class Matching:
    """Coefficients of one device. sigma = a / sqrt(m W L) for delvto
    (a_vt, V um) and factuo (a_beta, um). W and L are drawn once per
    instance with sigma_w and sigma_l (um), whatever m is."""
    device: str
    type: str
    a_vt: float
    a_beta: float
    sigma_w: float
    sigma_l: float


@dataclass(frozen=True)
class Coefficients:
    pdk_root: Path
    kit: str
    devices: dict

    @property
    def source(self):
        return self.pdk_root / self.kit / MODELS / COEFFICIENT_FILE

    @property
    def model_file(self):
        return self.pdk_root / self.kit / MODELS / MODEL_FILE


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def _text(path):
    try:
        return path.read_text()
    except OSError:
        raise MatchingError(f"{path}: no such file in the kit") from None


def _parameters(path):
    """Every .param of a library, by lower-case name, as its text."""
    found = {}
    for number, line in enumerate(_text(path).splitlines(), start=1):
        if not line.strip().lower().startswith(".param"):
            continue
        pairs = re.findall(r"(\w+)\s*=\s*(\S+)", line.strip()[len(".param"):])
        if not pairs:
            raise MatchingError(f"{path}: line {number} cannot be parsed: {line.strip()[:60]!r}")
        for name, value in pairs:
            name = name.lower()
            if name in found:
                raise MatchingError(f"{path}: {name} is defined twice (line {number})")
            found[name] = value
    return found


def _coefficient(path, parameters, name):
    if name not in parameters:
        raise MatchingError(f"{path}: no parameter {name}")
    text = parameters[name]
    try:
        value = float(text)
    except ValueError:
        raise MatchingError(f"{path}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise MatchingError(f"{path}: {name} = {text} must be a positive number")
    return value


def _subcircuit(path, text, device):
    """Instance cards of one subcircuit, continuation lines joined."""
    lines = text.splitlines()
    start = next((n for n, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{device}\s", line.strip(), re.I)), None)
    if start is None:
        raise MatchingError(f"{path}: no subcircuit {device}")
    cards = []
    for line in lines[start + 1:]:
        line = line.strip()
        if line.lower().startswith(".ends"):
            return [card for card in cards if card[0].lower() == "n"]
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    raise MatchingError(f"{path}: subcircuit {device} has no .ends")


def _check_draws(path, text, device):
    prefix = PREFIX[device]
    cards = _subcircuit(path, text, device)
    if not cards:
        raise MatchingError(f"{path}: subcircuit {device} holds no device")
    for card in cards:
        values = {name.lower(): value for name, value in
                  re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", card)}
        for parameter, form in DRAWS.items():
            expected = form.format(prefix=prefix)
            if parameter not in values:
                raise MatchingError(f"{path}: a device of {device} draws no {parameter}")
            found = re.sub(r"\s+", "", values[parameter].strip("'{}")).lower()
            if found != expected:
                raise MatchingError(f"{path}: {device} draws {parameter} as {found}, "
                                    f"expected {expected}")


def _check_section(path):
    text = _text(path)
    section = re.search(rf"^\s*\.lib\s+{SECTION}\s*$(.*?)^\s*\.endl", text, re.I | re.M | re.S)
    if section is None:
        raise MatchingError(f"{path}: no section {SECTION}")
    for name in (COEFFICIENT_FILE, MODEL_FILE):
        if not re.search(rf"^\s*\.include\s+{re.escape(name)}\s*$", section.group(1), re.I | re.M):
            raise MatchingError(f"{path}: section {SECTION} does not include {name}")


def read(pdk_root=None, kit=design_file.KIT):
    """Coefficients of the hv devices from the kit's mismatch library, once
    the model file is seen to draw them as sigma = coefficient / sqrt(m W L)."""
    pdk_root = Path(pdk_root) if pdk_root is not None else spice.pdk_root()
    models = pdk_root / kit / MODELS
    if kit != design_file.KIT:
        raise MatchingError(f"{models}: unknown kit {kit}, expected {design_file.KIT}")

    _check_section(models / CORNER_FILE)
    model_text = _text(models / MODEL_FILE)
    for device in PREFIX:
        _check_draws(models / MODEL_FILE, model_text, device)

    source = models / COEFFICIENT_FILE
    parameters = _parameters(source)
    devices = {}
    for device, prefix in PREFIX.items():
        delvto, factuo, dw, dl = (_coefficient(source, parameters, f"{prefix}_{name}")
                                  for name in COEFFICIENTS)
        devices[device] = Matching(device, TYPES[device], delvto, factuo, dw * 1e6, dl * 1e6)
    return Coefficients(pdk_root, kit, devices)


def sigma(device, w, l, m=1):
    """sigma of VT (V) and of beta (fraction) of one instance, W and L in um."""
    for name, value in (("w", w), ("l", l)):
        if (not isinstance(value, numbers.Real) or isinstance(value, bool)
                or not math.isfinite(value) or value <= 0):
            raise MatchingError(f"{device.device}: {name} = {value!r} must be a positive length in um")
    if not isinstance(m, numbers.Integral) or isinstance(m, bool) or m < 1:
        raise MatchingError(f"{device.device}: m = {m!r} must be a whole number of at least 1")
    root = math.sqrt(m * w * l)
    return device.a_vt / root, device.a_beta / root


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def matching_path(build):
    return Path(build) / "char" / "matching.toml"


def write(path, coefficients):
    lines = [
        "# " + "=" * 76,
        "# matching.toml   mismatch coefficients of the hv devices",
        "# " + "=" * 76,
        "# Generated by truebias.matching from the kit's mismatch library. Do not",
        "# edit. delvto and factuo have sigma = a / sqrt(m W L), W and L in um,",
        "# so a_vt_v_um is in V um and a_beta_um in um. W and L are drawn once per",
        "# instance with sigma_w_um and sigma_l_um, whatever m is.",
        "",
        f'pdk_root    = "{coefficients.pdk_root}"',
        f'kit         = "{coefficients.kit}"',
        f'source      = "{coefficients.source.relative_to(coefficients.pdk_root)}"',
        f'model_file  = "{coefficients.model_file.relative_to(coefficients.pdk_root)}"',
    ]
    for device in coefficients.devices.values():
        lines += [
            "",
            f"[{device.device}]",
            f'type        = "{device.type}"',
            f"a_vt_v_um   = {device.a_vt:.6g}",
            f"a_beta_um   = {device.a_beta:.6g}",
            f"sigma_w_um  = {device.sigma_w:.6g}",
            f"sigma_l_um  = {device.sigma_l:.6g}",
        ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Monte Carlo decks
# ----------------------------------------------------------------------------

def _tag(value):
    return f"{value:g}".replace(".", "p")


@dataclass(frozen=True)
class Deck:
    kind: str
    model: str
    w: float
    l: float
    seed: int
    samples: int = SAMPLES
    geometry: bool = False

    @property
    def name(self):
        suffix = "_geometry" if self.geometry else ""
        return f"{self.model}_mc_l{_tag(self.l)}{suffix}"


def plan(design, samples=SAMPLES, geometry=False):
    """One deck for each unit device and length, each with the next seed."""
    decks = []
    for kind, unit in sorted(design.units.items()):
        for l in LENGTHS:
            decks.append(Deck(kind, unit.model, unit.w, l, SEED + len(decks), samples, geometry))
    return decks


def render(deck):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                             undefined=jinja2.StrictUndefined, trim_blocks=True,
                             keep_trailing_newline=True)
    return env.get_template("pairs.sp.j2").render(
        name=deck.name, model=deck.model, kind=deck.kind, prefix=PREFIX[deck.model],
        w=f"{deck.w:g}", l=f"{deck.l:g}", gain=f"{deck.w / deck.l:.9g}", seed=deck.seed,
        section=SECTION, samples=deck.samples, geometry=deck.geometry,
        densities=[f"{WEAK_A_PER_SQUARE:g}", f"{STRONG_A_PER_SQUARE:g}"],
        template="templates/matching/pairs.sp.j2")


def run_text(name, folder, text):
    """Run one deck text in its own folder and return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.copy_spiceinit(folder, MatchingError)
    (folder / "pairs.sp").write_text(text)
    result, log = spice.run(name, folder, "pairs.sp", TIMEOUT_S, MatchingError)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise MatchingError(f"{name}: ngspice failed ({first})")
    return log


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

VALUE = re.compile(r"^(\S+) = (\S+)$")


def parse(log, deck):
    """Gate voltages (magnitudes) of every pair at each bias, and gm/ID of
    the nominal device, or raise naming the deck."""
    blocks, block = {}, None
    for number, line in enumerate(log.splitlines(), start=1):
        line = line.strip()
        words = line.split()
        if words[:1] == ["mc_bias"] or words[:1] == ["mc_drawn"]:
            block = blocks.setdefault(" ".join(words), {})
            continue
        if not (line.startswith("v(") or line.startswith("@n.")):
            continue
        match = VALUE.match(line)
        try:
            value = float(match.group(2)) if match else None
        except ValueError:
            value = None
        if value is None or block is None:
            raise MatchingError(f"{deck.name}: line {number} cannot be parsed: {line[:60]!r}")
        if not math.isfinite(value):
            raise MatchingError(f"{deck.name}: line {number} holds nan or inf: {line[:60]!r}")
        block[match.group(1)] = value

    expected = [f"mc_bias 0 {WEAK_A_PER_SQUARE:g}", f"mc_bias 1 {STRONG_A_PER_SQUARE:g}", "mc_drawn"]
    if sorted(blocks) != sorted(expected):
        raise MatchingError(f"{deck.name}: ngspice reported {sorted(blocks)}, expected {expected}")

    sign = -1.0 if deck.kind == "pmos" else 1.0
    device = f"@n.xn.n{deck.model}"
    gates, ratios = [], []
    for key in expected[:2]:
        values = blocks[key]
        where = f"{deck.name}: at {key.split()[2]} A per square"
        pairs = [k for k in range(deck.samples) if f"v(a{k})" in values and f"v(b{k})" in values]
        names = {f"{device}[gm]", f"{device}[ids]"} | {f"v({side}{k})" for side in "ab"
                                                       for k in range(deck.samples)}
        if len(pairs) != deck.samples:
            raise MatchingError(f"{where}, {len(pairs)} samples, expected {deck.samples}")
        if set(values) != names:
            unknown = sorted(set(values) - names) or sorted(names - set(values))
            raise MatchingError(f"{where}, {unknown[0]} is not a vector of the deck "
                                f"or is missing")
        gate = np.array([[sign * values[f"v({side}{k})"] for k in range(deck.samples)]
                         for side in "ab"])
        if np.any(gate <= 0):
            raise MatchingError(f"{where}, a gate voltage has the wrong sign")
        gates.append(gate)
        ratios.append(abs(values[f"{device}[gm]"] / values[f"{device}[ids]"]))

    drawn = blocks["mc_drawn"]
    width, length = (drawn.get(f"@n.xa0.n{deck.model}[{name}]") for name in ("w", "l"))
    if width is None or length is None:
        raise MatchingError(f"{deck.name}: no drawn W and L of xa0")
    if not deck.geometry and (abs(width / (deck.w * 1e-6) - 1) > 1e-9
                              or abs(length / (deck.l * 1e-6) - 1) > 1e-9):
        raise MatchingError(f"{deck.name}: W and L of xa0 are {width:.6g} m, {length:.6g} m, "
                            f"the kit's W and L draws are still on")
    return gates[0], gates[1], ratios[0], ratios[1]


def extract(weak, strong, ratio_weak, ratio_strong):
    """delta VT (V) and delta beta / beta of each pair from its gate voltages.

    Each device of a pair is diode-connected and carries the same current,
    first in weak inversion and then in strong inversion. With
    ID = beta F(VGS - VT), a fixed current gives, to first order,
    dVGS = dVT - (dbeta / beta) / (gm/ID). gm/ID of the nominal device is
    about 25 /V at the weak point and 2 to 4 /V at the strong point, so the
    pair's VGS differences at the two currents give two equations in dVT
    and dbeta / beta, solved here pair by pair.
    """
    if not ratio_weak > MIN_SEPARATION * ratio_strong > 0:
        raise MatchingError(f"gm/ID of {ratio_weak:.3g} /V and {ratio_strong:.3g} /V do not "
                            f"separate VT from beta")
    delta_weak = weak[0] - weak[1]
    delta_strong = strong[0] - strong[1]
    dbeta = (delta_weak - delta_strong) / (1 / ratio_strong - 1 / ratio_weak)
    dvt = delta_weak + dbeta / ratio_weak
    return dvt, dbeta


@dataclass(frozen=True)
class Result:
    deck: Deck
    sigma_vt: float
    sigma_beta: float


def monte_carlo(deck, folder):
    """Sample sigma of delta VT and of delta beta / beta over the pairs of one deck."""
    log = run_text(deck.name, folder, render(deck))
    dvt, dbeta = extract(*parse(log, deck))
    return Result(deck, float(np.std(dvt, ddof=1)), float(np.std(dbeta, ddof=1)))


# ----------------------------------------------------------------------------
# Confirmation
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    deck: str
    figure: str
    kit: float
    monte_carlo: float
    error: float
    passed: bool


def compare(monte_carlo_figure, kit_figure, tolerance=TOLERANCE):
    """Relative error of the Monte Carlo figure and whether it is inside tolerance."""
    for name, value in (("Monte Carlo", monte_carlo_figure), ("kit", kit_figure)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MatchingError(f"the {name} figure {value!r} is not a positive number")
    error = monte_carlo_figure / kit_figure - 1
    return error, abs(error) <= tolerance


def confirm(coefficients, design_path, build, jobs=2, samples=SAMPLES, geometry=False):
    """Monte Carlo of every deck against sqrt(2) times the kit figure of one device."""
    decks = plan(design_file.load(design_path), samples, geometry)
    run_dir = Path(build) / "char" / "run"
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(monte_carlo, decks, [run_dir / deck.name for deck in decks]))
    rows = []
    for result in results:
        deck = result.deck
        kit_vt, kit_beta = (math.sqrt(2) * value
                            for value in sigma(coefficients.devices[deck.model], deck.w, deck.l))
        for figure, kit, found in (("vt", kit_vt, result.sigma_vt),
                                   ("beta", kit_beta, result.sigma_beta)):
            error, passed = compare(found, kit)
            rows.append(Comparison(deck.name, figure, kit, found, error, passed))
    return rows


def table(rows):
    lines = [f"{'deck':<28} {'figure':<22} {'kit':>8} {'MC':>8} {'error':>8}"]
    for row in rows:
        scale, unit = (1e3, "mV") if row.figure == "vt" else (1e2, "%")
        figure = "sigma(dVT)" if row.figure == "vt" else "sigma(dbeta/beta)"
        lines.append(f"{row.deck:<28} {figure + ' (' + unit + ')':<22} {row.kit * scale:8.4f} "
                     f"{row.monte_carlo * scale:8.4f} {100 * row.error:+7.2f}%"
                     f"{'' if row.passed else '  miss'}")
    return lines


def main(design_path, build, jobs):
    coefficients = read()
    write(matching_path(build), coefficients)
    rows = confirm(coefficients, design_path, build, jobs)
    print("\n".join(table(rows)), flush=True)
    misses = [row for row in rows if not row.passed]
    if misses:
        raise MatchingError("; ".join(f"{row.deck}: {row.figure} is {100 * row.error:+.1f} % "
                                      f"off the kit, limit {100 * TOLERANCE:g} %" for row in misses))
    return 0
