# ============================================================================
# spec_pair_at_width.toml   Offset bound that 26.5 um fingers still meet
# ============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "sf_hot"
process = "sf"
temp    = 125

[[spec]]
name = "pass_on_current"
min  = 15.0
unit = "mA"

[[spec]]
name = "inpair_offset"
min  = -2.99
max  = 2.99
unit = "mV"
