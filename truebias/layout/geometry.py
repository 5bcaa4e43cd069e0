# ============================================================================
# geometry.py   unit arrays, channels, trunks and rings in um
# ============================================================================

from dataclasses import dataclass, field

from . import pattern

GRID = 0.005

# routing, um
VIA = 0.20           # Magic via area
PAD = 0.30           # metal landing around a via
STUB_W = 0.30        # Metal2 drop from a terminal to its track
TRACK_W = 0.30       # Metal3 track in a channel
TRACK_PITCH = 0.80
TRUNK_W = 0.40       # Metal4 trunk beside the arrays
TRUNK_PITCH = 1.00
COLUMN_GAP = 0.60    # Activ to Activ between neighbouring units
CHANNEL_MARGIN = 0.60
RING_MARGIN = 1.50   # unit edge to the inside of the guard ring
RING_DIFF = 0.50     # tap diffusion width of the ring
ARRAY_GAP = 4.00     # between the rings of stacked arrays
TRUNK_OFFSET = 2.00  # ring to the first trunk


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        self.x1, self.x2 = sorted((snap(self.x1), snap(self.x2)))
        self.y1, self.y2 = sorted((snap(self.y1), snap(self.y2)))


@dataclass
class UnitShape:
    """Where the kit's generator puts a unit's terminals (centre at 0, 0).

    Figures read off sg13g2::sg13_hv_nmos_draw and _pmos_draw with nf 1,
    no vias and full metal: source and drain metal at L/2 + 0.06 to
    L/2 + 0.32, gate bars at W/2 + 0.14 to W/2 + 0.30.
    """
    type: str
    w: float
    l: float

    @property
    def pitch(self):
        return snap(self.l + 2 * 0.34 + COLUMN_GAP)

    @property
    def half_height(self):
        return self.w / 2 + 0.37

    @property
    def source_x(self):
        return -(self.l / 2 + 0.19)

    @property
    def drain_x(self):
        return self.l / 2 + 0.19

    @property
    def gate_y(self):
        return -(self.w / 2 + 0.22)

    @property
    def key(self):
        return f"{self.type}_w{self.w:g}_l{self.l:g}".replace(".", "p")


@dataclass
class Site:
    row: int
    column: int
    x: float
    y: float
    group: str
    left: str           # net of the left diffusion
    gate: str
    right: str          # net of the right diffusion


@dataclass
class ArrayLayout:
    name: str
    type: str
    shape: UnitShape
    grid: list
    sites: list
    channels: dict                      # row -> {net: track y}
    bbox: tuple                         # units and channels
    ring: tuple = None                  # centre x, centre y, width, height
    rects: list = field(default_factory=list)
    vias: list = field(default_factory=list)   # (kind, x, y)


# ----------------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------------

def terminals(device, index, nets):
    """Nets of unit `index` of a device with (drain, gate, source) nets."""
    drain, gate, source = nets
    stage = index // device.m
    top = drain if stage == 0 else f"{device.name}_n{stage}"
    bottom = source if stage == device.stack - 1 else f"{device.name}_n{stage + 1}"
    return (top, gate, bottom)


