# ============================================================================
# design/fast.py   Trip points and fast loop of the transient enhancement loop
# ============================================================================

# OTA A (M12 to M16) and OTA B (M19 to M23) compare FB with VREF through a
# built-in offset that the widths of their input pair set: the wide side
# feeds the NMOS diode, so each output idles low and rises once the narrow
# side's input stands below the wide side's by the trip. Sizes come from the
# devices of the sizing; currents from the bias solved at each corner.

import math
from dataclasses import dataclass

from scipy.optimize import brentq

from figlio import FiglioError
from figlio.design.ota import non_negative, positive

# letter's names: tail, wide input, narrow input, diode, output
OTA_A = ("M12", "M13", "M14", "M15", "M16")
OTA_B = ("M19", "M20", "M21", "M22", "M23")

# bias point of the pair and its mirror at the trip (V)
PAIR_VSD_V   = 1.0
MIRROR_VDS_V = 0.7

# output of an idle OTA, the mirror's output device in triode (V)
IDLE_OUTPUT_V = 0.05

SIGMAS        = 3.0
TRIP_MARGIN_V = 1e-3


def _area(name, size):
    """Gate area (um2) of all fingers of a device."""
    return positive(f"{name} width", size["w_um"]) * positive(f"{name} length", size["l_um"]) * \
        positive(f"{name} fingers", size["fingers"])


def _width(name, size):
    return positive(f"{name} width", size["w_um"]) * positive(f"{name} fingers", size["fingers"])


def _device(devices, name):
    if name not in devices:
        raise FiglioError(f"the sizing has no device {name}")
    return devices[name]


# ----------------------------------------------------------------------------
# Operating points from the tables
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Operating:
    vgs_v:  float
    gm_s:   float
    gm_id:  float
    vth_v:  float
    cgg_f:  float
    cgd_f:  float


def operating(table, kind, name, size, current_a, vds_v):
    """A device of the sizing (all its fingers) at a drain current (A): the
    gate-source voltage magnitude that carries it, from the table's current
    density, and its small signal."""
    finger, length = positive(f"{name} width", size["w_um"]), positive(f"{name} length", size["l_um"])
    width = _width(name, size)
    current = positive(f"{name} current", current_a)

    def excess(vgs):
        return table.point(kind, finger, length, vgs, vds_v, 0.0)["id_w_ua_per_um"] * width * 1e-6 - current

    top = 3.0
    if excess(top) < 0:
        raise FiglioError(f"{name} carries less than {current * 1e6:.4g} uA at VGS {top} V")
    if excess(0.0) > 0:
        raise FiglioError(f"{name} carries more than {current * 1e6:.4g} uA at VGS 0")
    vgs = brentq(excess, 0.0, top, xtol=1e-7)
    point = table.point(kind, finger, length, vgs, vds_v, 0.0)
    return Operating(vgs, point["gm_id"] * current, point["gm_id"], point["vth_v"],
                     point["cgg_ff_per_um"] * width * 1e-15, point["cgd_ff_per_um"] * width * 1e-15)


# ----------------------------------------------------------------------------
# Offsets
# ----------------------------------------------------------------------------

def pair_sigma(kit, kind, area_a_um2, area_b_um2):
    """Threshold mismatch (V, one sigma) between two devices of these areas."""
    avt = kit.mismatch_avt(kind)
    return avt * math.sqrt(1 / positive("gate area", area_a_um2) + 1 / positive("gate area", area_b_um2))


@dataclass(frozen=True)
class Offsets:
    ea_sigma_v:  float
    ota_sigma_v: float        # the worse of OTA A and OTA B

    @property
    def sigma_v(self):
        return math.hypot(self.ea_sigma_v, self.ota_sigma_v)


