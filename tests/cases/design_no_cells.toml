# ============================================================================
# design_no_cells.toml   design with an empty cell table
# ============================================================================
# From design/nanobias.toml of 8de9458. Apart from this header, lines 22 to 100
# (both cells) are replaced by one empty [cell] table.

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

[cell]
