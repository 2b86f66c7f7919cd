# ============================================================================
# bias_sg13g2.toml   Beta-multiplier sizes on SG13G2 with rppd
# ============================================================================

[bias]
nfet_finger_um = 5.0
nfet_l_um      = 4.0
nfet_fingers   = 2
k              = 4
pfet_finger_um = 5.0
pfet_l_um      = 4.0
pfet_fingers   = 2