def ea_sigma(kit, table, devices, pair, bias_a):
    """Input-referred offset sigma (V) of the EA. pair is (finger width,
    length, fingers per side) of M1/M2; each mirror (M3/M4, M5/M6, M7/M8)
    adds its threshold mismatch times its gm/ID over the pair's."""
    w, l, fingers = pair
    area = positive("M1 width", w) * positive("M1 length", l) * positive("M1 fingers", fingers)
    tail = bias_a * _width("M9", _device(devices, "M9")) / _width("M10", _device(devices, "M10"))
    side = {"w_um": w, "l_um": l, "fingers": fingers}
    gm_id_pair = operating(table, "pfet", "M1", side, tail / 2, PAIR_VSD_V).gm_id
    variance = pair_sigma(kit, "pfet", area, area) ** 2
    ratio = _width("M5", _device(devices, "M5")) / _width("M3", _device(devices, "M3"))
    for a, b, kind, current in (("M3", "M4", "nfet", tail / 2), ("M5", "M6", "nfet", ratio * tail / 2),
                                ("M7", "M8", "pfet", ratio * tail / 2)):
        sa, sb = _device(devices, a), _device(devices, b)
        gm_id = operating(table, kind, a, sa, current, MIRROR_VDS_V).gm_id
        variance += (pair_sigma(kit, kind, _area(a, sa), _area(b, sb)) * gm_id / gm_id_pair) ** 2
    return math.sqrt(variance)


def ota_sigma(kit, table, devices, names, bias_a):
    """Input-referred offset sigma (V) of a fast OTA at its trip, where both
    sides carry half the tail."""
    tail_name, wide, narrow, diode, out = names
    tail = tail_current(devices, names, bias_a)
    gm_id_pair = operating(table, "pfet", narrow, _device(devices, narrow), tail / 2, PAIR_VSD_V).gm_id
    gm_id_mirror = operating(table, "nfet", diode, _device(devices, diode), tail / 2, MIRROR_VDS_V).gm_id
    pair = pair_sigma(kit, "pfet", _area(wide, _device(devices, wide)), _area(narrow, _device(devices, narrow)))
    mirror = pair_sigma(kit, "nfet", _area(diode, _device(devices, diode)), _area(out, _device(devices, out)))
    return math.hypot(pair, mirror * gm_id_mirror / gm_id_pair)


def tail_current(devices, names, bias_a):
    """Tail current (A) of a fast OTA: its tail mirrors MP1, which carries the bias."""
    return positive("bias current", bias_a) * _width(names[0], _device(devices, names[0])) / \
        _width("MP1", _device(devices, "MP1"))


# ----------------------------------------------------------------------------
# Trip points
# ----------------------------------------------------------------------------

def built_in_trip(table, devices, names, bias_a):
    """Trip (V at the input) that the width ratio builds in: at the trip the
    1:1 mirror makes both sides carry half the tail, so it is the narrow
    side's VSG less the wide side's there."""
    tail_name, wide, narrow, diode, out = names
    sw, sn = _device(devices, wide), _device(devices, narrow)
    if _width(wide, sw) <= _width(narrow, sn) or sw["l_um"] != sn["l_um"]:
        raise FiglioError(f"{wide} must be wider than {narrow} at the same length, so that the OTA idles low")
    half = tail_current(devices, names, bias_a) / 2
    return operating(table, "pfet", narrow, sn, half, PAIR_VSD_V).vgs_v - \
        operating(table, "pfet", wide, sw, half, PAIR_VSD_V).vgs_v


@dataclass(frozen=True)
class Trip:
    trip_v:     float     # built in, at FB
    needed_v:   float     # combined offset at SIGMAS, drop and margin
    sigma_v:    float     # EA and OTA combined
    drop_v:     float
    far_v:      float     # a part SIGMAS the other way fires this far from VREF


def trip(trip_v, offsets, beta, load_reg_ohm, load_a, margin_v=TRIP_MARGIN_V, sigmas=SIGMAS):
    """The trip of one OTA against what it needs: the combined offset of the
    EA and the OTA at sigmas, plus the drop of FB that load regulation gives
    at load_a, plus a margin."""
    drop = positive("feedback factor", beta) * non_negative("load regulation", load_reg_ohm) * \
        non_negative("load current", load_a)
    spread = sigmas * offsets.sigma_v
    return Trip(trip_v, spread + drop + non_negative("trip margin", margin_v), offsets.sigma_v, drop,
                trip_v + spread)


