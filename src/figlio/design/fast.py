# ============================================================================
# design/fast.py   Fast OTAs and firing of the enhancement loop
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from figlio import FiglioError
from figlio.design.loop import Network
from figlio.design.ota import non_negative, positive

# letter's names: tail, wide input, narrow input, diode, output
OTA_A = ("M12", "M13", "M14", "M15", "M16")
OTA_B = ("M19", "M20", "M21", "M22", "M23")

# core devices of the fast OTAs, on VOUT
TAIL_KIND      = "pfet_01v8"
PAIR_KIND      = "pfet_01v8_lvt"
MIRROR_KIND    = "nfet_01v8"

# gates that each OTA's output drives, the first one the firing threshold
DRIVEN_A = (("MGPD", "nfet"), ("M17", "nfet"), ("M18", "pfet"))
DRIVEN_B = (("MB1", "nfet"), ("MB2", "pfet"))

# The kit's nfet_01v8 scales its threshold mismatch by the geometry factor of
# its corner shift, which kit.mismatch_avt leaves out, so the model applies it.
SCALED_MISMATCH = ("nfet_01v8",)

# bias points (V)
GATE_VDS_V    = 1.8       # drains of the NMOS gates an OTA drives
LIMIT_VDS_V   = 0.5       # MGPDL while MGPD pulls G down
LOWEST_VDS_V  = 0.05      # the tables' lowest VDS

# device curves: VGS grid (V) and the output charge's integration steps
CURVE_STEP_V  = 0.01
CURVE_TOP_V   = 1.3
CHARGE_STEPS  = 16

# input difference of the pair, beyond its trip, over which its split is held (V)
SPLIT_STEP_V  = 0.005
SPLIT_SPAN_V  = 0.6

# least gate travel of MGPD's turn-on (V), which keeps the firing continuous
LEAST_SPAN_V  = 0.01

# The output settles onto a rail over this share of its charge to the
# threshold, as the device that drives it leaves saturation; a hard stop
# there would stall the stiff solver of the droop.
RAIL_LEVEL    = 0.05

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


def _finger(table, kind, finger_um):
    """The finger width at which the tables are read: the device's own, or
    the narrowest one held where the tables lack its own."""
    held = getattr(table, "kind_widths", {}).get(kind, getattr(table, "widths", ()))
    if not held:
        raise FiglioError(f"the gm/ID tables hold no width of {kind}")
    for width in held:
        if abs(width - finger_um) <= 1e-6:
            return width
    return min(held)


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


def operating(table, kind, name, size, current_a, vds_v, vsb_v=0.0):
    """A device of the sizing (all its fingers) at a drain current (A): the
    gate-source voltage magnitude that carries it, from the table's current
    density, and its small signal."""
    finger, length = positive(f"{name} width", size["w_um"]), positive(f"{name} length", size["l_um"])
    width = _width(name, size)
    current = positive(f"{name} current", current_a)

    def excess(vgs):
        return table.point(kind, finger, length, vgs, vds_v, vsb_v)["id_w_ua_per_um"] * width * 1e-6 - current

    top = 1.9 if kind in (TAIL_KIND, PAIR_KIND, MIRROR_KIND) else 3.0
    if excess(top) < 0:
        raise FiglioError(f"{name} carries less than {current * 1e6:.4g} uA at VGS {top} V")
    if excess(0.0) > 0:
        raise FiglioError(f"{name} carries more than {current * 1e6:.4g} uA at VGS 0")
    vgs = brentq(excess, 0.0, top, xtol=1e-7)
    point = table.point(kind, finger, length, vgs, vds_v, vsb_v)
    return Operating(vgs, point["gm_id"] * current, point["gm_id"], point["vth_v"],
                     point["cgg_ff_per_um"] * width * 1e-15, point["cgd_ff_per_um"] * width * 1e-15)


