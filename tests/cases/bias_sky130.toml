# ============================================================================
# bias_sky130.toml   Beta-multiplier sizes on SKY130 with high_po
# ============================================================================

[bias]
nfet_finger_um = 5.0
nfet_l_um      = 4.0
nfet_fingers   = 2
k              = 4
pfet_finger_um = 5.0
pfet_l_um      = 4.0
pfet_fingers   = 2
