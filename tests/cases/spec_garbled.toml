# ============================================================================
# spec_garbled.toml   Specification cut off in the middle of a row
# ============================================================================

kind = "analog"
kit  = "sky130"

[[spec]]
name = "pass_on_current
min  = 15