def build_array(name, kind, style, unit_shape, devices, topology, rows, rail, keep, origin_y):
    counts = {dev.name: dev.units for dev in devices}
    active, reverse = pattern.arrange(style, counts, rows)
    grid = pattern.with_border(active)
    backwards = [[False] * len(grid[0])] + [[False] + line + [False] for line in reverse] \
        + [[False] * len(grid[0])]
    by_name = {dev.name: dev for dev in devices}

    # units of a device are numbered along the rows as they run
    pitch = unit_shape.pitch
    sites = []
    seen = {}
    for row, line in enumerate(grid):
        columns = range(len(line))
        if any(backwards[row]):
            columns = reversed(columns)
        for column in columns:
            group = grid[row][column]
            index = seen.get(group, 0)
            seen[group] = index + 1
            if group == pattern.DUMMY:
                top, gate, bottom = rail, rail, rail
            else:
                top, gate, bottom = terminals(by_name[group], index, topology[group])
            left, right = (bottom, top) if backwards[row][column] else (top, bottom)
            sites.append(Site(row, column, column * pitch, 0.0, group, left, gate, right))
    sites.sort(key=lambda site: (site.row, site.column))

    bridges, stubbed = _bridges(sites, keep)

    # every row gets the same channel height so rows keep one pitch
    row_nets = {row: set() for row in range(len(grid))}
    for site, side, net in stubbed:
        row_nets[site.row].add(net)
    tracks = max(len(nets) for nets in row_nets.values())
    channel = 2 * CHANNEL_MARGIN + (tracks - 1) * TRACK_PITCH
    row_pitch = snap(2 * unit_shape.half_height + channel)

    rows_y = []
    channels = {}
    for row in range(len(grid)):
        y = snap(origin_y + row * row_pitch + channel + unit_shape.half_height)
        rows_y.append(y)
        top = y - unit_shape.half_height - CHANNEL_MARGIN
        channels[row] = {net: snap(top - k * TRACK_PITCH)
                         for k, net in enumerate(sorted(row_nets[row]))}
    for site in sites:
        site.y = rows_y[site.row]

    half_width = unit_shape.l / 2 + 0.61
    x1 = -half_width
    x2 = (len(grid[0]) - 1) * pitch + half_width
    y1 = origin_y
    y2 = rows_y[-1] + unit_shape.half_height
    layout = ArrayLayout(name, kind, unit_shape, grid, sites, channels, (x1, y1, x2, y2))
    for left, right in bridges:
        x_left = left.x + unit_shape.drain_x
        x_right = right.x + unit_shape.source_x
        layout.rects.append(Rect("metal1", x_left, left.y - 0.15, x_right, left.y + 0.15))
    _route_stubs(layout, stubbed)
    ring_w = (x2 - x1) + 2 * RING_MARGIN + RING_DIFF
    ring_h = (y2 - y1) + 2 * RING_MARGIN + RING_DIFF
    layout.ring = (snap((x1 + x2) / 2), snap((y1 + y2) / 2), snap(ring_w), snap(ring_h))
    return layout


def _bridges(sites, keep):
    """Join facing diffusions of one net in a row; list the pads that still need a track.

    A net all of whose diffusions are joined by bridges into one piece, and
    which is no port, probe or rail, needs no track at all.
    """
    by_place = {(site.row, site.column): site for site in sites}
    bridges = []
    parent = {}

    def find(item):
        while parent.get(item, item) != item:
            item = parent[item]
        return item

    for site in sites:
        neighbour = by_place.get((site.row, site.column + 1))
        if neighbour is not None and site.right == neighbour.left:
            bridges.append((site, neighbour))
            parent[find((id(neighbour), "left"))] = find((id(site), "right"))

    pieces = {}
    for site in sites:
        for side, net in (("left", site.left), ("right", site.right)):
            pieces.setdefault(net, set()).add(find((id(site), side)))
    gated = {site.gate for site in sites}
    local = {net for net, roots in pieces.items()
             if len(roots) == 1 and net not in keep and net not in gated}

    stubbed = []
    for site in sites:
        for side, net in (("left", site.left), ("gate", site.gate), ("right", site.right)):
            if net not in local:
                stubbed.append((site, side, net))
    return bridges, stubbed


def _via(layout, kind, x, y):
    layout.vias.append((kind, snap(x), snap(y)))


def _route_stubs(layout, stubbed):
    shape = layout.shape
    for site, side, net in stubbed:
        if side == "left":
            x, y = site.x + shape.source_x, site.y
        elif side == "right":
            x, y = site.x + shape.drain_x, site.y
        else:
            x, y = site.x, site.y + shape.gate_y
        track_y = layout.channels[site.row][net]
        _via(layout, "via1", x, y)
        layout.rects.append(Rect("metal2", x - STUB_W / 2, track_y - PAD / 2,
                                 x + STUB_W / 2, y + PAD / 2))
        _via(layout, "via2", x, track_y)


