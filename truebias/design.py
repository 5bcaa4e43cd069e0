# ============================================================================
# design.py   reads and checks design/nanobias.toml
# ============================================================================

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# devices each cell template draws
BMULT = {"mp1": "pmos", "mp1c": "pmos", "mp2": "pmos", "mp2c": "pmos",
         "mp3": "pmos", "mp3c": "pmos", "m1": "nmos", "m1c": "nmos",
         "m2": "nmos", "m2c": "nmos", "m5": "nmos", "m6": "nmos"}
LOOPS = ("a", "b")
CORE = {
    **{f"{loop}_{name}": kind for loop in LOOPS for name, kind in BMULT.items()},
    "alpha": "pmos", "alphac": "pmos", "beta": "pmos", "betac": "pmos",
    "subd": "nmos", "subdc": "nmos", "sub": "nmos", "subc": "nmos",
    "outnd": "nmos", "outndc": "nmos", "outn": "nmos", "outnc": "nmos",
    "outn1": "nmos", "outn1c": "nmos",
    "outpd": "pmos", "outpdc": "pmos", "outp": "pmos", "outpc": "pmos",
    **{f"{loop}_{name}": kind for loop in LOOPS
       for name, kind in (("sun", "nmos"), ("sup", "pmos"), ("supd", "nmos"), ("suk", "pmos"))},
}
OUTPUTS = 4
TREE = {
    "tpd": "pmos", "tpdc": "pmos", "tpr": "pmos", **{f"tps{k}": "pmos" for k in range(1, OUTPUTS + 1)},
    "tnd": "nmos", "tndc": "nmos", "tnr": "nmos", **{f"tns{k}": "nmos" for k in range(1, OUTPUTS + 1)},
    **{f"tnsc{k}": "nmos" for k in range(1, OUTPUTS + 1)},
}
TEMPLATES = {"bmult": BMULT, "core": CORE, "tree": TREE, "top": {**CORE, **TREE}}

# stacks whose every unit is diode-connected
DIODE_STACKS = {"core": {f"{loop}_sup" for loop in LOOPS}, "top": {f"{loop}_sup" for loop in LOOPS}}

# common-centroid arrays, or stacks laid end to end
STYLES = ("centroid", "chain")

# drawn length range of the hv models, um
LENGTH_RANGE = {"nmos": (0.45, 10.0), "pmos": (0.4, 10.0)}
WIDTH_RANGE = (0.3, 10.0)

# MIM capacitor cap_cmim: the kit generator's least side (it covers MIM.a
# and MIM.f), the area cap of one MIM device (MIM.g), and a side grid that
# keeps the generator's centred plates on Magic's 5 nm grid, um
CAP_SIDE_MIN = 2.0
CAP_AREA_MAX = 5625.0
CAP_GRID = 0.01


class DesignError(Exception):
    pass


@dataclass
class Unit:
    type: str
    model: str
    w: float


@dataclass
class Device:
    name: str
    type: str
    l: float
    m: int
    stack: int
    diode: bool = False

    @property
    def units(self):
        return self.m * self.stack


@dataclass
class Capacitor:
    name: str
    w: float
    l: float
    top: str            # TopMetal1 plate, PLUS of cap_cmim
    bottom: str         # Metal5 plate
    count: int = 1      # MIM devices in parallel

    @property
    def area(self):
        return self.count * self.w * self.l


@dataclass
class Array:
    name: str
    type: str
    style: str
    rows: int
    devices: list


@dataclass
class Cell:
    name: str
    template: str
    about: str
    devices: dict
    arrays: dict
    ratio: float = field(init=False)
    caps: dict = field(default_factory=dict)

    def __post_init__(self):
        self.ratio = self.devices["m2"].m / self.devices["m1"].m if self.template == "bmult" else None


@dataclass
class Design:
    path: Path
    kit: str
    units: dict
    cells: dict
    prediction: dict = field(default_factory=dict)
    trim: dict = field(default_factory=dict)


# ----------------------------------------------------------------------------
# Field access
# ----------------------------------------------------------------------------

def _only(table, keys, where):
    if not isinstance(table, dict):
        raise DesignError(f"{where}: must be a table, not {table!r}")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise DesignError(f"{where}: unknown keys {unknown}, expected only {list(keys)}")


