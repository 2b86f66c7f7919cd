# ============================================================================
# spec_no_pass_row.toml   Specification without the on-current row
# ============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "sf_hot"
process = "sf"
temp    = 125

[[spec]]
name = "inpair_offset"
min  = -3.0
max  = 3.0
unit = "mV"