class Curve:
    """Drain current of all fingers of a device against VGS at one VDS, or
    as a diode (VDS = VGS) when vds_v is None, body at the source."""

    def __init__(self, table, kind, name, size, vds_v=None, top_v=CURVE_TOP_V):
        finger, length = positive(f"{name} width", size["w_um"]), positive(f"{name} length", size["l_um"])
        fingers = _width(name, size) / finger
        self.name = name
        grid = np.arange(CURVE_STEP_V, positive("curve top", top_v) + CURVE_STEP_V / 2, CURVE_STEP_V)
        logs = np.log([positive(f"{name} drain current",
                                table.raw(kind, finger, length, float(v),
                                          max(float(v), LOWEST_VDS_V) if vds_v is None else vds_v, 0.0)["id"])
                       * fingers for v in grid])

        # below threshold the junction leakage floors the drain current
        flat = np.nonzero(np.diff(logs) <= 0)[0]
        first = int(flat[-1]) + 1 if flat.size else 0
        if len(logs) - first < 4:
            raise FiglioError(f"{name} current does not rise with VGS over the table")
        self.vgs, self.logs = grid[first:], logs[first:]
        self._current = CubicSpline(self.vgs, self.logs)
        self._vgs = CubicSpline(self.logs, self.vgs)

    def current(self, vgs):
        vgs = np.clip(vgs, self.vgs[0], self.vgs[-1])
        return np.exp(self._current(vgs))

    def vgs_for(self, current_a):
        log = math.log(positive(f"{self.name} current", current_a))
        if not self.logs[0] <= log <= self.logs[-1]:
            raise FiglioError(f"{self.name} cannot carry {current_a * 1e6:.4g} uA within VGS "
                              f"{self.vgs[0]:.3g} to {self.vgs[-1]:.3g} V")
        return float(self._vgs(log))


# ----------------------------------------------------------------------------
# Currents of the fast OTAs
# ----------------------------------------------------------------------------

def reference_current(devices, nb_a):
    """Current (A) that MTR takes from the bias's NB branch into MTB."""
    return positive("NB branch current", nb_a) * _width("MTR", _device(devices, "MTR")) / \
        _width("MN1", _device(devices, "MN1"))


def tail_current(devices, names, nb_a):
    """Tail current (A) of a fast OTA: its tail mirrors MTB, which carries
    MTR's share of the NB branch."""
    return reference_current(devices, nb_a) * _width(names[0], _device(devices, names[0])) / \
        _width("MTB", _device(devices, "MTB"))


def drawn_current(devices, nb_a):
    """Current (A) that both OTAs and their reference draw from VOUT, and so
    through M0."""
    return reference_current(devices, nb_a) + sum(tail_current(devices, names, nb_a) for names in (OTA_A, OTA_B))


def mismatch_sigma(kit, kind, size):
    """Threshold mismatch (V, one sigma) of one device of the sizing."""
    sigma = kit.mismatch_avt(kind) / math.sqrt(_area(kind, size))
    if kind in SCALED_MISMATCH:
        a, b, c = kit.device(kind).vth_factor
        w, l = size["w_um"], size["l_um"]
        sigma *= (a * 8 / l + 1 - a) * (b * 7 / w + 1 - b) * (c * 56 / (w * l) + 1 - c)
    return sigma


# ----------------------------------------------------------------------------
# Balance at the trip
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Balance:
    """A fast OTA where its output crosses mid-swing, VOUT / 2: the narrow
    side carries what the mirror's output device sinks."""
    tail_a:       float
    wide_a:       float
    narrow_a:     float
    trip_v:       float     # narrow side's VSG less the wide side's
    tail_node_v:  float     # T
    diode_v:      float     # X
    vsd_wide_v:   float
    vsd_narrow_v: float
    ratio:        float     # output device's current over the diode's at mid-swing
    gm_wide_s:    float
    gm_narrow_s:  float
    gm_mirror_s:  float


def _check_pair(devices, names):
    tail_name, wide, narrow, diode, out = names
    sw, sn = _device(devices, wide), _device(devices, narrow)
    if _width(wide, sw) <= _width(narrow, sn) or sw["l_um"] != sn["l_um"] or sw["w_um"] != sn["w_um"]:
        raise FiglioError(f"{wide} must be wider than {narrow} in more fingers of the same size, so that "
                          f"the OTA idles low")
    return sw, sn