def _get(table, key, where, kind):
    if key not in table:
        raise DesignError(f"{where}: missing key '{key}'")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise DesignError(f"{where}: key '{key}' must be {kind.__name__}, not {value!r}")
    return value


def _count(table, key, where, default=None):
    if key not in table and default is not None:
        return default
    value = _get(table, key, where, int)
    if value < 1:
        raise DesignError(f"{where}: key '{key}' must be at least 1, not {value}")
    return value


# ----------------------------------------------------------------------------
# Loader
# ----------------------------------------------------------------------------

def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise DesignError(f"{path}: cannot read ({err.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise DesignError(f"{path}: not valid TOML ({err})") from None

    _only(data, ("kit", "unit", "cell", "prediction", "trim"), str(path))
    kit = _get(data, "kit", str(path), str)
    if kit != KIT:
        raise DesignError(f"{path}: kit '{kit}' is not supported, only '{KIT}'")

    units = {}
    unit_table = _get(data, "unit", str(path), dict)
    _only(unit_table, DEVICES, f"{path}: [unit]")
    for kind, model in DEVICES.items():
        where = f"{path}: [unit.{kind}]"
        entry = _get(unit_table, kind, f"{path}: [unit]", dict)
        _only(entry, ("device", "w"), where)
        if _get(entry, "device", where, str) != model:
            raise DesignError(f"{where}: device must be '{model}'")
        w = _get(entry, "w", where, float)
        if not WIDTH_RANGE[0] <= w <= WIDTH_RANGE[1]:
            raise DesignError(f"{where}: w = {w} um lies outside {WIDTH_RANGE} um")
        units[kind] = Unit(kind, model, w)

    cells = {}
    cell_table = _get(data, "cell", str(path), dict)
    if not cell_table:
        raise DesignError(f"{path}: [cell] holds no cell")
    for name, entry in cell_table.items():
        cells[name] = _cell(path, name, entry)
    figures = {}
    for section in ("prediction", "trim"):
        figures[section] = {}
        if section in data:
            table = _get(data, section, str(path), dict)
            for name in table:
                figures[section][name] = _get(table, name, f"{path}: [{section}]", float)
    return Design(path, kit, units, cells, figures["prediction"], figures["trim"])


def _device(dwhere, dev):
    _only(dev, ("type", "l", "m", "stack", "diode"), dwhere)
    kind = _get(dev, "type", dwhere, str)
    if kind not in DEVICES:
        raise DesignError(f"{dwhere}: type '{kind}' is not one of {sorted(DEVICES)}")
    l = _get(dev, "l", dwhere, float)
    low, high = LENGTH_RANGE[kind]
    if not low <= l <= high:
        raise DesignError(f"{dwhere}: l = {l} um lies outside {low} to {high} um")
    diode = dev.get("diode", False)
    if not isinstance(diode, bool):
        raise DesignError(f"{dwhere}: key 'diode' must be true or false, not {diode!r}")
    return kind, l, _count(dev, "m", dwhere), _count(dev, "stack", dwhere, default=1), diode


def _cell(path, name, entry):
    where = f"{path}: [cell.{name}]"
    _only(entry, ("template", "about", "device", "array", "cap"), where)
    template = _get(entry, "template", where, str)
    if template not in TEMPLATES:
        raise DesignError(f"{where}: template '{template}' is not one of {sorted(TEMPLATES)}")
    about = _get(entry, "about", where, str)

    devices = {}
    for dev_name, dev in _get(entry, "device", where, dict).items():
        kind, l, m, stack, diode = _device(f"{where} device '{dev_name}'", dev)
        if diode != (dev_name in DIODE_STACKS.get(template, ())):
            raise DesignError(f"{where} device '{dev_name}': diode must be "
                              f"{'left out' if diode else 'true'} for template '{template}'")
        devices[dev_name] = Device(dev_name, kind, l, m, stack, diode)

    arrays = {}
    placed = set()
    for arr_name, arr in _get(entry, "array", where, dict).items():
        awhere = f"{where} array '{arr_name}'"
        _only(arr, ("type", "style", "rows", "devices"), awhere)
        kind = _get(arr, "type", awhere, str)
        members = _get(arr, "devices", awhere, list)
        if not members:
            raise DesignError(f"{awhere}: holds no device")
        for member in members:
            if not isinstance(member, str):
                raise DesignError(f"{awhere}: devices must be names, not {member!r}")
            if member not in devices:
                raise DesignError(f"{awhere}: device '{member}' is not defined")
            if devices[member].type != kind:
                raise DesignError(f"{awhere}: device '{member}' is not {kind}")
            if member in placed:
                raise DesignError(f"{awhere}: device '{member}' is in two arrays")
            placed.add(member)
        lengths = {devices[m].l for m in members}
        if len(lengths) != 1:
            raise DesignError(f"{awhere}: devices of one array must share one length")
        style = _get(arr, "style", awhere, str)
        if style not in STYLES:
            raise DesignError(f"{awhere}: style '{style}' is not one of {sorted(STYLES)}")
        arrays[arr_name] = Array(arr_name, kind, style, _count(arr, "rows", awhere), members)

    missing = sorted(set(devices) - placed)
    if missing:
        raise DesignError(f"{where}: devices {missing} are in no array")
    for needed, kind in TEMPLATES[template].items():
        if needed not in devices:
            raise DesignError(f"{where}: missing device '{needed}'")
        if devices[needed].type != kind:
            raise DesignError(f"{where}: device '{needed}' must be {kind}")
    extra = sorted(set(devices) - set(TEMPLATES[template]))
    if extra:
        raise DesignError(f"{where}: devices {extra} are not drawn by template '{template}'")

    caps = {}
    cap_table = _get(entry, "cap", where, dict) if "cap" in entry else {}
    if "cap" in entry and not cap_table:
        raise DesignError(f"{where}: [cap] holds no capacitor")
    for cap_name, cap in cap_table.items():
        caps[cap_name] = _capacitor(f"{where} cap '{cap_name}'", cap_name, cap)

    # instances as the netlist names them, where SPICE does not tell case apart
    seen = {f"x{label}".lower(): f"device '{dev.name}'"
            for dev in devices.values() for label in instance_labels(dev.name, dev.stack)}
    for cap in caps.values():
        for label in instance_labels(cap.name, cap.count):
            instance = f"xc{label}".lower()
            if instance in seen:
                raise DesignError(f"{where} cap '{cap.name}': instance XC{label} is also that of "
                                  f"{seen[instance]}")
            seen[instance] = f"cap '{cap.name}'"
    return Cell(name, template, about, devices, arrays, caps)


def instance_labels(name, count):
    return [name] if count == 1 else [f"{name}_{k}" for k in range(1, count + 1)]


def _name(value, where, key):
    if not (value and value[0].isascii() and value[0].isalpha()
            and value.isascii() and value.replace("_", "a").isalnum()):
        raise DesignError(f"{where}: {key} '{value}' must be letters, digits and '_', "
                          f"starting with a letter")
    return value


def _capacitor(where, name, cap):
    _name(name, where, "name")
    _only(cap, ("w", "l", "top", "bottom", "count"), where)
    sides = {}
    for key in ("w", "l"):
        side = _get(cap, key, where, float)
        if not math.isfinite(side):
            raise DesignError(f"{where}: {key} must be a finite number, not {side}")
        if side < CAP_SIDE_MIN:
            raise DesignError(f"{where}: {key} = {side} um is under the kit's least side "
                              f"of {CAP_SIDE_MIN} um")
        if abs(side / CAP_GRID - round(side / CAP_GRID)) > 1e-6:
            raise DesignError(f"{where}: {key} = {side} um is no multiple of {CAP_GRID} um")
        sides[key] = side
    area = sides["w"] * sides["l"]
    if area > CAP_AREA_MAX * (1 + 1e-9):
        raise DesignError(f"{where}: one MIM device of {sides['w']} x {sides['l']} um "
                          f"covers {area:g} um2, over {CAP_AREA_MAX:g} um2 (MIM.g); "
                          f"split it with count")
    top = _name(_get(cap, "top", where, str), where, "top")
    bottom = _name(_get(cap, "bottom", where, str), where, "bottom")
    if top == bottom:
        raise DesignError(f"{where}: top and bottom are both '{top}'")
    return Capacitor(name, sides["w"], sides["l"], top, bottom, _count(cap, "count", where, default=1))
