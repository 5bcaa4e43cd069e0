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
ARRAY_GAP = 2.00     # between an array's trunks and the next array of its row
TRUNK_OFFSET = 2.00  # ring to the first trunk
BUS_W = 0.40         # Metal5 bus in the channel between the rows
BUS_PITCH = 1.00
CHANNEL_GAP = 1.00   # ring to the first bus

# MIM capacitor block; the plates are those of sg13g2::cap_cmim_draw
CAP_BOTTOM = 0.60    # Metal5 plate past the MIM (MIM.c)
CAP_GAP = 2.00       # Metal5 plate to plate between the devices of a block
CAP_MARGIN = 1.00    # Metal5 plate to the block's outline
TAB_W = 0.40         # Metal5 tab from the bottom plate to its trunk
TOP_TAB_W = 1.64     # TopMetal1 tab from the top plate to its trunk (TM1.a)
TOPVIA = 0.62        # Magic via5, one TopVia1 of 0.42 in 0.1 of Metal5

# latch-up: largest distance from an active unit to a tie, um, 1 um inside
# the kit's 20 um of LU.a and LU.b
TIE_REACH = 19.0

# a tap row inside an array: its diffusion with the ring's margin on both sides
TAP_SLOT = 2 * RING_MARGIN + RING_DIFF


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
    taps: list = field(default_factory=list)   # centre y of each tap row
    rects: list = field(default_factory=list)
    vias: list = field(default_factory=list)   # (kind, x, y)


# ----------------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------------

def terminals(device, index, nets):
    """Nets of unit `index` of a device with (drain, gate, source) nets;
    every unit of a diode stack has its gate on its own drain."""
    drain, gate, source = nets
    stage = index // device.m
    top = drain if stage == 0 else f"{device.name}_n{stage}"
    bottom = source if stage == device.stack - 1 else f"{device.name}_n{stage + 1}"
    return (top, top if device.diode else gate, bottom)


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
    after = tap_rows(len(grid), row_pitch)
    taps = []
    lift = 0.0
    for row in range(len(grid)):
        y = snap(origin_y + row * row_pitch + lift + channel + unit_shape.half_height)
        rows_y.append(y)
        top = y - unit_shape.half_height - CHANNEL_MARGIN
        channels[row] = {net: snap(top - k * TRACK_PITCH)
                         for k, net in enumerate(sorted(row_nets[row]))}
        if row in after:
            taps.append(snap(y + unit_shape.half_height + RING_MARGIN + RING_DIFF / 2))
            lift += TAP_SLOT
    for site in sites:
        site.y = rows_y[site.row]

    half_width = unit_shape.l / 2 + 0.61
    x1 = -half_width
    x2 = (len(grid[0]) - 1) * pitch + half_width
    y1 = origin_y
    y2 = rows_y[-1] + unit_shape.half_height
    layout = ArrayLayout(name, kind, unit_shape, grid, sites, channels, (x1, y1, x2, y2), taps=taps)
    for left, right in bridges:
        x_left = left.x + unit_shape.drain_x
        x_right = right.x + unit_shape.source_x
        layout.rects.append(Rect("metal1", x_left, left.y - 0.15, x_right, left.y + 0.15))
    _route_stubs(layout, stubbed)
    ring_w = (x2 - x1) + 2 * RING_MARGIN + RING_DIFF
    ring_h = (y2 - y1) + 2 * RING_MARGIN + RING_DIFF
    layout.ring = (snap((x1 + x2) / 2), snap((y1 + y2) / 2), snap(ring_w), snap(ring_h))
    return layout


def tap_rows(rows, row_pitch, reach=TIE_REACH):
    """Rows after which a tap row goes, so that every unit lies within reach
    of a tie above or below it.

    Ties are the ring's inner edges and the tap rows. A unit between two
    ties is at most half their gap from one of them, so no gap may pass
    twice the reach. The fewest tap rows that do it are spread evenly and
    placed symmetrically about the array's centre, so that the tap rows
    move no group's centroid.
    """
    for count in range(rows):
        after = _symmetric(rows, count)
        if after is not None and max(tie_gaps(rows, row_pitch, after)) <= 2 * reach:
            return after
    raise ValueError(f"a row of {row_pitch:g} um cannot stay within {reach:g} um of a tie")


