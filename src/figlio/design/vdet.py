# ============================================================================
# vdet.py   Hand model of the VIN detector figlio_vdet
# ============================================================================
"""The VIN at which the detector lets go. Its first stage: with EN high, MVD
(a PMOS diode on VIN) drives its current into RVD, whose drop is the gate of
MVN, and VL falls once MVN sinks what RVL brings from VIN at VL = VIN / 2
(threshold). MVS, the switch of EN, is taken as a short. Its comparator lets
MVA, in series with MVN, conduct once the divider's VD passes VREF
(comparator): VIN rising past VREF (RH + RT + RB) / RB, falling past
VREF (RT + RB) / RB once MVH shorts RH. The detector lets go at the greater of
the two. The VIN at which the bias and the EA can hold FB (hold_voltage) is
VREF plus the VSG of M1 at half the EA's tail plus the saturation voltage of
the tail M9, 2 / (gm/ID), or VOUT, the greater."""

import math
from dataclasses import dataclass

from scipy.optimize import brentq

from figlio import FiglioError
from figlio.design.bias import _diode_voltage
from figlio.design import fast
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


@dataclass(frozen=True)
class Comparator:
    rising_v:  float      # VIN at which the comparator lets VL fall
    falling_v: float      # VIN at which it holds VL high again


def comparator(sizes, vref_v):
    """The comparator's thresholds (V of VIN) from the squares of RH, RT and
    RB, one resistor body, so the sheet resistance cancels."""
    try:
        rh, rt, rb = (squares(sizes[name]) for name in ("RH", "RT", "RB"))
    except KeyError as missing:
        raise FiglioError(f"the detector has no device {missing}") from None
    vref = positive("VREF", vref_v)
    return Comparator(vref * (rh + rt + rb) / rb, vref * (rt + rb) / rb)


def hold_voltage(table, sizes, pair, bias_a, vref_v, vout_v):
    """VIN (V) below which the EA's pair squeezes its tail M9 out of
    saturation, or VOUT, the greater. pair is (finger width, length, fingers
    per side) of M1/M2; the tail is bias_a times M9 over M10."""
    try:
        m9, m10 = sizes["M9"], sizes["M10"]
    except KeyError as missing:
        raise FiglioError(f"the EA has no device {missing}") from None
    w, l, fingers = pair
    tail = positive("bias current", bias_a) * fast._width("M9", m9) / fast._width("M10", m10)
    side = {"w_um": w, "l_um": l, "fingers": fingers}
    m1 = fast.operating(table, "pfet", "M1", side, tail / 2, 1.0)
    m9_point = fast.operating(table, "pfet", "M9", m9, tail, 0.3)
    return max(positive("VOUT", vout_v), positive("VREF", vref_v) + m1.vgs_v + 2 / m9_point.gm_id)


def release(first_v, found):
    """The detector as a whole: it lets go at the greater of its first
    stage's threshold and the comparator's, and holds again below the greater
    of the first stage's and the comparator's falling threshold. Returns
    (rising, falling) in V."""
    first = positive("first stage threshold", first_v)
    return max(first, positive("rising threshold", found.rising_v)), \
        max(first, positive("falling threshold", found.falling_v))


def check_window(rising_v, falling_v, hold_v, vin_least_v, corner):
    """Refuses a detector that does not let go below the least VIN, or that
    lets go again only at or below the VIN at which the bias and the EA can
    hold FB, with one line."""
    if rising_v >= vin_least_v:
        raise FiglioError(f"the VIN detector lets go at {rising_v:.3f} V at {corner}, "
                          f"not below the least VIN of {vin_least_v:g} V")
    if falling_v <= hold_v:
        raise FiglioError(f"the VIN detector holds VL high again only below {falling_v:.3f} V at {corner}, "
                          f"not above the {hold_v:.3f} V at which the bias and the EA hold FB")
