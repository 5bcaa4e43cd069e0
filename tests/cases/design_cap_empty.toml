# ============================================================================
# design_cap_empty.toml   capacitor table without a capacitor
# ============================================================================
# design_capmirror.toml with only its [cell.capmirror.cap] line changed.
# Template capmirror is registered by tests/cases/capmirror.py.

kit = "ihp-sg13g2"

[unit.nmos]
device = "sg13_hv_nmos"
w      = 0.5

[unit.pmos]
device = "sg13_hv_pmos"
w      = 1.0

[cell.capmirror]
template = "capmirror"
about    = "cascoded nMOS mirror, its gate line filtered by a MIM capacitor"

[cell.capmirror.device]
mdc = { type = "nmos", l = 2.0, m = 2 }
md  = { type = "nmos", l = 2.0, m = 2 }
mo  = { type = "nmos", l = 2.0, m = 2 }

[cell.capmirror.array.mirror]
type    = "nmos"
style   = "centroid"
rows    = 2
devices = ["md", "mo", "mdc"]

[cell.capmirror.cap]