def balance(table, devices, names, tail_a, vout_v, vref_v):
    """The fast OTA at its trip, from the tables: the pair on PAIR_KIND with
    its body on T, the mirror on MIRROR_KIND, and the output device at VDS
    VOUT / 2 where the diode sits at its own VGS."""
    tail_name, wide, narrow, diode, out = names
    sw, sn = _check_pair(devices, names)
    tail = positive("tail current", tail_a)
    vout, vref = positive("VOUT", vout_v), positive("VREF", vref_v)
    middle = vout / 2
    diode_curve = Curve(table, MIRROR_KIND, diode, _device(devices, diode))
    out_curve = Curve(table, MIRROR_KIND, out, _device(devices, out), middle)

    def excess(wide_a):
        return tail - wide_a - float(out_curve.current(diode_curve.vgs_for(wide_a)))

    low, high = tail * 1e-3, tail * (1 - 1e-3)
    if excess(low) <= 0 or excess(high) >= 0:
        raise FiglioError(f"{out} cannot balance {narrow} within the tail of {tail * 1e6:.4g} uA")
    wide_a = brentq(excess, low, high, xtol=tail * 1e-9)
    narrow_a = tail - wide_a
    x = diode_curve.vgs_for(wide_a)

    # T stands a wide side's VSG above VREF; its VSD follows T
    vsg = 0.5
    for _ in range(3):
        node = vref + vsg
        on_wide = operating(table, PAIR_KIND, wide, sw, wide_a, node - x)
        vsg = on_wide.vgs_v
    node = vref + vsg
    on_narrow = operating(table, PAIR_KIND, narrow, sn, narrow_a, node - middle)
    mirror = operating(table, MIRROR_KIND, diode, _device(devices, diode), wide_a, x)
    return Balance(tail, wide_a, narrow_a, on_narrow.vgs_v - on_wide.vgs_v, node, x, node - x,
                   node - middle, narrow_a / wide_a, on_wide.gm_s, on_narrow.gm_s, mirror.gm_s)


def built_in_trip(table, devices, names, tail_a, vout_v, vref_v):
    """Trip (V at the input) that the width ratio builds in."""
    return balance(table, devices, names, tail_a, vout_v, vref_v).trip_v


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
    gm_id_pair = operating(table, "pfet", "M1", side, tail / 2, 1.0).gm_id
    variance = pair_sigma(kit, "pfet", area, area) ** 2
    ratio = _width("M5", _device(devices, "M5")) / _width("M3", _device(devices, "M3"))
    for a, b, kind, current in (("M3", "M4", "nfet", tail / 2), ("M5", "M6", "nfet", ratio * tail / 2),
                                ("M7", "M8", "pfet", ratio * tail / 2)):
        sa, sb = _device(devices, a), _device(devices, b)
        gm_id = operating(table, kind, a, sa, current, 0.7).gm_id
        variance += (pair_sigma(kit, kind, _area(a, sa), _area(b, sb)) * gm_id / gm_id_pair) ** 2
    return math.sqrt(variance)


def ota_sigma(kit, found, devices, names):
    """Input-referred offset sigma (V) of a fast OTA at its balance: the
    pair's threshold mismatch, and the mirror's times its gm over the
    pair's, which is that of its two sides in series."""
    tail_name, wide, narrow, diode, out = names
    pair = math.hypot(mismatch_sigma(kit, PAIR_KIND, _device(devices, wide)),
                      mismatch_sigma(kit, PAIR_KIND, _device(devices, narrow)))
    mirror = math.hypot(mismatch_sigma(kit, MIRROR_KIND, _device(devices, diode)),
                        mismatch_sigma(kit, MIRROR_KIND, _device(devices, out)))
    gm_pair = 2 * found.gm_wide_s * found.gm_narrow_s / (found.gm_wide_s + found.gm_narrow_s)
    return math.hypot(pair, mirror * found.gm_mirror_s / gm_pair)


# ----------------------------------------------------------------------------
# Trip points
# ----------------------------------------------------------------------------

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
# Output of a fast OTA in the large signal
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparator:
    """A fast OTA's output as the droop drives it. Past the trip the input
    difference moves the tail from the wide side to the narrow side, and the
    output charges at what the narrow side gives beyond what the mirror
    sinks. The diode node X is a state of its own: a coupling capacitor from
    VOUT into it draws X down with a falling VOUT, which pulls the mirror off."""
    trip_v:       float
    tail_a:       float
    deltas_v:     np.ndarray     # input difference, narrow side's VSG less the wide side's
    narrow_a:     np.ndarray
    wide_a:       np.ndarray
    diode:        Curve
    ratio:        float          # mirror's output over its diode at the trip
    coupling_f:   float
    c_diode_f:    float          # X's own capacitance
    rest_v:       float          # X at rest
    idle_v:       float          # output at rest
    threshold_v:  float          # of the first NMOS it drives
    charge_c:     float          # from idle to the threshold
    full_c:       float          # from idle to VOUT
    balance:      Balance

    def split(self, delta_v):
        """Narrow and wide side's currents (A) at an input difference."""
        return (float(np.interp(delta_v, self.deltas_v, self.narrow_a)),
                float(np.interp(delta_v, self.deltas_v, self.wide_a)))

    def rates(self, delta_v, x_v, level, vout_rate_v_per_s):
        """Rates of X (V/s) and of the output's level (1/s), its charge above
        idle over the charge to the threshold, which the output holds at
        zero from below and at VOUT from above."""
        narrow, wide = self.split(delta_v)
        diode = float(self.diode.current(x_v))
        x_rate = (self.coupling_f * vout_rate_v_per_s + wide - diode) / (self.coupling_f + self.c_diode_f)
        into = (narrow - self.ratio * diode) / self.charge_c
        room = level if into < 0 else self.full_c / self.charge_c - level
        return x_rate, into * min(max(room / RAIL_LEVEL, 0.0), 1.0)


