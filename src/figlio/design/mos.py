# ============================================================================
# design/mos.py   First-order drain current from the model card
# ============================================================================

import math

from figlio import FiglioError

EPS_OX = 3.9 * 8.854e-12
KELVIN = 273.15


def threshold(kit, kind, w, l, process="tt", temp=27.0):
    """Threshold magnitude (V) at a corner and temperature."""
    card  = kit.card(kind, w, l)
    ratio = (temp + KELVIN) / (card["tnom"] + KELVIN)
    return abs(card["vth0"]) + kit.vth_shift(kind, process, w, l) + card["kt1"] * (ratio - 1)


def drain_current(kit, kind, w, l, vgs, vds, process="tt", temp=27.0):
    """Drain current magnitude (A) of one finger, from the long-channel law with
    mobility reduction and velocity saturation, body at the source.

    The threshold, mobility and saturation velocity are the card's, with its
    temperature terms and the corner's threshold shift; subthreshold current,
    DIBL and series resistance are left out.
    """
    vgs, vds = abs(vgs), abs(vds)
    card  = kit.card(kind, w, l)
    ratio = (temp + KELVIN) / (card["tnom"] + KELVIN)
    vth   = threshold(kit, kind, w, l, process, temp)
    vov   = vgs - vth
    if vov <= 0:
        raise FiglioError(f"{kind} at VGS {vgs} V is below its threshold {vth:.3f} V")

    # mobility at the gate field
    u0    = card["u0"] * ratio ** card["ute"]
    ua    = card["ua"] + card["ua1"] * (ratio - 1)
    ub    = card["ub"] + card["ub1"] * (ratio - 1)
    field = (vov + 2 * vth) / card["toxe"]
    mu    = u0 / (1 + ua * field + ub * field ** 2)

    # velocity saturation
    vsat  = card["vsat"] - card["at"] * (ratio - 1)
    leff  = l * 1e-6 - 2 * card["lint"]
    weff  = w * 1e-6 - 2 * card["wint"]
    esatl = 2 * vsat / mu * leff
    vdsat = esatl * vov / (esatl + vov)
    vde   = min(vds, vdsat)

    cox = EPS_OX / card["toxe"]
    return mu * cox * weff / leff * (vov - vde / 2) * vde / (1 + vde / esatl)


def pair_offset_sigma(kit, kind, w, l):
    """Input offset sigma (V) of a matched pair, each side of total area w*l (um2).
    The kit's mismatch acts on the threshold alone."""
    if w <= 0 or l <= 0:
        raise FiglioError("a pair needs a positive width and length")
    return math.sqrt(2) * kit.mismatch_avt(kind) / math.sqrt(w * l)
