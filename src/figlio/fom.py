# ============================================================================
# fom.py   Transient figure of merit of the letter
# ============================================================================

import math

from figlio import FiglioError

# Table 1 of the letter: on-chip capacitance, over- plus undershoot, ground
# current, load step and edge factor
LETTER = {"c_tot_pf": 5.0, "dv_mv": 30.0 + 70.0, "iq_ua": 243.8, "iload_ma": 100.0, "k": 1.0}
LETTER_FOM_FS = 12.19


def fom_fs(c_tot_pf, dv_mv, iq_ua, iload_ma, k=1.0):
    """K C_TOT dV I_Q / I_LOAD^2 in fs; K is the edge time over 1 us."""
    for name, value in (("c_tot_pf", c_tot_pf), ("dv_mv", dv_mv), ("iq_ua", iq_ua),
                        ("iload_ma", iload_ma), ("k", k)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FiglioError(f"fom: {name} is not a number")
        if value <= 0:
            raise FiglioError(f"fom: {name} must be positive")
    seconds = k * (c_tot_pf * 1e-12) * (dv_mv * 1e-3) * (iq_ua * 1e-6) / (iload_ma * 1e-3) ** 2
    return seconds * 1e15
