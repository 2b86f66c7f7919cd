# ============================================================================
# spec_corners_sf_first.toml   Weak corner listed before the typical one
# ============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "sf_hot"
process = "sf"
temp    = 125

[[corner]]
name    = "tt"
process = "tt"
temp    = 27

[[spec]]
name = "pass_on_current"
min  = 15.0
unit = "mA"

[[spec]]
name = "inpair_offset"
min  = -3.0
max  = 3.0
unit = "mV"