def drive_threshold(table, devices, name, kind="nfet"):
    """Threshold (V) of a gate an OTA drives, at its source on VSS."""
    size = _device(devices, name)
    finger = _finger(table, kind, positive(f"{name} width", size["w_um"]))
    return table.point(kind, finger, positive(f"{name} length", size["l_um"]), 0.0, GATE_VDS_V, 0.0)["vth_v"]


def _gate_capacitance(table, devices, name, kind, out_v, vin_v):
    """Gate capacitance (F) of a driven device with the OTA's output at out_v:
    an NMOS from the output to its source at VSS, a PMOS from VIN with its
    drain near VIN."""
    size = _device(devices, name)
    finger = _finger(table, kind, positive(f"{name} width", size["w_um"]))
    if kind.startswith("n"):
        vgs, vds = out_v, GATE_VDS_V
    else:
        vgs, vds = vin_v - out_v, LOWEST_VDS_V
    point = table.point(kind, finger, positive(f"{name} length", size["l_um"]), max(vgs, 0.0), vds, 0.0)
    return point["cgg_ff_per_um"] * _width(name, size) * 1e-15


def output_charge(table, devices, names, driven, found, vin_v, low_v, high_v):
    """Charge (C) that takes the OTA's output from low_v to high_v: the gates
    it drives, the Cgd of the narrow pair device and that of the mirror's
    output device at the diode's VGS, all from the tables along the swing.
    Junction capacitance is left out."""
    tail_name, wide, narrow, diode, out = names
    sn, so = _device(devices, narrow), _device(devices, out)
    vsg = operating(table, PAIR_KIND, narrow, sn, found.narrow_a, found.vsd_narrow_v).vgs_v
    levels = np.linspace(low_v, high_v, CHARGE_STEPS + 1)
    loads = []
    for level in levels:
        load = sum(_gate_capacitance(table, devices, name, kind, float(level), vin_v) for name, kind in driven)
        load += table.point(PAIR_KIND, sn["w_um"], sn["l_um"], vsg,
                            max(found.tail_node_v - level, LOWEST_VDS_V), 0.0)["cgd_ff_per_um"] * \
            _width(narrow, sn) * 1e-15
        load += table.point(MIRROR_KIND, so["w_um"], so["l_um"], found.diode_v, max(float(level), LOWEST_VDS_V),
                            0.0)["cgd_ff_per_um"] * _width(out, so) * 1e-15
        loads.append(load)
    return float(np.trapezoid(loads, levels))


