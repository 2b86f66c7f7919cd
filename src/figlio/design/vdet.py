# ============================================================================
# vdet.py   Hand model of the VIN detector figlio_vdet
# ============================================================================
"""The VIN at which the detector lets go: with EN high, MVD (a PMOS diode on
VIN) drives its current into RVD, whose drop is the gate of MVN, and VL falls
once MVN sinks what RVL brings from VIN at VL = VIN / 2. MVS, the switch of
EN, is taken as a short."""

import math

from scipy.optimize import brentq

from figlio import FiglioError
from figlio.design.bias import _diode_voltage
from figlio.design.ota import positive

VGS_LOW_V   = 0.2      # MVN's gate range searched, V
VGS_HIGH_V  = 2.0
VIN_MOST_V  = 3.6      # the diode search's ceiling, the tables' largest VGS
STEPS       = 200


def squares(size):
    """Squares of a body of size["fingers"] equal segments in series."""
    return positive("body length", size["l_um"]) / positive("body width", size["w_um"]) \
        * positive("body segments", size["fingers"])


def threshold(table, sizes, sheet_ohm):
    """VIN (V) at which VL crosses VIN / 2, from one corner's gm/ID table and
    the sheet resistance (ohm per square) of RVD and RVL there."""
    if not callable(getattr(table, "raw", None)):
        raise FiglioError("gm/ID table has no method raw")
    try:
        mvd, mvn, rvd, rvl = (sizes[name] for name in ("MVD", "MVN", "RVD", "RVL"))
    except KeyError as missing:
        raise FiglioError(f"the detector has no device {missing}") from None
    r_vd = positive("RVD's sheet resistance", sheet_ohm) * squares(rvd)
    r_vl = sheet_ohm * squares(rvl)

    def vin_at(gate):
        current = gate / r_vd
        return _diode_voltage(table, "pfet", mvd["w_um"], mvd["l_um"], mvd["fingers"], current, VIN_MOST_V) \
            + gate

    def excess(gate):
        vin = vin_at(gate)
        raw = table.raw("nfet", mvn["w_um"], mvn["l_um"], gate, vin / 2, 0.0)
        if not isinstance(raw, dict) or "id" not in raw:
            raise FiglioError(f"gm/ID table raw figures of nfet lack id: {raw!r}")
        sunk = mvn["fingers"] * positive("drain current of MVN", raw["id"])
        return math.log(sunk / (vin / 2 / r_vl))

    if excess(VGS_LOW_V) >= 0:
        raise FiglioError(f"MVN already outdraws RVL at a gate of {VGS_LOW_V:g} V")
    if excess(VGS_HIGH_V) <= 0:
        raise FiglioError(f"MVN does not outdraw RVL at a gate of {VGS_HIGH_V:g} V")
    return vin_at(brentq(excess, VGS_LOW_V, VGS_HIGH_V, xtol=1e-4, maxiter=STEPS))
