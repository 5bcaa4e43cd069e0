# ============================================================================
# char.py   device sweeps of the hv MOS models
# ============================================================================

import csv
import re
import shutil
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from . import design as design_file
from . import noise, spice

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates" / "char"

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-20, 27, 80)
VDS = (0.05, 0.1, 0.2, 0.5, 1.0, 1.65, 2.4, 3.0, 3.6)
LENGTHS = {"nmos": (0.45, 0.6, 1.0, 2.0, 5.0, 10.0),
           "pmos": (0.4, 0.6, 1.0, 2.0, 5.0, 10.0)}
EXTRA_WIDTH = 1.0

# VGS in millivolts, simulated every step and stored every tenth
VGS_STOP_MV = 2000
STORE_EVERY = 10
SWEEP_POINTS = VGS_STOP_MV + 3

COLUMNS = ("temp_c", "vds_v", "w_um", "l_um", "vgs_v", "id_a", "gm_s", "gds_s",
           "gm_id_per_v", "id_per_square_a", "gm_diff_s")

TIMEOUT_S = 900


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    w: float
    l: float


@dataclass(frozen=True)
class Deck:
    kind: str
    model: str
    corner: str
    instances: tuple

    @property
    def name(self):
        return f"{self.model}_{self.corner}"


def _tag(value):
    return f"{value:g}".replace(".", "p")


def plan(design):
    """One deck for each device type and corner."""
    decks = []
    for kind, unit in design.units.items():
        widths = sorted({unit.w, EXTRA_WIDTH})
        instances = tuple(Instance(f"xw{_tag(w)}l{_tag(l)}", w, l)
                          for w in widths for l in LENGTHS[kind])
        decks += [Deck(kind, unit.model, corner, instances) for corner in CORNERS]
    return decks


def vectors(deck):
    return [f"@n.{inst.name}.n{deck.model}[{param}]"
            for inst in deck.instances for param in ("ide", "gm", "gds")]


def render_sweep(deck):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                             undefined=jinja2.StrictUndefined, trim_blocks=True,
                             keep_trailing_newline=True)
    sign = "-" if deck.kind == "pmos" else ""
    return env.get_template("sweep.sp.j2").render(
        model=deck.model, kind=deck.kind, corner=deck.corner, section=f"mos_{deck.corner}",
        template="templates/char/sweep.sp.j2", instances=deck.instances,
        vectors=vectors(deck), temps=TEMPS, vds=VDS, sign=sign,
        vgs_start="0.001" if sign else "-0.001",
        vgs_stop=f"{sign}{(VGS_STOP_MV + 1) / 1000:g}",
        vgs_step=f"{sign}0.001")


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def central_difference(vgs, current):
    """Slope at each interior point from its two neighbours."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    return (current[2:] - current[:-2]) / (vgs[2:] - vgs[:-2])


def parse_table(path, deck, table):
    """Rows of one wrdata file: VGS magnitude, then ids, gm, gds of each instance."""
    where = f"{deck.name}: table {table} ({path.name})"
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise CharError(f"{where}: ngspice wrote no table") from None
    expected = 1 + 3 * len(deck.instances)
    header = lines[0].split() if lines else []
    if header[1:] != vectors(deck):
        raise CharError(f"{where}: header does not name the expected vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != expected or not np.all(np.isfinite(values)):
            raise CharError(f"{where}: line {number} cannot be parsed: {line.strip()[:60]!r}")
        rows.append(values)
    if len(rows) != SWEEP_POINTS:
        raise CharError(f"{where}: {len(rows)} rows, expected {SWEEP_POINTS}")
    data = np.array(rows)
    if deck.kind == "pmos":
        data[:, 0] = -data[:, 0]
    steps = np.arange(SWEEP_POINTS) - 1
    if np.max(np.abs(data[:, 0] - steps * 1e-3)) > 1e-6:
        raise CharError(f"{where}: VGS column is not the 1 mV sweep")
    return data


def reduce(data, deck, temp_c, vds):
    """Stored rows of one sweep, every tenth VGS step from 0 V."""
    vgs = data[:, 0]
    keep = np.arange(1, SWEEP_POINTS - 1, STORE_EVERY)
    rows = []
    for index, inst in enumerate(deck.instances):
        ids, gm, gds = (data[:, 1 + 3 * index + k] for k in range(3))
        gm_diff = central_difference(vgs, ids)[keep - 1]
        for point, diff in zip(keep, gm_diff):
            current = ids[point]
            rows.append((temp_c, vds, inst.w, inst.l, round(vgs[point], 6), current,
                         gm[point], gds[point], gm[point] / current if current > 0 else 0.0,
                         current * inst.l / inst.w, diff))
    return rows


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def copy_spiceinit(folder):
    spice.copy_spiceinit(folder, CharError)


def run_ngspice(deck_name, folder, deck_file):
    """Run one deck in its folder and return its log, or raise naming the deck."""
    result, log = spice.run(deck_name, folder, deck_file, TIMEOUT_S, CharError)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise CharError(f"{deck_name}: ngspice failed ({first})")
    return log


def run_deck(deck, folder):
    """Simulate one deck and return its stored rows."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("sweep*"):
        old.unlink()
    copy_spiceinit(folder)
    (folder / "sweep.sp").write_text(render_sweep(deck))
    log = run_ngspice(deck.name, folder, "sweep.sp")

    found = re.findall(r"^table (\d+) temp (\S+) vds (\S+)$", log, re.M)
    expected = [(temp_c, vds) for temp_c in TEMPS for vds in VDS]
    if len(found) != len(expected):
        raise CharError(f"{deck.name}: {len(found)} tables, expected {len(expected)}")
    rows = []
    for (table, temp_text, vds_text), (temp_c, vds) in zip(found, expected):
        if float(temp_text) != temp_c or float(vds_text) != vds:
            raise CharError(f"{deck.name}: table {table} is at {temp_text} C, {vds_text} V, "
                            f"expected {temp_c} C, {vds} V")
        data = parse_table(folder / f"sweep{table}", deck, int(table))
        rows += reduce(data, deck, temp_c, vds)
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(COLUMNS)
        for row in rows:
            out.writerow([f"{value:.7g}" if isinstance(value, float) else value for value in row])


