# ============================================================================
# tcl.py   writes the Magic Tcl script of a cell layout
# ============================================================================

from .geometry import PAD, RING_DIFF, TOPVIA, VIA, snap

GENERATORS = {"nmos": "sg13g2::sg13_hv_nmos", "pmos": "sg13g2::sg13_hv_pmos", "cap": "sg13g2::cap_cmim"}

# ring tap and substrate of the kit's own hv guard rings
RINGS = {
    "nmos": {"plus_diff_type": "hvpsd", "plus_contact_type": "hvpsc",
             "sub_type": "psub", "guard_sub_type": "psub", "guard_sub_surround": 0},
    "pmos": {"plus_diff_type": "hvnsd", "plus_contact_type": "hvnsc",
             "sub_type": "nwell", "guard_sub_type": "nwell", "guard_sub_surround": 0.62},
}

VIA_METALS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"),
              "via3": ("metal3", "metal4"), "via4": ("metal4", "metal5")}

PROLOGUE = """\
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {cut lower upper x y} {
    set h %(via)s
    set p %(pad)s
    rect $lower [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $upper [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# a tap row across an array, drawn as one side of the kit's guard ring
proc tap_row {diff contact x y width} {
    set cs [dict get $sg13g2::ruleset contact_size]
    set ds [dict get $sg13g2::ruleset diff_surround]
    set ms [dict get $sg13g2::ruleset metal_surround]
    set sp [dict get $sg13g2::ruleset metal_spacing]
    set hw [expr {$width / 2.0}]
    set hd %(diff)s
    rect $diff [expr {$x - $hw}] [expr {$y - $hd}] [expr {$x + $hw}] [expr {$y + $hd}]
    set hm [expr {($width + $cs) / 2.0}]
    rect m1 [expr {$x - $hm}] [expr {$y - $cs / 2.0}] [expr {$x + $hm}] [expr {$y + $cs / 2.0}]
    box values ${x}um ${y}um ${x}um ${y}um
    sg13g2::draw_contact [expr {$width - $cs - 2.0 * ($ms + $sp)}] 0 $ds $ms $cs $diff $contact m1 horz
}
"""


def _fmt(value):
    return f"{snap(value):.3f}".rstrip("0").rstrip(".")


def write(cell_layout, gds_path):
    lines = [
        f"# {cell_layout.name}.tcl   written by truebias.layout; do not edit",
        "",
        "drc off",
        "snap internal",
        PROLOGUE % {"via": _fmt(VIA / 2), "pad": _fmt(PAD / 2), "diff": _fmt(RING_DIFF / 2)},
        f"load {cell_layout.name} -force",
        "",
        "# unit cells",
    ]

    unit_cells = {}
    for array in cell_layout.arrays:
        shape = array.shape
        if shape.key not in unit_cells:
            unit_cells[shape.key] = f"${shape.key}"
            lines.append(
                f"set {shape.key} [magic::gencell_makecell {GENERATORS[shape.type]} "
                f"w {_fmt(shape.w)} l {_fmt(shape.l)} nf 1 m 1 "
                f"viasrc 0 viadrn 0 viagate 0 doports 0 guard 0]")
    # guard 1 would make the device a cap_rfcmim
    for cap in cell_layout.caps:
        key = _cap_key(cap)
        if key not in unit_cells:
            unit_cells[key] = f"${key}"
            lines.append(f"set {key} [magic::gencell_makecell {GENERATORS['cap']} "
                         f"w {_fmt(cap.w)} l {_fmt(cap.l)} nx 1 ny 1 doports 0 guard 0]")
    lines += ["", f"load {cell_layout.name}", "select top cell", ""]

    for array in cell_layout.arrays:
        lines.append(f"# array {array.name}")
        for site in array.sites:
            lines.append(f"place {unit_cells[array.shape.key]} {_fmt(site.x)} {_fmt(site.y)}")
        for rect in array.rects:
            lines.append(f"rect {rect.layer} {_fmt(rect.x1)} {_fmt(rect.y1)} {_fmt(rect.x2)} {_fmt(rect.y2)}")
        for kind, x, y in array.vias:
            lower, upper = VIA_METALS[kind]
            lines.append(f"via {kind} {lower} {upper} {_fmt(x)} {_fmt(y)}")
        lines += _ring(array)
        lines += _taps(array)
        lines.append("")

    for cap in cell_layout.caps:
        lines.append(f"# capacitor {cap.name}")
        for x, y in cap.centres:
            lines.append(f"place {unit_cells[_cap_key(cap)]} {_fmt(x)} {_fmt(y)}")
        lines.append("")

    lines.append("# tracks and trunks")
    for rect in cell_layout.rects:
        lines.append(f"rect {rect.layer} {_fmt(rect.x1)} {_fmt(rect.y1)} {_fmt(rect.x2)} {_fmt(rect.y2)}")
    # a TopVia1 is the whole Magic contact, pads included, and is painted
    # after the Via4 it stands on so that the two stack
    for kind, x, y in cell_layout.vias:
        if kind == "via5":
            h = TOPVIA / 2
            lines.append(f"rect via5 {_fmt(x - h)} {_fmt(y - h)} {_fmt(x + h)} {_fmt(y + h)}")
            continue
        lower, upper = VIA_METALS[kind]
        lines.append(f"via {kind} {lower} {upper} {_fmt(x)} {_fmt(y)}")

    lines += ["", "# labels on metal in the top cell"]
    for net, x, y, port, layer in cell_layout.labels:
        lines.append(f"box values {_fmt(x - 0.1)}um {_fmt(y - 0.1)}um {_fmt(x + 0.1)}um {_fmt(y + 0.1)}um")
        lines.append(f"label {net} c {layer}")
        if port is not None:
            lines.append("select area label")
            lines.append(f"port make {port}")
            lines.append("select clear")

    lines += [
        "",
        "# the GDS appears only once the whole script has run",
        "select top cell",
        "expand",
        f"gds write {gds_path}.part",
        f"file rename -force {gds_path}.part {gds_path}",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


def _cap_key(cap):
    return f"cap_w{cap.w:g}_l{cap.l:g}".replace(".", "p")


def _ring(array):
    cx, cy, width, height = array.ring
    params = " ".join(f"{key} {value}" for key, value in RINGS[array.type].items())
    lines = [f"box values {_fmt(cx)}um {_fmt(cy)}um {_fmt(cx)}um {_fmt(cy)}um"]
    if array.type == "pmos":
        # one well over the whole array, joined to the ring's own well
        x1, y1, x2, y2 = cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2
        lines.append(f"rect nwell {_fmt(x1)} {_fmt(y1)} {_fmt(x2)} {_fmt(y2)}")
        lines.append(f"box values {_fmt(cx)}um {_fmt(cy)}um {_fmt(cx)}um {_fmt(cy)}um")
    lines.append(
        f"sg13g2::guard_ring {_fmt(width)} {_fmt(height)} "
        f"[dict merge $sg13g2::ruleset [dict create {params} diff_width {_fmt(RING_DIFF)}]]")
    return lines


def _taps(array):
    cx, _, width, _ = array.ring
    ring = RINGS[array.type]
    return [f"tap_row {ring['plus_diff_type']} {ring['plus_contact_type']} {_fmt(cx)} {_fmt(y)} {_fmt(width)}"
            for y in array.taps]