def comparator(table, devices, names, driven, tail_a, vin_v, vout_v, vref_v, coupling_f=0.0):
    """The fast OTA's output against its input difference, from the pair's
    split of the tail at the VSDs of the balance, with X's capacitance, the
    output's idle level, its threshold and the charges to reach them."""
    tail_name, wide, narrow, diode, out = names
    sw, sn = _check_pair(devices, names)
    found = balance(table, devices, names, tail_a, vout_v, vref_v)
    wide_curve = Curve(table, PAIR_KIND, wide, sw, found.vsd_wide_v)
    narrow_curve = Curve(table, PAIR_KIND, narrow, sn, found.vsd_narrow_v)

    # the split of the tail at each input difference
    deltas = np.arange(-SPLIT_SPAN_V / 4, found.trip_v + SPLIT_SPAN_V + SPLIT_STEP_V / 2, SPLIT_STEP_V)
    narrow_a, wide_a = [], []
    for delta in deltas:
        def excess(vsg):
            return float(wide_curve.current(vsg) + narrow_curve.current(vsg + delta)) - found.tail_a
        low = max(wide_curve.vgs[0], narrow_curve.vgs[0] - delta)
        vsg = brentq(excess, low, wide_curve.vgs[-1], xtol=1e-7) if excess(low) < 0 else low
        narrow_a.append(min(float(narrow_curve.current(vsg + delta)), found.tail_a))
        wide_a.append(found.tail_a - narrow_a[-1])

    # X carries the gates of the mirror and the wide side's Cgd
    diode_size, out_size = _device(devices, diode), _device(devices, out)
    diode_curve = Curve(table, MIRROR_KIND, diode, diode_size)
    rest_wide = float(np.interp(0.0, deltas, wide_a))
    rest_narrow = found.tail_a - rest_wide
    x = diode_curve.vgs_for(rest_wide)
    c_diode = (operating(table, MIRROR_KIND, diode, diode_size, rest_wide, x).cgg_f +
               table.point(MIRROR_KIND, out_size["w_um"], out_size["l_um"], x, vout_v / 2, 0.0)["cgg_ff_per_um"] *
               _width(out, out_size) * 1e-15 +
               table.point(PAIR_KIND, sw["w_um"], sw["l_um"], found.tail_node_v - vref_v,
                           found.vsd_wide_v, 0.0)["cgd_ff_per_um"] * _width(wide, sw) * 1e-15)

    # at rest the mirror's output device, in triode, holds the narrow side's current
    def sinks(vds):
        return table.raw(MIRROR_KIND, out_size["w_um"], out_size["l_um"], x, vds, 0.0)["id"] * \
            _width(out, out_size) / out_size["w_um"] - rest_narrow

    idle = LOWEST_VDS_V if sinks(LOWEST_VDS_V) >= 0 else brentq(sinks, LOWEST_VDS_V, vout_v / 2, xtol=1e-5)
    threshold = drive_threshold(table, devices, driven[0][0], driven[0][1])
    if threshold <= idle:
        raise FiglioError(f"the threshold of {driven[0][0]}, {threshold:.3g} V, lies below the idle output "
                          f"{idle:.3g} V of the OTA that drives it")
    charge = output_charge(table, devices, names, driven, found, vin_v, idle, threshold)
    full = charge + output_charge(table, devices, names, driven, found, vin_v, threshold, vout_v)
    return Comparator(found.trip_v, found.tail_a, deltas, np.array(narrow_a), np.array(wide_a), diode_curve,
                      found.ratio, non_negative("coupling capacitance", coupling_f), c_diode, x, idle, threshold,
                      charge, full, found)


def ramp_delay(ota, fb_rate_v_per_s, vout_rate_v_per_s=0.0, longest_s=2e-6, never=False):
    """Time (s) from the trip crossing to the threshold of what the OTA
    drives, while its input difference grows at fb_rate from rest and VOUT
    moves at vout_rate. A coupling capacitor may start the output rising
    before the crossing. An output that stays short of the threshold for
    longest_s is refused, or, with never, gives an infinite delay."""
    rate = positive("FB slope", fb_rate_v_per_s)
    vout_rate = float(vout_rate_v_per_s)
    start = -ota.trip_v / rate

    def rates(t, y):
        delta = min(rate * (t - start), ota.deltas_v[-1])
        return ota.rates(delta, y[0], y[1], vout_rate)

    def reached(t, y):
        return y[1] - 1.0
    reached.terminal, reached.direction = True, 1

    solution = solve_ivp(rates, (start, start + positive("longest delay", longest_s)), [ota.rest_v, 0.0],
                         method="LSODA", rtol=1e-6, atol=1e-7, events=[reached], max_step=longest_s / 2000)
    if solution.success and not len(solution.t_events[0]) and never:
        return math.inf
    if not solution.success or not len(solution.t_events[0]):
        raise FiglioError(f"the OTA's output does not reach the threshold of what it drives within "
                          f"{longest_s * 1e9:g} ns")
    return float(solution.t_events[0][0])


# ----------------------------------------------------------------------------
# Firing of OTA A's path in the droop
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Firing:
    """OTA A's path as the large-signal droop takes it: MGPD draws gate_a
    from G and MPU injects inject_a into VOUT once OTA A's output stands
    above the threshold of MGPD, in proportion to the charge past it up to
    span_c, where MGPD alone would carry gate_a."""
    ota:       Comparator
    gate_a:    float
    inject_a:  float
    span_c:    float


