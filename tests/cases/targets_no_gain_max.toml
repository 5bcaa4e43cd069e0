# ============================================================================
# targets_no_gain_max.toml   sizer targets without gain_max
# ============================================================================

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

[conditions]
vdd       = 3.3
vdd_min   = 3.0
vdd_max   = 3.6
temp_low  = -20
temp_high = 80
temp_step = 5

# ----------------------------------------------------------------------------
# Beta-multiplier search
# ----------------------------------------------------------------------------
# M1 and M2 are nMOS units in parallel, M2 holding K2/K1 times the units of
# M1. M5 and M6 are series stacks of units of length m5_length and
# m6_length. M5 is searched below 10 um, so that the re-solve after
# rounding can move its length either way. Every subcircuit that keeps the
# working state in the model with current_na at tt is swept in ngspice.

[search]
ratio       = [2, 3, 4, 5, 6, 8]
m1_units    = [1, 2, 4]
m1_length   = [5.0, 10.0]
m5_stack    = [1, 2, 3, 4, 5, 6]
m5_length   = 9.0
m6_stack    = [4, 6, 8, 10, 12, 14, 16, 18, 20, 24]
m6_length   = 10.0
current_na  = [5.0, 50.0]

# ----------------------------------------------------------------------------
# Weighting and output stage
# ----------------------------------------------------------------------------
# weight = copy units / mirror units of the cell, both at least units_min.
# A weight needs at most copy_max copy units. The output ratio is
# output_na / core_na as whole units. resolve bounds the M5 unit lengths of
# the re-solve after rounding, as fractions of the searched length.

[core]
core_na    = 20.0
output_na  = 100.0
units_min  = 8
units_max  = 16
copy_max   = 64
gm_id_max  = 8.0
resolve    = [0.8, 1.12]

# ----------------------------------------------------------------------------
# Current budget at tt, 27 C and 3.3 V
# ----------------------------------------------------------------------------
# 1.15 uA leaves about 30 % to the 1.5 uA limit at ff_hot and 3.6 V.

[budget]
isupply_ua = 1.15
cascode_na = 50.0
tree_na    = 400.0
startup_na = 10.0
pullup_na  = 0.5

[tree]
noise_na      = 1.0
startup_us    = 500.0
filter_margin = 1.2
