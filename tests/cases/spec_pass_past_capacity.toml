# ============================================================================
# spec_pass_past_capacity.toml   A minimum just past 36 fingers
# ============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "sf_hot"
process = "sf"
temp    = 125

[[spec]]
name = "pass_on_current"
min  = 15.61
unit = "mA"

[[spec]]
name = "inpair_offset"
min  = -3.0
max  = 3.0
unit = "mV"