def ring_outer(layout):
    # the pMOS ring's own NWell reaches 0.62 um past its tap; the nMOS ring
    # is given the same margin
    cx, cy, w, h = layout.ring
    half = RING_DIFF / 2 + 0.62
    return (cx - w / 2 - half, cy - h / 2 - half, cx + w / 2 + half, cy + h / 2 + half)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

@dataclass
class CellLayout:
    name: str
    arrays: list
    trunks: dict              # net -> (x, y1, y2)
    rects: list
    vias: list
    labels: list              # (net, x, y, port index or None)
    bbox: tuple


def build_cell(cell, units, topology, rails, ports, probes):
    """Stack the cell's arrays bottom-up and join their tracks on trunks."""
    arrays = []
    y = 0.0
    keep = set(ports) | set(probes) | set(rails.values())
    order = sorted(cell.arrays.values(), key=lambda a: (a.type != "nmos", a.name))
    for array in order:
        devices = [cell.devices[name] for name in array.devices]
        unit_shape = UnitShape(array.type, units[array.type].w, devices[0].l)
        built = build_array(array.name, array.type, array.style, unit_shape, devices, topology,
                            array.rows, rails[array.type], keep, y + RING_MARGIN + 1.0)
        arrays.append(built)
        y = ring_outer(built)[3] + ARRAY_GAP

    nets = []
    for built in arrays:
        for channel in built.channels.values():
            for net in channel:
                if net not in nets:
                    nets.append(net)
    nets.sort(key=lambda n: (n not in ports, ports.index(n) if n in ports else 0, n))

    right = max(ring_outer(a)[2] for a in arrays)
    trunk_x = {net: snap(right + TRUNK_OFFSET + k * TRUNK_PITCH) for k, net in enumerate(nets)}
    rects = []
    vias = []
    spans = {}
    for built in arrays:
        for row, channel in built.channels.items():
            left = min(s.x for s in built.sites if s.row == row) + built.shape.source_x
            for net, track_y in channel.items():
                x = trunk_x[net]
                rects.append(Rect("metal3", left - PAD / 2, track_y - TRACK_W / 2,
                                  x + PAD / 2, track_y + TRACK_W / 2))
                vias.append(("via3", x, track_y))
                low, high = spans.get(net, (track_y, track_y))
                spans[net] = (min(low, track_y), max(high, track_y))
        # rail track to the ring's right side; the Metal2 between the two
        # vias is stretched past the minimum area
        cx, cy, w, h = built.ring
        rail = rails[built.type]
        for channel in built.channels.values():
            vias.append(("via1", cx + w / 2, channel[rail]))
            vias.append(("via2", cx + w / 2, channel[rail]))
            rects.append(Rect("metal2", cx + w / 2 - PAD / 2, channel[rail] - 0.25,
                              cx + w / 2 + PAD / 2, channel[rail] + 0.25))

    # a trunk that meets a single track still gets room for its label
    trunks = {}
    for net, (low, high) in spans.items():
        x = trunk_x[net]
        low, high = low - PAD / 2, high + PAD / 2
        if high - low < 2.0:
            high = low + 2.0
        trunks[net] = (x, snap(low), snap(high))
        rects.append(Rect("metal4", x - TRUNK_W / 2, low, x + TRUNK_W / 2, high))

    labels = []
    for net in ports:
        if net not in trunks:
            raise ValueError(f"port {net} has no trunk")
        x, low, high = trunks[net]
        labels.append((net, x, snap((low + high) / 2), ports.index(net) + 1))
    for net in probes:
        if net in trunks:
            x, low, high = trunks[net]
            labels.append((net, x, snap((low + high) / 2), None))

    x1 = min(ring_outer(a)[0] for a in arrays)
    y1 = min(ring_outer(a)[1] for a in arrays)
    x2 = max(t[0] for t in trunks.values()) + TRUNK_W
    y2 = max(ring_outer(a)[3] for a in arrays)
    return CellLayout(cell.name, arrays, trunks, rects, vias, labels, (x1, y1, x2, y2))
