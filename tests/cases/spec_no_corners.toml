# ============================================================================
# spec_no_corners.toml   Rows without corners
# ============================================================================

kind = "analog"
kit  = "sky130"

[[spec]]
name = "pass_on_current"
min  = 15.0
unit = "mA"

[[spec]]
name = "inpair_offset"
min  = -3.0
max  = 3.0
unit = "mV"
