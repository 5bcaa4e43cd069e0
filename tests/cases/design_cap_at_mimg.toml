# ============================================================================
# design_cap_at_mimg.toml   capacitor of one MIM device at MIM.g's 5625 um2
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
filter = { w = 75.0, l = 75.0, top = "dm", bottom = "VSS" }
