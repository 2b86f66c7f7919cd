# ============================================================================
# spec_pair_upper_tighter.toml   Offset bound tighter above than below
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
min  = -3.0
max  = 2.98
unit = "mV"
