# ============================================================================
# signoff_capmirror.toml   sign-off of the capacitor test cell
# ============================================================================
# The build folder is written by tests/cases/capmirror.py and Magic; another
# one is chosen with -D build=FOLDER.

include = "signoff/nanobias.limits.toml"
name    = "capmirror"

[vars]
build = "build/captry"

[library]
cells     = ["capmirror"]
layout    = "$build/gds/{cell}.gds"
schematic = "$build/cells/{cell}.spice"
