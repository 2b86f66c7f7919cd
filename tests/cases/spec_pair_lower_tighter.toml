# ============================================================================
# spec_pair_lower_tighter.toml   Offset bound tighter below than above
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
min  = -2.98
max  = 3.0
unit = "mV"
