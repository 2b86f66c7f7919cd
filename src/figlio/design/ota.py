# ============================================================================
# design/ota.py   Error amplifier and fast comparator OTAs
# ============================================================================

import math
from dataclasses import dataclass

from figlio import FiglioError


# ----------------------------------------------------------------------------
# Checked numbers
# ----------------------------------------------------------------------------

def number(name, value):
    """A finite float, or a FiglioError naming the quantity."""
    if isinstance(value, bool):
        raise FiglioError(f"{name} is not a number: {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FiglioError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise FiglioError(f"{name} is not finite: {value!r}")
    return value


def positive(name, value):
    value = number(name, value)
    if value <= 0:
        raise FiglioError(f"{name} must be positive, not {value:g}")
    return value


def non_negative(name, value):
    value = number(name, value)
    if value < 0:
        raise FiglioError(f"{name} must not be negative, not {value:g}")
    return value


def checked_corners(corners):
    """Corners as (name, process, temp in C, passive corner), checked."""
    found = []
    for corner in corners:
        try:
            name, process, temp, res = corner
        except (TypeError, ValueError):
            raise FiglioError(f"a corner must be (name, process, temp, res), not {corner!r}") from None
        found.append((str(name), str(process), number(f"temperature of {name}", temp), str(res)))
    if not found:
        raise FiglioError("no corners given")
    return found


def conductance_sum(name, conductances_s):
    """Sum (S) of the conductances that meet at one node."""
    try:
        values = list(conductances_s)
    except TypeError:
        raise FiglioError(f"{name} must be a list of conductances, not {conductances_s!r}") from None
    if not values:
        raise FiglioError(f"{name} holds no conductance")
    total = sum(non_negative(name, value) for value in values)
    if total == 0:
        raise FiglioError(f"{name} add up to zero, so the node has no output resistance")
    return total


# ----------------------------------------------------------------------------
# Symmetrical OTA (M1 to M11)
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Amplifier:
    gm_s:         float      # transconductance from the input pair to the output
    r_out_ohm:    float
    gain:         float      # V/V at DC
    gain_db:      float
    pole_hz:      float      # output pole
    gbw_hz:       float
    slew_v_per_s: float


def symmetrical_ota(gm_input_s, mirror, g_out_s, c_out_f, tail_a):
    """The error amplifier: PMOS pair M1/M2 of tail current tail_a (A), NMOS
    mirrors of ratio B = mirror, PMOS output mirror and the M10/M11 shift.

    gm_input_s is the transconductance (S) of one input device; g_out_s lists the
    conductances (S) of the two devices at the output node, and c_out_f (F) is
    the capacitance there. The whole tail current, steered to one side and
    multiplied by B, charges the output in slew.
    """
    gm_input = positive("input transconductance", gm_input_s)
    ratio    = positive("mirror ratio B", mirror)
    g_out    = conductance_sum("output conductances", g_out_s)
    c_out    = positive("output capacitance", c_out_f)
    tail     = positive("tail current", tail_a)

    gm   = ratio * gm_input
    gain = gm / g_out
    return Amplifier(
        gm_s         = gm,
        r_out_ohm    = 1 / g_out,
        gain         = gain,
        gain_db      = 20 * math.log10(gain),
        pole_hz      = g_out / (2 * math.pi * c_out),
        gbw_hz       = gm / (2 * math.pi * c_out),
        slew_v_per_s = ratio * tail / c_out,
    )


# ----------------------------------------------------------------------------
# Five-transistor OTA (OTA A and OTA B)
# ----------------------------------------------------------------------------

def five_transistor_ota(gm_input_s, g_out_s, c_out_f, tail_a):
    """A PMOS pair with an NMOS mirror load, output at the mirror's drain.

    gm_input_s (S) is one input device's; g_out_s lists the conductances (S)
    of the input and load devices at the output, c_out_f (F) its capacitance
    and tail_a (A) the tail current.
    """
    return symmetrical_ota(gm_input_s, 1.0, g_out_s, c_out_f, tail_a)


def offset_sigma(avt_pair_v_um, pair_area_um2, avt_load_v_um=0.0, load_area_um2=1.0,
                 load_gm_ratio=0.0):
    """Input offset sigma (V) from threshold mismatch alone.

    Each side of the input pair has a gate area pair_area_um2 (um2) and each
    side of the load mirror load_area_um2; the A_VT constants are in V um. The
    load's share reaches the input scaled by load_gm_ratio, its gm over the
    input device's.
    """
    avt_pair  = positive("pair mismatch constant A_VT", avt_pair_v_um)
    pair_area = positive("pair gate area", pair_area_um2)
    avt_load  = non_negative("load mismatch constant A_VT", avt_load_v_um)
    load_area = positive("load gate area", load_area_um2)
    ratio     = non_negative("load gm ratio", load_gm_ratio)

    pair = 2 * avt_pair ** 2 / pair_area
    load = 2 * (ratio * avt_load) ** 2 / load_area
    return math.sqrt(pair + load)
