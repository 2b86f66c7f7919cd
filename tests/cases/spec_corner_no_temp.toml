# ============================================================================
# spec_corner_no_temp.toml   Corner without a temperature
# ============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "sf_hot"
process = "sf"

[[spec]]
name = "pass_on_current"
min  = 15.0
unit = "mA"
