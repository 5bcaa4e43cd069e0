# ============================================================================
# design_cap_bmult.toml   beta-multiplier whose template draws no capacitor
# ============================================================================
# bmult_a of design/nanobias.toml with a capacitor that bmult.spice.j2
# does not render.

kit = "ihp-sg13g2"

[unit.nmos]
device = "sg13_hv_nmos"
w      = 0.5

[unit.pmos]
device = "sg13_hv_pmos"
w      = 1.0

[cell.bmult_a]
template = "bmult"
about    = "beta-multiplier A, the flatter current"

[cell.bmult_a.device]
mp1        = { type = "pmos", l = 10.0, m = 14 }
mp1c       = { type = "pmos", l = 10.0, m = 2 }
mp2        = { type = "pmos", l = 10.0, m = 14 }
mp2c       = { type = "pmos", l = 10.0, m = 2 }
mp3        = { type = "pmos", l = 10.0, m = 14 }
mp3c       = { type = "pmos", l = 10.0, m = 2 }
m1         = { type = "nmos", l = 5.0, m = 4 }
m1c        = { type = "nmos", l = 5.0, m = 2 }
m2         = { type = "nmos", l = 5.0, m = 20 }
m2c        = { type = "nmos", l = 5.0, m = 2 }
m5         = { type = "nmos", l = 9.14, m = 1, stack = 5 }
m6         = { type = "nmos", l = 10.0, m = 1, stack = 24 }

[cell.bmult_a.array.mirror]
type    = "pmos"
style   = "centroid"
rows    = 8
devices = ["mp1", "mp2", "mp3", "mp1c", "mp2c", "mp3c"]

[cell.bmult_a.array.pair]
type    = "nmos"
style   = "centroid"
rows    = 5
devices = ["m1", "m2", "m1c", "m2c"]

[cell.bmult_a.array.triode]
type    = "nmos"
style   = "chain"
rows    = 5
devices = ["m5"]

[cell.bmult_a.array.bias]
type    = "nmos"
style   = "chain"
rows    = 9
devices = ["m6"]

[cell.bmult_a.cap]
filter = { w = 20.0, l = 20.0, top = "NBIAS", bottom = "VSS" }
