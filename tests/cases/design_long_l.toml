# ============================================================================
# design_long_l.toml   design with an nMOS past the model's length
# ============================================================================
# From design/nanobias.toml of 8de9458. Apart from this header, only line 42
# differs (bmult_a m6 l = 10.01).

kit = "ihp-sg13g2"

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------
# Every matched or ratioed device is built from units of one width per type.

[unit.nmos]
device = "sg13_hv_nmos"
w      = 0.5

[unit.pmos]
device = "sg13_hv_pmos"
w      = 1.0

# ----------------------------------------------------------------------------
# bmult_a
# ----------------------------------------------------------------------------

[cell.bmult_a]
template = "bmult"
about    = "beta-multiplier A, larger K2/K1"

[cell.bmult_a.device]
mp1  = { type = "pmos", l = 10.0, m = 2 }
mp1c = { type = "pmos", l = 10.0, m = 2 }
mp2  = { type = "pmos", l = 10.0, m = 2 }
mp2c = { type = "pmos", l = 10.0, m = 2 }
mp3  = { type = "pmos", l = 10.0, m = 2 }
mp3c = { type = "pmos", l = 10.0, m = 2 }
m1   = { type = "nmos", l = 5.0, m = 1 }
m1c  = { type = "nmos", l = 5.0, m = 2 }
m2   = { type = "nmos", l = 5.0, m = 4 }
m2c  = { type = "nmos", l = 5.0, m = 2 }
m5   = { type = "nmos", l = 10.0, m = 1, stack = 4 }
m6   = { type = "nmos", l = 10.01, m = 1, stack = 14 }

[cell.bmult_a.array.mirror]
type    = "pmos"
style   = "centroid"
rows    = 2
devices = ["mp1", "mp2", "mp3", "mp1c", "mp2c", "mp3c"]

[cell.bmult_a.array.pair]
type    = "nmos"
style   = "centroid"
rows    = 3
devices = ["m1", "m2", "m1c", "m2c"]

[cell.bmult_a.array.triode]
type    = "nmos"
style   = "chain"
rows    = 3
devices = ["m5", "m6"]

# ----------------------------------------------------------------------------
# bmult_b
# ----------------------------------------------------------------------------

[cell.bmult_b]
template = "bmult"
about    = "beta-multiplier B, smaller K2/K1"

[cell.bmult_b.device]
mp1  = { type = "pmos", l = 10.0, m = 2 }
mp1c = { type = "pmos", l = 10.0, m = 2 }
mp2  = { type = "pmos", l = 10.0, m = 2 }
mp2c = { type = "pmos", l = 10.0, m = 2 }
mp3  = { type = "pmos", l = 10.0, m = 2 }
mp3c = { type = "pmos", l = 10.0, m = 2 }
m1   = { type = "nmos", l = 5.0, m = 1 }
m1c  = { type = "nmos", l = 5.0, m = 2 }
m2   = { type = "nmos", l = 5.0, m = 2 }
m2c  = { type = "nmos", l = 5.0, m = 2 }
m5   = { type = "nmos", l = 10.0, m = 1, stack = 2 }
m6   = { type = "nmos", l = 10.0, m = 1, stack = 10 }

[cell.bmult_b.array.mirror]
type    = "pmos"
style   = "centroid"
rows    = 2
devices = ["mp1", "mp2", "mp3", "mp1c", "mp2c", "mp3c"]

[cell.bmult_b.array.pair]
type    = "nmos"
style   = "centroid"
rows    = 1
devices = ["m1", "m2", "m1c", "m2c"]

[cell.bmult_b.array.triode]
type    = "nmos"
style   = "chain"
rows    = 2
devices = ["m5", "m6"]