def firing(table, devices, ota, gate_a, inject_a, vin_v, vout_v, names=OTA_A, driven=DRIVEN_A):
    """OTA A's path with the charge of MGPD's turn-on: from its threshold to
    the VGS at which MGPD carries the limit current, from the table, or to
    VOUT if it carries less there."""
    name, kind = driven[0]
    size = _device(devices, name)
    finger = _finger(table, kind, positive(f"{name} width", size["w_um"]))
    length = positive(f"{name} length", size["l_um"])
    width = _width(name, size)

    def excess(vgs):
        return table.point(kind, finger, length, vgs, GATE_VDS_V, 0.0)["id_w_ua_per_um"] * width * 1e-6 - gate_a

    top = positive("VOUT", vout_v)
    if excess(top) < 0:
        on = top
    elif excess(ota.threshold_v) >= 0:
        on = ota.threshold_v
    else:
        on = brentq(excess, ota.threshold_v, top, xtol=1e-5)
    span = output_charge(table, devices, names, driven, ota.balance, vin_v, ota.threshold_v,
                         max(on, ota.threshold_v + LEAST_SPAN_V))
    return Firing(ota, positive("MGPD current", gate_a), non_negative("MPU current", inject_a), span)


def fb_gates(table, devices, found_a, found_b):
    """Gate capacitance (F) that the two OTAs put on FB: OTA A's narrow side
    and OTA B's wide side, each at its balance."""
    narrow, wide = _device(devices, OTA_A[2]), _device(devices, OTA_B[1])
    return operating(table, PAIR_KIND, OTA_A[2], narrow, found_a.narrow_a, found_a.vsd_narrow_v).cgg_f + \
        operating(table, PAIR_KIND, OTA_B[1], wide, found_b.wide_a, found_b.vsd_wide_v).cgg_f


def limit_current(table, devices, name, nb_v):
    """Current (A) of a limit device on NB: MGPDL, whose length is not that of
    MN1, from the table at NB's VGS."""
    size = _device(devices, name)
    finger = _finger(table, "nfet", positive(f"{name} width", size["w_um"]))
    return table.raw("nfet", finger, positive(f"{name} length", size["l_um"]), positive("NB", nb_v), LIMIT_VDS_V,
                     0.0)["id"] * _width(name, size) / finger


def switch_current(table, devices, name, vin_v):
    """Most current (A) that a PMOS switch such as M25 passes once its gate is
    at VSS: from the table at VSG and VSD of VIN, body at the source."""
    size = _device(devices, name)
    finger = _finger(table, "pfet", positive(f"{name} width", size["w_um"]))
    vin = positive("VIN", vin_v)
    return table.raw("pfet", finger, positive(f"{name} length", size["l_um"]), vin, vin, 0.0)["id"] * \
        _width(name, size) / finger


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


def fast_loop(delay_s, limit_a, c_gate_f, answer, g_fast_s, inject_a, c_out_f, window_v):
    """One firing of a fast path, judged against the window between the trips.

    Within the OTA's delay, MGPD or MGPU (limited to limit_a) moves G by
    limit_a delay / c_gate_f, M0 answers that step with answer(step), the
    change of its current (A) in the firing's sense, and MPU or MPD injects
    inject_a. The imbalance moves VOUT by at most imbalance delay / C_out,
    or by imbalance / g_fast once M0's fast path (its gm times the share of
    a VOUT step that reaches G) takes it up."""
    delay = positive("OTA delay", delay_s)
    step = non_negative("gate current limit", limit_a) * delay / positive("gate capacitance", c_gate_f)
    imbalance = non_negative("M0's answer to the gate step", answer(step)) + \
        non_negative("injector current", inject_a)
    excursion = imbalance * min(delay / positive("C_out", c_out_f), 1 / positive("fast-path conductance", g_fast_s))
    window = positive("window", window_v)
    return FastLoop(delay, step, inject_a, imbalance, excursion, window, excursion < window)


def answers(curve, pass_a, vsd_v):
    """M0's answers (A) to a step of G from where it carries pass_a, read
    from its curve (curve.current(vsg, vsd), curve.vsg_for(current)): the
    rise of its current as G falls by the step, and the fall as G rises."""
    vsd = positive("M0 VSD", vsd_v)
    vsg = curve.vsg_for(positive("M0 current", pass_a))
    start = curve.current(vsg, vsd)
    return (lambda step: curve.current(vsg + step, vsd) - start,
            lambda step: start - curve.current(vsg - step, vsd))


# ----------------------------------------------------------------------------
# Release of the load
# ----------------------------------------------------------------------------

# most segments of the release between OTA B's trip crossings, and the
# step past the trip that ends one, so that the next starts off the trip
RELEASE_SEGMENTS = 400
CROSSING_V       = 1e-6