def read_csv(path):
    """Columns of a stored table as arrays, or raise naming the file."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError:
        raise CharError(f"{path}: no such table, run make characterise") from None
    if not lines or tuple(lines[0]) != COLUMNS:
        raise CharError(f"{path}: header is not {','.join(COLUMNS)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise CharError(f"{path}: line {number} does not hold {len(COLUMNS)} numbers")
        try:
            values.append([float(word) for word in line])
        except ValueError:
            raise CharError(f"{path}: line {number} cannot be parsed") from None
    if not values:
        raise CharError(f"{path}: the table holds no rows")
    values = np.array(values)
    return {name: values[:, k] for k, name in enumerate(COLUMNS)}


def table_path(build, model, corner):
    return Path(build) / "char" / f"{model}_{corner}.csv"


def stored_rows(deck):
    """Rows that one deck leaves in its table."""
    return len(TEMPS) * len(VDS) * len(deck.instances) * (VGS_STOP_MV // STORE_EVERY + 1)


def _job(deck, folder, out):
    rows = run_deck(deck, folder)
    expected = stored_rows(deck)
    if len(rows) != expected:
        raise CharError(f"{deck.name}: {len(rows)} stored rows, expected {expected}")
    write_csv(out, rows)
    return deck.name


def noise_path(build, model):
    return Path(build) / "char" / f"{model}_noise.txt"


def _noise_job(unit, folder, out):
    noise.run_noise(unit.type, unit.model, unit.w, folder)
    shutil.copyfile(folder / noise.deck_file(unit.type).replace(".sp", ".log"), out)
    return f"{unit.model} noise"


def characterise(design_path, build, jobs):
    design = design_file.load(design_path)
    decks = plan(design)
    char_dir = Path(build) / "char"
    char_dir.mkdir(parents=True, exist_ok=True)
    done, total = 0, len(decks) + len(design.units)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(_job, deck, char_dir / "run" / deck.name,
                               table_path(build, deck.model, deck.corner)): deck.name
                   for deck in decks}
        futures.update({pool.submit(_noise_job, unit, char_dir / "run" / f"{unit.model}_noise",
                                    noise_path(build, unit.model)): f"{unit.model} noise"
                        for unit in design.units.values()})
        pending = set(futures)
        while pending:
            finished, pending = wait(pending, return_when=FIRST_EXCEPTION)
            for future in finished:
                error = future.exception()
                if error is not None:
                    for other in pending:
                        other.cancel()
                    if isinstance(error, (CharError, noise.NoiseError)):
                        raise CharError(str(error))
                    raise CharError(f"{futures[future]}: {error}")
                done += 1
                print(f"characterise: {done} done, {total - done} left "
                      f"({future.result()})", flush=True)
    return decks


def main(design_path, build, jobs):
    characterise(design_path, build, jobs)
    return 0
