# ============================================================================
# design_garbled.toml   design cut off inside a table
# ============================================================================
# From design/nanobias.toml of 8de9458, cut off in line 40, inside the
# bmult_a m2c entry.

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
m2c  = { type = "nmos", l = 