def _symmetric(rows, count):
    """count tap positions between rows, mirror images of each other, or None."""
    if count % 2 and rows % 2:
        return None
    lower = [int((k + 1) * rows / (count + 1) - 0.5) for k in range(count // 2)]
    after = set(lower) | {rows - 2 - r for r in lower}
    if count % 2:
        after.add(rows // 2 - 1)
    after = sorted(after)
    if len(after) != count or any(not 0 <= r <= rows - 2 for r in after):
        return None
    return after


def tie_gaps(rows, row_pitch, after):
    """Distance between neighbouring ties, from the bottom of the ring up."""
    gaps, low, bottom = [], -RING_MARGIN, 0.0
    for row in range(rows):
        top = bottom + row_pitch
        if row in after:
            gaps.append(top + RING_MARGIN - low)
            low = top + RING_MARGIN + RING_DIFF
            top += TAP_SLOT
        bottom = top
    gaps.append(bottom + RING_MARGIN - low)
    return gaps


def _farthest(low, high, ties_low, ties_high):
    """Largest distance from a point of [low, high] to the nearer of two ties."""
    middle = (ties_low + ties_high) / 2
    if low <= middle <= high:
        return (ties_high - ties_low) / 2
    return ties_high - low if middle < low else high - ties_low


def tie_distance(layout):
    """Largest distance from an active unit to its nearest tie, bounded by
    the lesser of its worst vertical and worst horizontal distance."""
    cx, cy, w, h = layout.ring
    inner = RING_DIFF / 2
    edges = sorted([cy - h / 2 + inner, cy + h / 2 - inner]
                   + [y + side for y in layout.taps for side in (-inner, inner)])
    shape = layout.shape
    worst = 0.0
    for site in layout.sites:
        if site.group == pattern.DUMMY:
            continue
        bottom, top = site.y - shape.half_height, site.y + shape.half_height
        below = max(y for y in edges if y <= bottom)
        above = min(y for y in edges if y >= top)
        vertical = _farthest(bottom, top, below, above)
        horizontal = _farthest(site.x - shape.l / 2, site.x + shape.l / 2,
                               cx - w / 2 + inner, cx + w / 2 - inner)
        worst = max(worst, min(vertical, horizontal))
    return worst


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


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

@dataclass
class CapLayout:
    name: str
    w: float
    l: float
    top: str
    bottom: str
    centres: list            # (x, y) of each MIM device
    outline: tuple           # Metal5 plates with the block's margin


def build_cap(cap):
    """MIM devices of a capacitor stacked upwards, the block's outline at 0, 0."""
    width = cap.w + 2 * CAP_BOTTOM
    height = cap.l + 2 * CAP_BOTTOM
    centres = [(snap(CAP_MARGIN + width / 2), snap(CAP_MARGIN + height / 2 + k * (height + CAP_GAP)))
               for k in range(cap.count)]
    outline = (0.0, 0.0, snap(width + 2 * CAP_MARGIN),
               snap(cap.count * height + (cap.count - 1) * CAP_GAP + 2 * CAP_MARGIN))
    return CapLayout(cap.name, cap.w, cap.l, cap.top, cap.bottom, centres, outline)


def cap_nets(built):
    """The bottom plate's trunk comes first, so that its Metal5 tab stops
    short of the top plate's TopVia1."""
    return [built.bottom, built.top]


def _cap_plates(built, trunk_x):
    """Tabs from each device's plates to the trunks: Metal5 from the bottom
    plate, TopMetal1 from the top plate down a TopVia1 to Metal5 and Metal4.

    Returns the rects, the vias and the y of each net's tabs.
    """
    rects, vias, spans = [], [], {}
    half_plate = built.w / 2 + CAP_BOTTOM
    bottom_x, top_x = trunk_x[built.bottom], trunk_x[built.top]
    for x, y in built.centres:
        rects.append(Rect("metal5", x + half_plate - PAD, y - TAB_W / 2, bottom_x + PAD / 2, y + TAB_W / 2))
        vias.append(("via4", bottom_x, y))
        rects.append(Rect("metal6", x, y - TOP_TAB_W / 2, top_x + TOP_TAB_W / 2, y + TOP_TAB_W / 2))
        vias.append(("via4", top_x, y))
        vias.append(("via5", top_x, y))
        for net in (built.bottom, built.top):
            spans.setdefault(net, []).append(y)
    return rects, vias, spans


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
    trunks: dict              # net -> [(x, y1, y2)], one trunk beside each block
    rects: list
    vias: list
    labels: list              # (net, x, y, port index or None, layer)
    bbox: tuple
    buses: dict = field(default_factory=dict)   # net -> (y, x1, x2) in the channel
    caps: list = field(default_factory=list)


def shift(layout, dx, dy):
    """Move a built array by (dx, dy)."""
    for site in layout.sites:
        site.x = snap(site.x + dx)
        site.y = snap(site.y + dy)
    layout.channels = {row: {net: snap(y + dy) for net, y in channel.items()}
                       for row, channel in layout.channels.items()}
    x1, y1, x2, y2 = layout.bbox
    layout.bbox = (x1 + dx, y1 + dy, x2 + dx, y2 + dy)
    cx, cy, w, h = layout.ring
    layout.ring = (snap(cx + dx), snap(cy + dy), w, h)
    layout.taps = [snap(y + dy) for y in layout.taps]
    layout.rects = [Rect(r.layer, r.x1 + dx, r.y1 + dy, r.x2 + dx, r.y2 + dy) for r in layout.rects]
    layout.vias = [(kind, snap(x + dx), snap(y + dy)) for kind, x, y in layout.vias]


def move(block, dx, dy):
    """Move an array or a capacitor block by (dx, dy)."""
    if isinstance(block, CapLayout):
        block.centres = [(snap(x + dx), snap(y + dy)) for x, y in block.centres]
        x1, y1, x2, y2 = block.outline
        block.outline = (snap(x1 + dx), snap(y1 + dy), snap(x2 + dx), snap(y2 + dy))
    else:
        shift(block, dx, dy)


def outline(block):
    """Box of a block without its trunks: an array's ring or a capacitor's plates."""
    return block.outline if isinstance(block, CapLayout) else ring_outer(block)


def block_nets(block):
    return cap_nets(block) if isinstance(block, CapLayout) else array_nets(block)


def array_nets(built):
    nets = []
    for channel in built.channels.values():
        for net in channel:
            if net not in nets:
                nets.append(net)
    return sorted(nets)


def footprint(built):
    """Width and height of a block with its ring or plates and its trunks."""
    x1, y1, x2, y2 = outline(built)
    return (x2 - x1) + TRUNK_OFFSET + len(block_nets(built)) * TRUNK_PITCH, y2 - y1


def shelves(sizes, gap=ARRAY_GAP, channel=0.0):
    """Two rows of arrays, largest first, with the least bounding box.

    sizes holds (width, height) of each array, gap the space between two
    arrays of a row and channel the height between the rows. Returns the
    indices of the lower and the upper row, each from left to right by
    falling area.
    """
    order = sorted(range(len(sizes)), key=lambda k: (-sizes[k][0] * sizes[k][1], k))
    best = None
    for mask in range(1 << len(order)):
        rows = ([k for j, k in enumerate(order) if not mask >> j & 1],
                [k for j, k in enumerate(order) if mask >> j & 1])
        if not rows[0] or order[0] not in rows[0]:
            continue
        widths = [sum(sizes[k][0] for k in row) + gap * (len(row) - 1) for row in rows if row]
        heights = [max(sizes[k][1] for k in row) for row in rows if row]
        area = max(widths) * (sum(heights) + channel * (len(heights) - 1))
        if best is None or area < best[0] - 1e-9:
            best = (area, rows)
    return best[1]


def build_cell(cell, units, topology, rails, ports, probes):
    """Pack the cell's arrays and capacitors in two rows with one channel
    between them.

    Each array's tracks and each capacitor's plates end on Metal4 trunks at
    the block's right side. A net that more than one block or the cell's
    ports need runs on Metal5 in the channel, and a port leaves the cell at
    the channel's nearer end.
    """
    caps = sorted(cell.caps.values(), key=lambda c: c.name)
    plates = {net for cap in caps for net in (cap.top, cap.bottom)}
    keep = set(ports) | set(probes) | set(rails.values()) | plates
    order = sorted(cell.arrays.values(), key=lambda a: (a.type != "nmos", a.name))
    arrays = []
    for array in order:
        devices = [cell.devices[name] for name in array.devices]
        unit_shape = UnitShape(array.type, units[array.type].w, devices[0].l)
        arrays.append(build_array(array.name, array.type, array.style, unit_shape, devices, topology,
                                  array.rows, rails[array.type], keep, 0.0))
    # a plate on a net of its own would pass LVS as a dangling net on both sides
    reached = set(ports) | {net for built in arrays for net in array_nets(built)}
    for cap in caps:
        for net in (cap.top, cap.bottom):
            if net not in reached:
                raise ValueError(f"{cell.name}: capacitor {cap.name} has its plate on {net}, "
                                 f"which is no port and meets no array")
    blocks = arrays + [build_cap(cap) for cap in caps]

    # nets on the channel: every port and every net of two or more blocks
    users = {}
    for built in blocks:
        for net in block_nets(built):
            users[net] = users.get(net, 0) + 1
    bus_nets = sorted((n for n in users if users[n] > 1 or n in ports),
                      key=lambda n: (n not in ports, ports.index(n) if n in ports else 0, n))
    channel = 2 * CHANNEL_GAP + (len(bus_nets) - 1) * BUS_PITCH
    sizes = [footprint(built) for built in blocks]
    lower, upper = shelves(sizes, ARRAY_GAP, channel)

    # lower row, then the upper row above the channel, kept off the lower row's trunks
    lower_top = 0.0
    x = 0.0
    for k in lower:
        x1, y1, x2, y2 = outline(blocks[k])
        move(blocks[k], x - x1, -y1)
        x += sizes[k][0] + ARRAY_GAP
        lower_top = max(lower_top, outline(blocks[k])[3])
    bus_y = {net: snap(lower_top + CHANNEL_GAP + j * BUS_PITCH) for j, net in enumerate(bus_nets)}
    busy = [_trunk_span(blocks[k]) for k in lower]
    x = 0.0
    for k in upper:
        # each step clears one lower bundle; one grid step more, because the
        # shift snaps to the grid
        for _ in range(len(busy) + 1):
            x1, y1, _, _ = outline(blocks[k])
            move(blocks[k], x - x1, lower_top + channel - y1)
            span = _trunk_span(blocks[k])
            clash = [b for b in busy if span[0] < b[1] and b[0] < span[1]]
            if not clash:
                break
            x += max(b[1] for b in clash) - span[0] + GRID
        else:
            raise ValueError(f"{cell.name}: the trunks of block {blocks[k].name} cannot clear the lower row's")
        busy.append(span)
        x += sizes[k][0] + ARRAY_GAP

    rects, vias, trunks = [], [], {}
    for built in arrays:
        nets = array_nets(built)
        right = ring_outer(built)[2]
        trunk_x = {net: snap(right + TRUNK_OFFSET + k * TRUNK_PITCH) for k, net in enumerate(nets)}
        spans = {}
        for row, channel_nets in built.channels.items():
            left = min(s.x for s in built.sites if s.row == row) + built.shape.source_x
            for net, track_y in channel_nets.items():
                tx = trunk_x[net]
                rects.append(Rect("metal3", left - PAD / 2, track_y - TRACK_W / 2,
                                  tx + PAD / 2, track_y + TRACK_W / 2))
                vias.append(("via3", tx, track_y))
                low, high = spans.get(net, (track_y, track_y))
                spans[net] = (min(low, track_y), max(high, track_y))
        # rail track to the ring's right side; the Metal2 between the two
        # vias is stretched past the minimum area
        cx, cy, w, h = built.ring
        rail = rails[built.type]
        for channel_nets in built.channels.values():
            vias.append(("via1", cx + w / 2, channel_nets[rail]))
            vias.append(("via2", cx + w / 2, channel_nets[rail]))
            rects.append(Rect("metal2", cx + w / 2 - PAD / 2, channel_nets[rail] - 0.25,
                              cx + w / 2 + PAD / 2, channel_nets[rail] + 0.25))

        _trunks(spans, trunk_x, bus_y, rects, vias, trunks)

    cap_blocks = blocks[len(arrays):]
    for built in cap_blocks:
        right = built.outline[2]
        trunk_x = {net: snap(right + TRUNK_OFFSET + k * TRUNK_PITCH) for k, net in enumerate(cap_nets(built))}
        tabs, tab_vias, ys = _cap_plates(built, trunk_x)
        rects += tabs
        vias += tab_vias
        _trunks({net: (min(y), max(y)) for net, y in ys.items()}, trunk_x, bus_y, rects, vias, trunks)

    x1 = min(outline(b)[0] for b in blocks)
    y1 = min(outline(b)[1] for b in blocks)
    x2 = max([t[0] + TRUNK_W for spans in trunks.values() for t in spans]
             + [r.x2 for r in rects if r.layer == "metal6"])
    y2 = max(outline(b)[3] for b in blocks)

    # channel buses; a port runs on to the nearer edge of the cell
    buses = {}
    for net in bus_nets:
        xs = [t[0] for t in trunks[net]]
        low, high = min(xs), max(xs)
        if net in ports:
            if low - x1 <= x2 - high:
                low = x1 + PAD
            else:
                high = x2 - PAD
        buses[net] = (bus_y[net], snap(low - PAD / 2), snap(high + PAD / 2))
        rects.append(Rect("metal5", low - PAD / 2, bus_y[net] - BUS_W / 2,
                          high + PAD / 2, bus_y[net] + BUS_W / 2))
    # a cell of one row has its channel above the row
    y2 = max([y2] + [snap(y + BUS_W / 2) for y, _, _ in buses.values()])

    labels = []
    for net in ports:
        if net not in buses:
            raise ValueError(f"port {net} has no channel bus")
        y, low, high = buses[net]
        edge = low + PAD / 2 if abs(low - x1) <= abs(x2 - high) else high - PAD / 2
        labels.append((net, snap(edge), y, ports.index(net) + 1, "metal5"))
    for net in probes:
        if net in buses:
            y, low, high = buses[net]
            labels.append((net, snap((low + high) / 2), y, None, "metal5"))
        elif net in trunks:
            tx, low, high = trunks[net][0]
            labels.append((net, tx, snap((low + high) / 2), None, "metal4"))
    return CellLayout(cell.name, arrays, trunks, rects, vias, labels, (x1, y1, x2, y2), buses, cap_blocks)


def _trunks(spans, trunk_x, bus_y, rects, vias, trunks):
    """Metal4 trunks over each net's span, down or up to its channel bus.

    A trunk that meets a single track still gets room for its label.
    """
    for net, (low, high) in spans.items():
        tx = trunk_x[net]
        if net in bus_y:
            low, high = min(low, bus_y[net]), max(high, bus_y[net])
            vias.append(("via4", tx, bus_y[net]))
        low, high = low - PAD / 2, high + PAD / 2
        if high - low < 2.0:
            high = low + 2.0
        trunks.setdefault(net, []).append((tx, snap(low), snap(high)))
        rects.append(Rect("metal4", tx - TRUNK_W / 2, low, tx + TRUNK_W / 2, high))


def _trunk_span(built):
    """x range of a block's trunks."""
    right = outline(built)[2]
    count = len(block_nets(built))
    return (right + TRUNK_OFFSET - TRUNK_PITCH, right + TRUNK_OFFSET + count * TRUNK_PITCH)