def follow_share(devices, m0_width_um):
    """Share of M0's current that MPD sinks while INV2 fires through MSD:
    MSD's width over M0's, times MPD's over MRD's."""
    return _width("MSD", _device(devices, "MSD")) / positive("M0 width", m0_width_um) * \
        _width("MPD", _device(devices, "MPD")) / _width("MRD", _device(devices, "MRD"))


@dataclass(frozen=True)
class Release:
    """VOUT over the release of the load, times from the start of its edge."""
    times_s:       np.ndarray
    rise_v:        np.ndarray     # VOUT above its value at full load
    peak_v:        float
    peak_s:        float
    crossing_s:    float          # FB first past OTA B's trip
    firing_s:      float          # MGPU and MPD first on
    delay_s:       float          # OTA B's delay there
    pass_a:        float          # M0's current at the firing
    sink_a:        float          # MPD's current at the firing
    firings:       int


def _delay(reaction, rate):
    """OTA B's delay at FB's slope; infinite where its output never reaches
    the threshold, for a crossing too slow to fire it."""
    delay = reaction(positive("FB slope at OTA B's trip", rate))
    return delay if delay == math.inf else positive("OTA B delay", delay)


def release(curve, loop, vin_v, vout_v, slew_a, step_a, edge_s, trip_v, reaction, gate_a, firing_a,
            follow=0.0, sink_a=0.0, after_s=None, points=2001):
    """VOUT while the load falls from step_a to nothing in edge_s, with M0 on
    its current curve (curve.current(vsg, vsd), curve.vsg_for(current)), the
    network of loop and the EA's output current clipped at slew_a, as
    ldo.large_droop takes the rise; sink_a is drawn from VOUT throughout.

    M0 still carries the load as it leaves, and the excess charges C_out.
    Once FB stands trip_v above its start, OTA B fires after reaction(rate),
    its delay at the rate (V/s) at which FB crossed. MGPU then lifts G with
    gate_a, and MPD sinks firing_a plus follow times M0's present current,
    which falls as M0 turns off. Both hold on for the delay once FB falls
    back below the trip, and fire again after the delay if it rises past it
    once more after that."""
    vin, vout = positive("VIN", vin_v), positive("VOUT", vout_v)
    step, edge = positive("load step", step_a), positive("edge time", edge_s)
    after = edge if after_s is None else positive("time after the edge", after_s)
    trip = positive("OTA B trip", trip_v)
    gate = non_negative("MGPU current", gate_a)
    firing = non_negative("MPD firing current", firing_a)
    share = non_negative("MSD share", follow)
    sink = non_negative("current drawn from VOUT", sink_a)
    if share >= 1:
        raise FiglioError(f"MPD sinks {share:.3g} of M0's current through MSD, so the two latch as G falls")
    slope = step / edge
    network = Network(loop, slew_a)
    gate0 = vin - curve.vsg_for(step + vout / (network.r1 + network.r2) + sink)
    fb0 = network.beta * vout
    feedback = network.feedback

    def rates(t, x, fired):
        pass_a = curve.current(vin - x[0], vin - x[2])
        lift = gate if fired else 0.0
        drawn = firing + share * pass_a if fired else 0.0
        return network.rates(x, network.ea(x, gate0, fb0) + lift, pass_a - sink - max(step - slope * t, 0.0) - drawn)

    def past(t, x, fired):
        return feedback(x) - fb0 - trip

    # Segments between the trip crossings. The OTA's output takes about its
    # delay to fall back through the threshold once FB is below the trip, so
    # the paths hold on for the delay at FB's falling slope, and stay on if
    # FB rises past the trip again meanwhile.
    end = edge + after
    x = np.array(network.start(gate0, vout))
    t, state, wake = 0.0, "idle", math.inf
    times, rises = [0.0], [0.0]
    found = {"crossing_s": math.nan, "firing_s": math.nan, "delay_s": math.nan, "pass_a": math.nan,
             "sink_a": math.nan}
    firings, segments = 0, 0
    while t < end:
        segments += 1
        if segments > RELEASE_SEGMENTS:
            raise FiglioError(f"OTA B crossed its trip more than {RELEASE_SEGMENTS} times in the release")
        fired = state in ("fired", "holding")

        direction = 1 if state in ("idle", "holding") else -1

        def crossed(s, y, fired=fired, direction=direction):
            return past(s, y, fired) - direction * CROSSING_V
        crossed.terminal, crossed.direction = True, direction
        solution = solve_ivp(rates, (t, min(wake, end)), x, args=(fired,), method="LSODA", rtol=1e-6,
                             atol=1e-9, max_step=edge / 500, events=[crossed], dense_output=True)
        if not solution.success:
            raise FiglioError(f"the release did not integrate: {solution.message}")
        grid = np.linspace(t, solution.t[-1], max(int(points * (solution.t[-1] - t) / end), 2))
        times += list(grid[1:])
        rises += list(solution.sol(grid[1:])[2] - vout)
        t, x = float(solution.t[-1]), solution.y[:, -1]
        rate = float(network.fb_rate(rates(t, x, fired)))
        if solution.t_events[0].size and state == "idle":
            delay = _delay(reaction, rate)
            if math.isnan(found["crossing_s"]):
                found.update(crossing_s=t, delay_s=delay)
            state, wake = "waiting", t + delay
        elif solution.t_events[0].size and state == "fired":
            state, wake = "holding", t + _delay(reaction, -rate)
        elif solution.t_events[0].size and state == "waiting":
            state, wake = "idle", math.inf
        elif solution.t_events[0].size:
            state, wake = "fired", math.inf
        elif state == "waiting" and t >= wake:
            pass_a = curve.current(vin - x[0], vin - x[2])
            if math.isnan(found["firing_s"]):
                found.update(firing_s=t, pass_a=pass_a, sink_a=firing + share * pass_a)
            state, wake, firings = "fired", math.inf, firings + 1
        elif state == "holding" and t >= wake:
            state, wake = "idle", math.inf

    times, rises = np.array(times), np.array(rises)
    top = int(np.argmax(rises))
    return Release(times, rises, float(rises[top]), float(times[top]), firings=firings, **found)