def check_trip(found, name, corner):
    """Refuse a trip below what it needs, in one line."""
    if found.trip_v < found.needed_v:
        raise FiglioError(f"trip point of {name} is {found.trip_v * 1e3:.3g} mV at FB at {corner}, below the "
                          f"combined {SIGMAS:g} sigma offset, load-regulation drop and margin "
                          f"{found.needed_v * 1e3:.3g} mV")


# ----------------------------------------------------------------------------
# Fast loop
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class FastLoop:
    delay_s:       float     # OTA output from idle to the threshold of what it drives
    gate_step_v:   float     # G moved by one firing of MGPD or MGPU within the delay
    inject_a:      float     # MPU's or MPD's firing current
    imbalance_a:   float     # injector and M0's answer to the gate step
    excursion_v:   float     # VOUT moved by the imbalance within the delay
    window_v:      float     # between the two trips, at VOUT
    inside:        bool


def drive_threshold(table, devices, driven):
    """Highest threshold (V) of the NMOS gates an OTA drives. They are
    narrower than any finger the tables hold, so their threshold, like their
    capacitance per um, is read at the narrowest one."""
    found = [table.point(kind, min(table.widths), positive(f"{name} length", _device(devices, name)["l_um"]), 0.0,
                         MIRROR_VDS_V, 0.0)["vth_v"] for name, kind in driven if kind == "nfet"]
    if not found:
        raise FiglioError("an OTA must drive at least one NMOS gate")
    return max(found)


def ota_delay(table, devices, names, driven, bias_a):
    """Time (s) that the OTA's output takes to slew from its idle level to the
    threshold of the NMOS it drives, at its whole tail current.

    The output carries the gates it drives, the Cgd of the narrow pair device
    in saturation and the Cgd of the mirror's output device, which sits in
    triode at the idle output of a few tens of mV and there holds about half
    its gate's channel charge. Junction capacitance is left out."""
    tail_name, wide, narrow, diode, out = names
    tail = tail_current(devices, names, bias_a)
    load = 0.0
    for name, kind in driven:
        size = _device(devices, name)
        point = table.point(kind, min(table.widths), positive(f"{name} length", size["l_um"]), 0.0, MIRROR_VDS_V,
                            0.0)
        load += point["cgg_ff_per_um"] * _width(name, size) * 1e-15
    threshold = drive_threshold(table, devices, driven)
    load += operating(table, "pfet", narrow, _device(devices, narrow), tail / 2, PAIR_VSD_V).cgd_f
    # at idle the wide side carries the larger share of the tail, and the
    # mirror's output device holds the output near VSS
    wide_width, narrow_width = _width(wide, _device(devices, wide)), _width(narrow, _device(devices, narrow))
    share = tail * wide_width / (wide_width + narrow_width)
    vgs = operating(table, "nfet", diode, _device(devices, diode), share, MIRROR_VDS_V).vgs_v
    size = _device(devices, out)
    point = table.point("nfet", positive(f"{out} width", size["w_um"]), positive(f"{out} length", size["l_um"]), vgs,
                        IDLE_OUTPUT_V, 0.0)
    load += point["cgd_ff_per_um"] * _width(out, size) * 1e-15
    return load * positive("threshold", threshold) / tail


def fast_loop(delay_s, limit_a, c_gate_f, gm0_s, g_fast_s, inject_a, c_out_f, window_v):
    """One firing of a fast path, judged against the window between the trips.

    Within the OTA's delay, MGPD or MGPU (limited to limit_a) moves G by
    limit_a delay / c_gate_f, which changes M0's current by gm0 times that,
    and MPU or MPD injects inject_a. The imbalance moves VOUT by at most
    imbalance delay / C_out, or by imbalance / g_fast once M0's fast path
    (its gm times the share of a VOUT step that reaches G) takes it up."""
    delay = positive("OTA delay", delay_s)
    step = non_negative("gate current limit", limit_a) * delay / positive("gate capacitance", c_gate_f)
    imbalance = non_negative("M0 transconductance", gm0_s) * step + non_negative("injector current", inject_a)
    excursion = imbalance * min(delay / positive("C_out", c_out_f), 1 / positive("fast-path conductance", g_fast_s))
    window = positive("window", window_v)
    return FastLoop(delay, step, inject_a, imbalance, excursion, window, excursion < window)