# ----------------------------------------------------------------------------
# Cycling of the two fast paths
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Cycle:
    """One firing of each path at one load. A firing that carries VOUT past
    the other path's trip fires that path; the paths cycle where each
    firing does so."""
    up:        FastLoop     # MGPD and MPU, from OTA A's trip
    down:      FastLoop     # MGPU and MPD, from OTA B's trip
    past_b_v:  float        # VOUT beyond OTA B's trip after the up firing, negative short of it
    past_a_v:  float        # VOUT beyond OTA A's trip after the down firing
    cycles:    bool


def cycle(delay_a_s, delay_b_s, gate_a_a, gate_b_a, c_gate_f, curve, vsd_v, g_fast_s, inject_a, firing_a,
          follow, most_a, pass_a, c_out_f, window_v):
    """Both paths at one load, M0 carrying pass_a at vsd_v on its curve
    (curve.current(vsg, vsd), curve.vsg_for(current)).

    M0 answers each gate step from its curve rather than its gm: at no load
    it runs in weak inversion, where a fall of G of 50 to 100 mV raises its
    current several times what gm gives and a rise cannot take away more
    than it carries. MPD sinks firing_a plus follow of M0's current, which
    MSD reads from the same G, up to most_a, what M25 passes times MPD's
    mirror ratio. Below that bound MPD sinks follow of what M0 still
    carries at the end of the down firing, and M0's fall and its fast path
    count for 1 - follow; at the bound MPD no longer follows M0."""
    share = non_negative("MSD share", follow)
    if share >= 1:
        raise FiglioError(f"MPD sinks {share:.3g} of M0's current through MSD, so the two latch as G falls")
    firing, most = non_negative("MPD firing current", firing_a), positive("MPD's most current", most_a)
    rise, fall = answers(curve, pass_a, vsd_v)
    up = fast_loop(delay_a_s, gate_a_a, c_gate_f, rise, g_fast_s, inject_a, c_out_f, window_v)

    def sink(current):
        return min(firing + share * current, most)

    start = non_negative("M0 current", pass_a)
    drawn = sink(start)
    follows = firing + share * start < most
    down = fast_loop(delay_b_s, gate_b_a, c_gate_f, lambda step: fall(step) - drawn + sink(start - fall(step)),
                     positive("fast-path conductance", g_fast_s) * (1 - share if follows else 1.0), drawn, c_out_f,
                     window_v)
    past_b, past_a = up.excursion_v - up.window_v, down.excursion_v - down.window_v
    return Cycle(up, down, past_b, past_a, past_a > 0 and past_b > 0)


def check_cycle(found, where):
    """Refuse, in one line, a sizing whose two fast paths cycle."""
    if found.cycles:
        raise FiglioError(f"MPD and MGPU at {where} carry VOUT {found.past_a_v * 1e3:.3g} mV past OTA A's "
                          f"trip, and MPU and MGPD {found.past_b_v * 1e3:.3g} mV past OTA B's: the fast paths "
                          f"cycle")
