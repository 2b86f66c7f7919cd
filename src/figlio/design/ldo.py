# ============================================================================
# design/ldo.py   Hand model of figlio_ldo
# ============================================================================

import dataclasses
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from figlio import FiglioError, read_toml
from figlio.design.cells import read_spec
from figlio.design import bias, fast, vdet
from figlio.design.loop import Loop, Network, cases, exact, feedback_factor, format_roots, ramp_droop
from figlio.design.ota import checked_corners, non_negative, number, positive

VREF_V            = 0.9
VIN_MIN_V         = 2.7
VINS_V            = (2.7, 3.6)
LOAD_A            = 10e-3
EDGE_S            = 1e-6
WINDOW_S          = 200e-9
VOUT_V            = {"sky130": 1.8, "sg13g2": 1.2}
TRIP_BUDGET_V     = {"sky130": 10e-3, "sg13g2": 15e-3}
LETTER_M0_PER_MPU = 60.0

# loads and C_L of the ac bench
LOADS_A = (0.0, 10e-6, 100e-6, 1e-3, 10e-3)
CAPS_F  = (0.0, 100e-12)

# lowest gate voltage of M0 that the EA output reaches
GATE_FLOOR_V = 0.3

# quiescent split at the worst corner (A)
SPLIT_A = {
    "error amplifier": 15e-6,
    "fast OTAs":       10e-6,
    "bias":             5e-6,
    "divider":         20e-6,
    "enable":           2e-6,
    "margin":           2e-6,
}
MIRRORED = ("error amplifier", "bias", "enable")
QUIESCENT_TARGET_A = 54e-6

POINT_KEYS = ("gm_id", "id_w_ua_per_um", "gm_gds", "ft_hz", "cgg_ff_per_um", "cgd_ff_per_um", "vth_v")


# ----------------------------------------------------------------------------
# gm/ID table access
# ----------------------------------------------------------------------------

def table_point(table, device, w_um, l_um, vgs_v, vds_v, vsb_v=0.0):
    """One operating point of the lookup for fingers w_um wide, checked for every
    figure the model reads. Voltages are magnitudes, source-referred."""
    if not callable(getattr(table, "point", None)):
        raise FiglioError("gm/ID table has no method point")
    point = table.point(device, w_um, l_um, vgs_v, vds_v, vsb_v)
    if not isinstance(point, dict):
        raise FiglioError(f"gm/ID table point of {device} is not a mapping: {point!r}")
    missing = [key for key in POINT_KEYS if key not in point]
    if missing:
        raise FiglioError(f"gm/ID table point of {device} lacks {', '.join(missing)}")
    return {key: number(f"gm/ID table {key}", point[key]) for key in POINT_KEYS}


def table_width(table, device, current_a, gm_id, w_um, l_um, vds_v, vsb_v=0.0):
    """Total width (um) of fingers w_um wide for a current at a gm/ID."""
    if not callable(getattr(table, "width_for", None)):
        raise FiglioError("gm/ID table has no method width_for")
    return positive(f"gm/ID table width of {device}",
                    table.width_for(device, current_a, gm_id, w_um, l_um, vds_v, vsb_v))


# ----------------------------------------------------------------------------
# Pass device M0
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class PassPoint:
    width_um:  float
    finger_um: float
    l_um:      float
    current_a: float
    vsg_v:     float
    vsd_v:     float
    gm_id:     float
    gm_s:      float
    gds_s:     float
    c_gate_f:  float
    c_gd_f:    float
    ft_hz:     float


def pass_point(table, width_um, current_a, finger_um, l_um, vsd_v, vsg_max_v, device="pfet"):
    """M0 of a given width in fingers finger_um wide at a drain current (A): the
    VSG that carries it, found by root finding on the table's current density,
    and its small signal."""
    width   = positive("M0 width", width_um)
    current = positive("M0 current", current_a)
    finger  = positive("M0 finger width", finger_um)
    top     = positive("highest VSG", vsg_max_v)

    def excess(vsg):
        return table_point(table, device, finger, l_um, vsg, vsd_v)["id_w_ua_per_um"] * width * 1e-6 - current

    if excess(top) < 0:
        raise FiglioError(f"M0 of {width:.4g} um carries less than {current * 1e3:.4g} mA "
                          f"at VSG {top:.3g} V, the most the gate floor leaves")
    if excess(0.0) > 0:
        raise FiglioError(f"M0 of {width:.4g} um carries more than {current * 1e3:.4g} mA at VSG 0")
    vsg = brentq(excess, 0.0, top, xtol=1e-9)

    point = table_point(table, device, finger, l_um, vsg, vsd_v)
    gm = point["gm_id"] * current
    return PassPoint(
        width_um  = width,
        finger_um = finger,
        l_um      = l_um,
        current_a = current,
        vsg_v     = vsg,
        vsd_v     = vsd_v,
        gm_id     = point["gm_id"],
        gm_s      = gm,
        gds_s     = gm / positive("gm/gds of M0", point["gm_gds"]),
        c_gate_f  = point["cgg_ff_per_um"] * width * 1e-15,
        c_gd_f    = point["cgd_ff_per_um"] * width * 1e-15,
        ft_hz     = point["ft_hz"],
    )


def size_pass_device(table, vout_v, gm_id, finger_um, l_um, vin_v=VIN_MIN_V, current_a=LOAD_A,
                     gate_floor_v=GATE_FLOOR_V):
    """Width of M0 (um), in whole fingers finger_um wide, that carries
    current_a (A) at gm/ID gm_id (1/V) or more with VIN at its lowest, and its
    operating point there. The VSG it needs must fit between VIN and the
    lowest gate voltage the EA reaches."""
    vin, vout = positive("VIN", vin_v), positive("VOUT", vout_v)
    if vout >= vin:
        raise FiglioError(f"VOUT {vout:g} V leaves no drop across M0 at VIN {vin:g} V")
    vsd = vin - vout
    finger = positive("M0 finger width", finger_um)
    width = table_width(table, "pfet", positive("M0 current", current_a), positive("M0 gm/ID", gm_id),
                        finger, positive("M0 length", l_um), vsd)
    fingers = math.ceil(width / finger - 1e-9)
    return pass_point(table, fingers * finger, current_a, finger, l_um, vsd,
                      vin - non_negative("gate floor", gate_floor_v))


# ----------------------------------------------------------------------------
# Divider R1/R2
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Divider:
    r1_ohm:     float
    r2_ohm:     float
    current_a:  float
    beta:       float
    sheet_ohm:  float
    squares_r1: float
    squares_r2: float


def divider(vout_v, current_a, sheet_ohm, vref_v=VREF_V):
    """R1 and R2 that set VOUT = VREF (1 + R1/R2) and draw current_a (A), with
    their lengths in squares of a body of sheet_ohm (ohm per square)."""
    vout, vref = positive("VOUT", vout_v), positive("VREF", vref_v)
    current, sheet = positive("divider current", current_a), positive("sheet resistance", sheet_ohm)
    if vout <= vref:
        raise FiglioError(f"VOUT {vout:g} V must exceed VREF {vref:g} V")
    r1 = (vout - vref) / current
    r2 = vref / current
    return Divider(r1, r2, current, feedback_factor(r1, r2), sheet, r1 / sheet, r2 / sheet)


def divider_current(kit, resistor_name, squares, vout_v, res_corner, temp_c):
    """Divider current (A) of a body of given squares at a passive corner and temperature."""
    sheet = kit.sheet_resistance(resistor_name, res_corner, number("temperature", temp_c))
    return positive("VOUT", vout_v) / (positive("divider squares", squares) * sheet)


def lowest_sheet(kit, resistor_name, corners):
    """The corner (name, process, temp, res) of least sheet resistance, and that sheet."""
    sheets = {corner: kit.sheet_resistance(resistor_name, corner[3], corner[2])
              for corner in checked_corners(corners)}
    least = min(sheets, key=sheets.get)
    return least, sheets[least]


# ----------------------------------------------------------------------------
# Quiescent current
# ----------------------------------------------------------------------------

def quiescent(bias_ratio, divider_a, fast_a=None, split_a=SPLIT_A):
    """Current (A) from VIN with no load. The stages that mirror the bias
    from VIN draw bias_ratio of their worst-corner share, the divider draws
    its own current and the margin draws nothing. The fast OTAs and their
    tail reference run from VOUT and draw fast_a through M0; where their
    devices are not given, they draw their share as a mirror of the bias."""
    ratio = non_negative("bias ratio", bias_ratio)
    mirrored = sum(split_a[stage] for stage in MIRRORED) * ratio
    drawn = split_a["fast OTAs"] * ratio if fast_a is None else non_negative("fast OTA current", fast_a)
    return mirrored + drawn + non_negative("divider current", divider_a)


# ----------------------------------------------------------------------------
# Trip points of OTA A and OTA B
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Trip:
    trip_v:        float      # built-in offset at FB
    sigma_v:       float      # EA and OTA combined
    drop_v:        float      # load-regulation shift at FB
    latest_v:      float      # deepest FB excursion before the OTA fires
    latest_vout_v: float
    budget_v:      float
    margin_sigma:  float      # sigma that the budget leaves after the drop
    met:           bool


def trip_point(ota_sigma_v, ea_sigma_v, beta, load_reg_ohm, load_a=LOAD_A, budget_v=None,
               undershoot_v=None, swing_v=0.0, sigmas=3.0):
    """Built-in offset (V at FB) of a fast OTA that keeps it off in steady state.

    In regulation the EA holds FB at VREF plus its own offset, and the fast OTA
    compares FB with VREF through its offset, so the two sigmas add in power.
    The load-regulation bound (V/A, so mV/mA is ohm) lets VOUT move by
    load_reg_ohm x load_a between no load and full load, beta of that at FB, in
    either direction, so both OTAs carry it:
    trip = sigmas x sqrt(sigma_EA^2 + sigma_OTA^2) + beta x load_reg x I_load.

    budget_v gives the margin in sigma that a trip budget leaves after the drop;
    it is met at sigmas or more. The OTA fires at the latest when FB has moved
    by trip + sigmas x sigma + swing_v (the input that swings its output),
    which must stay below undershoot_v at VOUT.
    """
    ota, ea = non_negative("OTA offset sigma", ota_sigma_v), non_negative("EA offset sigma", ea_sigma_v)
    beta = positive("feedback factor", beta)
    if beta > 1:
        raise FiglioError(f"feedback factor {beta:g} exceeds 1")
    k_sigma = positive("sigmas", sigmas)
    sigma = math.hypot(ota, ea)
    drop = beta * non_negative("load regulation", load_reg_ohm) * non_negative("load current", load_a)
    trip = k_sigma * sigma + drop
    latest = trip + k_sigma * sigma + non_negative("OTA input swing", swing_v)

    if undershoot_v is not None and latest / beta >= positive("undershoot bound", undershoot_v):
        raise FiglioError(f"trip point {trip * 1e3:.3g} mV at FB fires only once VOUT has fallen "
                          f"{latest / beta * 1e3:.3g} mV, past the undershoot bound "
                          f"{undershoot_v * 1e3:.3g} mV")

    margin, met = math.nan, False
    if budget_v is not None:
        budget = positive("trip budget", budget_v)
        margin = (budget - drop) / sigma if sigma > 0 else (math.inf if budget >= drop else -math.inf)
        met = margin >= k_sigma
    return Trip(trip, sigma, drop, latest, latest / beta,
                math.nan if budget_v is None else float(budget_v), margin, met)


# ----------------------------------------------------------------------------
# Droop in closed form
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Droop:
    times_s:    np.ndarray
    droop_v:    np.ndarray
    end_v:      float      # at the end of the window
    open_end_v: float      # C_out alone, before the loop responds
    settled_v:  float      # ramp error once the loop has responded


def fast_path(gm0_s, c_bridge_f, c_gate_f):
    """Conductance (S) by which M0 answers VOUT before the EA moves: G
    follows VOUT through the capacitive divider of the G-VOUT branch
    c_bridge_f (Cc and Cgd) over the capacitance c_gate_f from G to ground."""
    bridge = positive("G-VOUT capacitance", c_bridge_f)
    return positive("M0 transconductance", gm0_s) * bridge / (bridge + non_negative("gate capacitance", c_gate_f))


def droop(unity_hz, fast_s, c_out_f, step_a=LOAD_A, edge_s=EDGE_S, window_s=WINDOW_S, points=201):
    """VOUT droop (V) during the first window_s of a load ramp of step_a in
    edge_s, in closed form, as an explanation of the integrated figure.

    The regulator is taken as the fast path g_f in parallel with C_out, and
    the EA as an integrator that adds g_f wu / s, so its admittance is
    g_f (1 + wu/s) + s C_out. With wp = g_f / C_out the droop of the ramp
    S/s^2 is S / (C_out s (s^2 + wp s + wp wu)), which starts as
    S t^2 / (2 C_out), the capacitor alone, and settles at
    S / (C_out wp wu) once the loop has responded.
    """
    wu = 2 * math.pi * positive("unity-gain frequency", unity_hz)
    c = positive("C_out", c_out_f)
    wp = positive("fast-path conductance", fast_s) / c
    edge, window = positive("edge time", edge_s), positive("droop window", window_s)
    if window > edge:
        raise FiglioError(f"droop window {window * 1e9:g} ns outlasts the {edge * 1e9:g} ns edge")
    slope = positive("load step", step_a) / edge

    a, b = wp, wp * wu
    t = np.linspace(0.0, window, int(points))
    disc = a * a - 4 * b
    if abs(disc) <= 1e-9 * a * a:
        r = -a / 2
        shape = (1 - np.exp(r * t)) / r ** 2 + t * np.exp(r * t) / r
    else:
        root = np.sqrt(complex(disc))
        r1, r2 = (-a + root) / 2, (-a - root) / 2
        shape = np.real(1 / b + np.exp(r1 * t) / (r1 * (r1 - r2)) + np.exp(r2 * t) / (r2 * (r2 - r1)))
    volts = slope / c * shape
    return Droop(t, volts, float(volts[-1]), slope * window ** 2 / (2 * c), slope / (c * b))


# ----------------------------------------------------------------------------
# Droop of the large signal
# ----------------------------------------------------------------------------

# VSG grid of M0's current curve
CURVE_STEP_V = 0.01


class PassCurve:
    """Drain current of all M0's fingers against VSG at one VSD, with the
    output conductance that carries it to a nearby VSD."""

    def __init__(self, table, width_um, finger_um, l_um, vsd_v, vsg_max_v, device="pfet"):
        if not callable(getattr(table, "raw", None)):
            raise FiglioError("gm/ID table has no method raw")
        self.vsd = positive("M0 VSD", vsd_v)
        fingers = positive("M0 width", width_um) / positive("M0 finger width", finger_um)
        self.vsg = np.arange(0.0, positive("highest VSG", vsg_max_v) + CURVE_STEP_V / 2, CURVE_STEP_V)
        current, gds = [], []
        for vsg in self.vsg:
            raw = table.raw(device, finger_um, l_um, float(vsg), self.vsd, 0.0)
            current.append(positive("M0 drain current", raw["id"]) * fingers)
            gds.append(non_negative("M0 output conductance", raw["gds"]) * fingers)
        # below threshold the junction leakage floors the drain current, so the
        # curve starts above the last VSG where it fails to rise
        log_current = np.log(np.array(current))
        flat = np.nonzero(np.diff(log_current) <= 0)[0]
        first = int(flat[-1]) + 1 if flat.size else 0
        if len(log_current) - first < 2:
            raise FiglioError("M0 current does not rise with VSG over the table")
        self.vsg = self.vsg[first:]
        self.log_current = log_current[first:]
        self.gds = np.array(gds)[first:]

    def current(self, vsg, vsd):
        vsg = min(max(vsg, self.vsg[0]), self.vsg[-1])
        base = math.exp(np.interp(vsg, self.vsg, self.log_current))
        return max(base + np.interp(vsg, self.vsg, self.gds) * (vsd - self.vsd), 0.0)

    def vsg_for(self, current_a):
        target = math.log(positive("M0 current", current_a))
        if not self.log_current[0] < target < self.log_current[-1]:
            raise FiglioError(f"M0 cannot carry {current_a * 1e3:.4g} mA within the VSG of its curve")
        return float(np.interp(target, self.log_current, self.vsg))


@dataclass(frozen=True)
class LargeDroop:
    times_s:    np.ndarray
    droop_v:    np.ndarray     # VOUT below its starting value
    window_v:   float          # at the end of the window
    peak_v:     float          # deepest over the whole edge
    early_v:    float = 0.0    # deepest within the window
    crossing_s: float = math.nan   # FB first past OTA A's trip
    firing_s:   float = math.nan   # OTA A's output first at MGPD's threshold
    firings:    int = 0
    crossing_fb_rate_v_per_s:   float = math.nan   # FB's fall there
    crossing_vout_rate_v_per_s: float = math.nan   # VOUT's fall there

    @property
    def delay_s(self):
        """OTA A's delay from the trip crossing to MGPD's threshold."""
        return self.firing_s - self.crossing_s


def large_droop(curve, loop, vin_v, vout_v, slew_a, step_a=LOAD_A, edge_s=EDGE_S, window_s=WINDOW_S,
                points=1001, enhance=None, sink_a=0.0):
    """VOUT droop (V) while the load ramps from zero by step_a in edge_s,
    with M0 on its current curve and the EA's output current clipped at
    slew_a, integrated over the edge.

    The EA is linear in FB up to its slew current. FB is a node of its own
    with C_ff from VOUT and C_fb to ground, or follows VOUT through the
    divider where neither is there. M0's capacitances are those of loop,
    taken at one operating point. The loop starts at rest with M0 carrying
    the divider current and sink_a, a constant current drawn from VOUT.

    enhance, if given, is OTA A's path (fast.Firing): OTA A's diode node and
    output charge are integrated with the loop from rest. Once the output
    passes MGPD's threshold, MGPD's gate current and MPU's current switch on
    in proportion to the output's charge past it, whole from where MGPD
    alone carries its limit, and off again as the output falls back.
    """
    vin, vout = positive("VIN", vin_v), positive("VOUT", vout_v)
    edge, window = positive("edge time", edge_s), positive("droop window", window_s)
    if window > edge:
        raise FiglioError(f"droop window {window * 1e9:g} ns outlasts the {edge * 1e9:g} ns edge")
    slope = positive("load step", step_a) / edge
    network = Network(loop, slew_a)
    sink = non_negative("current drawn from VOUT", sink_a)
    ota, gate_a, inject_a, span = None, 0.0, 0.0, 1.0
    if enhance is not None:
        ota = enhance.ota
        gate_a = non_negative("MGPD current", enhance.gate_a)
        inject_a = non_negative("MPU current", enhance.inject_a)
        span = positive("charge of MGPD's turn-on", enhance.span_c) / ota.charge_c

    nodes = network.nodes
    gate0 = vin - curve.vsg_for(vout / (network.r1 + network.r2) + sink)
    fb0 = network.beta * vout
    feedback = network.feedback

    def rates(t, x):
        gate, _, out = x[:3]
        fired = 0.0 if ota is None else min(max((x[nodes + 1] - 1.0) / span, 0.0), 1.0)
        into_out = curve.current(vin - gate, vin - out) - sink - slope * min(t, edge) + inject_a * fired
        node = network.rates(x, network.ea(x, gate0, fb0) - gate_a * fired, into_out)
        if ota is None:
            return node
        return np.concatenate([node, ota.rates(fb0 - feedback(x), x[nodes], x[nodes + 1], node[2])])

    # OTA A's output rising through MGPD's threshold, and FB first past the trip
    def rising(t, x):
        return x[nodes + 1] - 1.0
    rising.terminal, rising.direction = False, 1

    def crossing(t, x):
        return fb0 - feedback(x) - ota.trip_v
    crossing.terminal, crossing.direction = False, 1

    start = network.start(gate0, vout)
    if ota is not None:
        start += [ota.rest_v, 0.0]
    times = np.linspace(0.0, edge, int(points))
    solution = solve_ivp(rates, (0.0, edge), start, method="LSODA", t_eval=times, rtol=1e-6, atol=1e-9,
                         max_step=edge / 500, events=None if ota is None else [rising, crossing])
    if not solution.success:
        raise FiglioError(f"the large-signal droop did not integrate: {solution.message}")
    t_all = np.asarray(solution.t, dtype=float)
    sag = vout - np.asarray(solution.y, dtype=float)[2]
    found = {"firings": 0}
    if ota is not None:
        fired, crossed = solution.t_events[0], solution.t_events[1]
        found["firings"] = len(fired)
        if len(fired):
            found["firing_s"] = float(fired[0])
        if len(crossed):
            slopes = rates(crossed[0], solution.y_events[1][0])
            found.update(crossing_s=float(crossed[0]),
                         crossing_fb_rate_v_per_s=-float(network.fb_rate(slopes)),
                         crossing_vout_rate_v_per_s=-float(slopes[2]))
    return LargeDroop(t_all, sag, float(np.interp(window, t_all, sag)), float(np.max(sag)),
                      float(np.max(sag[t_all <= window])), **found)


# ----------------------------------------------------------------------------
# Injector MPU against M0
# ----------------------------------------------------------------------------

def slew_time(delta_vg_v, c_gate_f, cc_f, slew_current_a):
    """Time (s) the EA takes to move G by delta_vg_v (V) at its largest output
    current, charging the gate and Cc with VOUT held."""
    return (non_negative("gate travel", delta_vg_v)
            * (non_negative("gate capacitance", c_gate_f) + non_negative("Cc", cc_f))
            / positive("EA slew current", slew_current_a))


def deficit_charge(step_a, edge_s, delay_s, slew_time_s):
    """Charge (C) of the load ramp that the EA loop has not delivered by the end of the edge.

    The load rises at S = step / edge. The EA loop follows after delay_s (about
    1 / (2 pi f_u)) at the smaller of S and step / slew_time_s, so the charge
    left is S T^2 / 2 - S_EA (T - delay)^2 / 2. The Miller path's own share is
    left out, which errs towards a larger injector.
    """
    step, edge = positive("load step", step_a), positive("edge time", edge_s)
    delay, slew = non_negative("loop delay", delay_s), non_negative("slew time", slew_time_s)
    slope = step / edge
    follow = slope if slew <= edge else step / slew
    late = max(edge - delay, 0.0)
    return slope * edge ** 2 / 2 - follow * late ** 2 / 2


@dataclass(frozen=True)
class Injector:
    charge_c:          float
    current_a:         float
    width_um:          float
    m0_per_mpu:        float     # width of M0 over that of MPU
    letter_m0_per_mpu: float


def injector(charge_c, edge_s, m0_width_um, mpu_density_ua_per_um):
    """MPU that delivers the deficit charge (C) within the edge (s) at its gate
    drive, where it carries mpu_density_ua_per_um. The letter sets MPU at 60:1
    of M0, read here as M0 sixty times wider; it is returned for comparison."""
    charge = positive("deficit charge", charge_c)
    current = charge / positive("edge time", edge_s)
    width = current / (positive("MPU current density", mpu_density_ua_per_um) * 1e-6)
    return Injector(charge, current, width, positive("M0 width", m0_width_um) / width, LETTER_M0_PER_MPU)


# ----------------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Limits:
    corners:      tuple       # (name, process, temp, res)
    load_reg_ohm: float
    undershoot_v: float
    quiescent_a:  float


def limits(kit, spec_path):
    """Corners and the bounds the hand model needs from a locked limits file."""
    path = Path(spec_path)
    spec = read_spec(path)

    corners = []
    for corner in spec.get("corner", []):
        try:
            corners.append((corner["name"], corner["process"], float(corner["temp"]),
                            corner.get("res", kit.PASSIVES[0])))
        except (KeyError, TypeError, ValueError):
            raise FiglioError(f"specification {path} has a corner without name, process or temp: "
                              f"{corner}") from None
    if not corners:
        raise FiglioError(f"specification {path} has no corners")

    def bound(name):
        for row in spec.get("spec", []):
            if row.get("name") == name:
                value = row.get("max")
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise FiglioError(f"specification {path}: row {name} has no number max")
                return float(value)
        raise FiglioError(f"specification {path} has no row {name}")

    return Limits(tuple(corners), bound("load_regulation"), bound("undershoot") * 1e-3,
                  bound("quiescent") * 1e-6)


# ----------------------------------------------------------------------------
# Design file
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Design:
    """The sizing choices the hand model is evaluated for, SI units."""
    pass_gm_id:       float      # 1/V at full load, at the weakest corner
    pass_finger_um:   float
    pass_l_um:        float
    ea_gm_s:          float      # B gm of one input device
    ea_r_ohm:         float      # at G
    ea_c_f:           float      # EA's own capacitance at G
    ea_slew_a:        float      # B times the tail current
    ea_sigma_v:       float      # offset at FB
    fb_c_f:           float      # EA input and wiring at FB
    fast_sigma_v:     float
    fast_swing_v:     float
    cc_f:             float
    rc_ohm:           float
    cf_f:             float      # G to VOUT beside Cc and Rc
    cff_f:            float      # across R1
    c_par_f:          float
    divider_resistor: str
    divider_a:        float      # at the divider's corner of least resistance
    bias_resistor:    str
    bias_a:           float      # at the bias's corner and VIN of most current


TEXT_KEYS = ("divider_resistor", "bias_resistor")
ZERO_KEYS = ("rc_ohm", "ea_c_f", "fb_c_f", "c_par_f", "fast_swing_v", "cf_f", "cff_f")


def read_design(path):
    """A hand-model design file: the Design and the bias cell, a beta
    multiplier from its [bias] table or VREF over a resistor mix from its
    [reference] table. A missing, unknown or garbled value is refused."""
    entries = read_toml(path, "hand-model design")
    cell = entries.pop("bias", None)
    reference = entries.pop("reference", None)
    entries.pop("devices", None)
    fields = [field.name for field in dataclasses.fields(Design)]
    missing = [name for name in fields if name not in entries]
    extra = sorted(set(entries) - set(fields))
    if cell is not None and reference is not None:
        raise FiglioError(f"hand-model design {path}: both bias and reference, where one bias cell is drawn")
    if not isinstance(cell, dict) and not isinstance(reference, dict):
        missing.append("bias or reference")
    if missing or extra:
        raise FiglioError(f"hand-model design {path}: missing {', '.join(missing) or 'nothing'}, "
                          f"unknown {', '.join(extra) or 'nothing'}")
    values = {}
    for name in fields:
        value = entries[name]
        if name in TEXT_KEYS:
            if not isinstance(value, str) or not value:
                raise FiglioError(f"hand-model design {path}: {name} is not a resistor name: {value!r}")
            values[name] = value
            continue
        check = non_negative if name in ZERO_KEYS else positive
        try:
            values[name] = check(name, value)
        except FiglioError as error:
            raise FiglioError(f"hand-model design {path}: {error}") from None
    try:
        sizes = bias.read_cell(cell) if reference is None else bias.read_reference(reference)
    except FiglioError as error:
        raise FiglioError(f"hand-model design {path}: {error}") from None
    return Design(**values), sizes


# devices of the circuit that the hand model does not size
FIXED_DEVICES = ("ME1", "ME2", "ME3", "ME4", "CS", "MS1", "MS2", "MS3", "MS4", "MF1", "MF2",
                 "MFS", "MNF", "MAT", "MA1", "MA2", "MA3", "MA4", "MAO", "CA",
                 "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M11", "MPOFF", "MDIS",
                 "CD", "MDB", "MDC", "MDF", "MDS", "MFN", "MFP", "MFG", "MFQ",
                 "M12", "M13", "M14", "M15", "M16", "M19", "M20", "M21", "M22", "M23", "MTR", "MTB", "CX",
                 "M17", "M17L", "M18", "MRU", "MPU", "MGPD", "MGPDL",
                 "MB1", "MB2", "M24", "M25", "M25L", "MSD", "MSDOFF", "MRD", "MPD", "MGPU", "MGPUL", "MAOFF", "MBOFF",
                 "MVS", "MVD", "MVN", "MVIN", "MVIP", "MVE", "RVD", "RVL", "CVB", "MGH", "MDA", "MDV",
                 "RH", "RT", "RB", "CDT", "CDB", "MVH", "MVA", "MVK", "MVSD",
                 "MCT", "MCA", "MCB", "MCC", "MCD", "MCO", "CCO",
                 "MCIP", "MCIN", "MCJP", "MCJN",
                 "MKP", "MKL", "MKN", "MKW", "MKE",
                 "MLT", "MLA", "MLB", "MLC", "MLD", "MLO", "MLL", "MLS", "MLR", "MLE", "MLV", "MLIP", "MLIN", "MLKP", "MLKN", "CL",
                 "MLG")
FIXED_KEYS    = ("w_um", "l_um", "fingers")
DETECTOR      = ("MVD", "MVN", "RVD", "RVL", "RH", "RT", "RB")
DETECTOR_RESISTOR = "xhigh_po"   # RVD and RVL, drawn by ldo_views as res_xhigh_po
POLY_WIDTH_UM = 1.0
MIM_UNIT_UM   = 30.0      # largest side of one Cc plate
SEGMENT_SQUARES = 100.0   # longest segment of a bias body


def holds_devices(path):
    """Whether a design file has a [devices] table."""
    return "devices" in read_toml(path, "hand-model design")


def read_devices(path):
    """The [devices] table of a design file: the sizes of the devices that
    the hand model takes as given, each checked."""
    table = read_toml(path, "hand-model design").get("devices")
    if not isinstance(table, dict):
        raise FiglioError(f"hand-model design {path}: missing devices")
    missing = [name for name in FIXED_DEVICES if name not in table]
    unknown = sorted(name for name in table if name not in FIXED_DEVICES)
    if missing or unknown:
        raise FiglioError(f"hand-model design {path}: devices missing {', '.join(missing) or 'nothing'}, "
                          f"unknown {', '.join(unknown) or 'nothing'}")
    found = {}
    for name in FIXED_DEVICES:
        entry = table[name]
        if not isinstance(entry, dict) or sorted(entry) != sorted(FIXED_KEYS):
            raise FiglioError(f"hand-model design {path}: devices.{name} must hold {', '.join(FIXED_KEYS)}")
        size = {key: positive(f"devices.{name}.{key}", entry[key]) for key in FIXED_KEYS}
        if size["fingers"] != int(size["fingers"]):
            raise FiglioError(f"hand-model design {path}: devices.{name}.fingers is not a whole number")
        size["fingers"] = int(size["fingers"])
        found[name] = size
    return found


def given_devices(devices, cell):
    """The given devices, with MN1 and MP1 of the bias cell, which the fast
    OTAs' tails and the injectors' limits mirror."""
    return {**devices,
            "MN1": {"w_um": cell.nfet_finger_um, "l_um": cell.nfet_l_um, "fingers": cell.nfet_fingers},
            "MP1": {"w_um": cell.pfet_finger_um, "l_um": cell.pfet_l_um, "fingers": cell.pfet_fingers}}


def sizing_devices(sizing):
    """The given devices of a sizing read by ldo_views.read_sizing."""
    return {name: size for name, size in sizing["devices"].items() if name in FIXED_DEVICES}


def input_pair(cells):
    """Finger width, length and fingers a side of M1/M2, from the cells sizing."""
    try:
        pair = cells["figlio_inpair"]
        return (positive("M1 finger width", pair["w_finger_um"]), positive("M1 length", pair["l_um"]),
                positive("M1 fingers", pair["fingers_per_side"]))
    except (KeyError, TypeError):
        raise FiglioError("the cells sizing has no figlio_inpair with w_finger_um, l_um and fingers_per_side") \
            from None


def device_sizing(kit, design, cell, devices, evaluation, unit_fingers):
    """Every device of figlio_ldo: the given ones, and those the hand model
    sizes (M0 in drawn pass cells, the resistors in squares of a body
    POLY_WIDTH_UM wide, Cc in equal square MiM plates of at most
    MIM_UNIT_UM a side, the beta multiplier)."""
    sizes = {name: dict(size) for name, size in devices.items()}
    shared = evaluation.design
    sizes["M0"] = {"cells": int(round(shared["pass_width_um"] / design.pass_finger_um / unit_fingers))}
    sheet = kit.sheet_resistance(design.divider_resistor, kit.PASSIVES[0], 27.0)
    for name, squares in (("R1", shared["divider_squares_r1"]), ("R2", shared["divider_squares_r2"]),
                          ("RC", design.rc_ohm / sheet)):
        sizes[name] = {"w_um": POLY_WIDTH_UM, "l_um": round(squares * POLY_WIDTH_UM, 2)}
    if isinstance(cell, bias.ReferenceCell):
        for name, squares in (("RBH", shared["bias_rb_squares"]), ("RBX", shared["bias_second_squares"])):
            segments = math.ceil(squares / SEGMENT_SQUARES - 1e-9)
            sizes[name] = {"w_um": POLY_WIDTH_UM, "l_um": round(squares / segments * POLY_WIDTH_UM, 2),
                           "fingers": segments}
    else:
        sizes["RB"] = {"w_um": POLY_WIDTH_UM, "l_um": round(shared["bias_rb_squares"] * POLY_WIDTH_UM, 2)}
    for name, capacitance, key in (("CC", design.cc_f, "units"), ("CF", design.cf_f, "fingers"),
                                   ("CFF", design.cff_f, "fingers")):
        area = positive(f"{name} capacitance", capacitance) / kit.mim_capacitance(1.0)
        units = math.ceil(area / MIM_UNIT_UM ** 2 - 1e-9)
        side = math.sqrt(area / units)
        sizes[name] = {"w_um": round(side, 2), "l_um": round(side, 2), key: units}
    nfet = {"w_um": cell.nfet_finger_um, "l_um": cell.nfet_l_um}
    pfet = {"w_um": cell.pfet_finger_um, "l_um": cell.pfet_l_um}
    sizes["MN1"] = {**nfet, "fingers": cell.nfet_fingers}
    if isinstance(cell, bias.BiasCell):
        sizes["MN2"] = {**nfet, "fingers": cell.k * cell.nfet_fingers}
    sizes["MP1"] = {**pfet, "fingers": cell.pfet_fingers}
    sizes["MP2"] = {**pfet, "fingers": cell.pfet_fingers}
    return sizes


# ----------------------------------------------------------------------------
# One design at every corner
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Figure:
    """One value of one figure, with the corner and case it belongs to."""
    name:   str
    value:  float
    corner: str
    case:   str


# each figure judged by its least or its greatest value over the corners
SENSE = {
    "loop_pm_deg":            min,
    "loop_unity_mhz":         min,
    "loop_gain_db":           min,
    "pass_vsg_full_v":        max,
    "pass_headroom_v":        min,
    "divider_ua":             max,
    "bias_ua":                max,
    "bias_least_ua":          min,
    "quiescent_ua":           max,
    "droop_200ns_mv":         max,
    "droop_closed_form_mv":   max,
    "droop_large_200ns_mv":   max,
    "droop_large_peak_mv":    max,
    "ea_slew_time_ns":        max,
    "deficit_charge_pc":      max,
    "mpu_width_um":           max,
    "m0_per_mpu":             min,
    "m0_per_mpd":             min,
    "ea_sigma_mv":            max,
    "ota_a_sigma_mv":         max,
    "ota_b_sigma_mv":         max,
    "trip_a_mv":              min,
    "trip_b_mv":              min,
    "trip_a_most_mv":         max,
    "trip_b_most_mv":         max,
    "trip_a_needed_mv":       max,
    "trip_b_needed_mv":       max,
    "trip_a_far_vout_mv":     max,
    "trip_b_far_vout_mv":     max,
    "fast_window_mv":         min,
    "m0_idle_ua":             min,
    "fast_ota_ua":            max,
    "ota_a_tail_ua":          min,
    "ota_b_tail_ua":          min,
    "ota_a_charge_fc":        max,
    "ota_b_charge_fc":        max,
    "ota_a_firings":          max,
    "ota_a_delay_ns":         max,
    "ota_b_delay_ns":         max,
    "mgpd_ua":                max,
    "mgpu_ua":                max,
    "mpu_firing_ua":          max,
    "mpd_firing_ua":          max,
    "gate_step_mv":           max,
    "fast_excursion_mv":      max,
    "fast_ripple_mv":         max,
    "droop_enhanced_mv":      max,
    "overshoot_release_mv":   max,
    "release_peak_ns":        max,
    "mpd_release_ua":         max,
    "mpd_following_ua":       max,
    "cycle_margin_mv":        min,
    "vdet_threshold_v":       max,
    "vdet_threshold_least_v": min,
    "vdet_first_stage_v":     max,
    "vdet_falling_v":         min,
    "vin_hold_v":             max,
    "vdet_hold_margin_v":     min,
}


def worst(figures, name):
    """The figure of that name with the least or greatest value, as SENSE
    says. A tie goes to the first corner and case in name order, so the order
    of the corners does not matter."""
    if name not in SENSE:
        raise FiglioError(f"no sense is known for the figure {name}")
    found = [figure for figure in figures if figure.name == name]
    if not found:
        raise FiglioError(f"no value of the figure {name}")
    for figure in found:
        number(f"{name} at {figure.corner} {figure.case}", figure.value)
    ordered = sorted(found, key=lambda figure: (figure.corner, figure.case))
    pick = SENSE[name]
    return pick(ordered, key=lambda figure: figure.value)


@dataclass(frozen=True)
class Evaluation:
    kit:        str
    design:     dict      # values that hold at every corner
    figures:    tuple     # Figure
    details:    dict      # corner -> list of (name, value)


def _tag(vin, load, cap):
    return f"{vin:g}v_{load * 1e3:g}ma_{cap * 1e12:g}pf"


def pass_width(tables, vout_v, design, corners, unit_fingers=1):
    """One M0 for every corner: the widest that gm/ID at full load asks for,
    in whole units of unit_fingers fingers, and the corner that sets it."""
    widths = {}
    for name, *_ in corners:
        widths[name] = size_pass_device(tables[name], vout_v, design.pass_gm_id, design.pass_finger_um,
                                        design.pass_l_um).width_um
    widest = max(sorted(widths), key=widths.get)
    unit = positive("M0 unit", unit_fingers) * design.pass_finger_um
    return math.ceil(widths[widest] / unit - 1e-9) * unit, widest


def evaluate(kit, tables, design, cell, bounds, vins=VINS_V, loads_a=LOADS_A, caps_f=CAPS_F, unit_fingers=1,
             devices=None, pair=None):
    """The hand model of one design at every corner of bounds.

    tables maps each corner name to its gm/ID lookup. M0 (in units of
    unit_fingers fingers, the drawn pass cell), R1/R2 (in squares),
    Rb (in squares) and every other size are chosen once; each corner then
    has its own sheet resistances, bias current and operating points.

    With devices (the given sizes, as read_devices returns them) and pair
    (finger width, length and fingers a side of M1/M2), the transient
    enhancement loop is evaluated too: the trip of each fast OTA against its
    need, refused if below it at any corner, the droop with OTA A's firing,
    OTA B's delay at the slope of FB that OTA A meets, and the fast loop.
    The fast OTAs and their tail reference then draw their current from
    VOUT, through M0.
    """
    if kit.NAME not in VOUT_V:
        raise FiglioError(f"the hand model knows no VOUT for kit {kit.NAME}")
    corners = checked_corners(bounds.corners)
    missing = [name for name, *_ in corners if name not in tables]
    if missing:
        raise FiglioError(f"no gm/ID table for corner {', '.join(missing)}")
    vout = VOUT_V[kit.NAME]
    vin_low = min(positive("VIN", vin) for vin in vins)

    # sizes that hold at every corner
    width, width_corner = pass_width(tables, vout, design, corners, unit_fingers)
    _, sheet = lowest_sheet(kit, design.divider_resistor, corners)
    network = divider(vout, design.divider_a, sheet)
    squares = network.squares_r1 + network.squares_r2
    if isinstance(cell, bias.ReferenceCell):
        rb = bias.reference_size(kit, design.bias_resistor, design.bias_a, cell, tables, corners, vins, VREF_V)
        second = {"bias_second_squares": rb.second_squares}
    else:
        rb = bias.size(kit, design.bias_resistor, design.bias_a, cell, tables, corners, vins)
        second = {}
    bias_at = {(case.corner, case.point.vin_v): case.point for case in rb.cases}
    trip = trip_point(design.fast_sigma_v, design.ea_sigma_v, network.beta, bounds.load_reg_ohm,
                      budget_v=TRIP_BUDGET_V[kit.NAME], undershoot_v=bounds.undershoot_v,
                      swing_v=design.fast_swing_v)
    shared = {
        "pass_width_um":            width,
        "pass_fingers":             round(width / design.pass_finger_um),
        "pass_sized_at":            width_corner,
        "divider_squares_r1":       network.squares_r1,
        "divider_squares_r2":       network.squares_r2,
        "bias_rb_squares":          rb.squares,
        **second,
        "bias_spread":              rb.spread,
        "bias_worst_at":            rb.worst.corner,
        "bias_least_at":            rb.least.corner,
        "trip_mv":                  trip.trip_v * 1e3,
        "trip_sigma_mv":            trip.sigma_v * 1e3,
        "trip_drop_mv":             trip.drop_v * 1e3,
        "trip_latest_vout_mv":      trip.latest_vout_v * 1e3,
        "trip_budget_mv":           trip.budget_v * 1e3,
        "trip_budget_margin_sigma": trip.margin_sigma,
        "trip_budget_met":          trip.met,
        "quiescent_target_ua":      QUIESCENT_TARGET_A * 1e6,
        "letter_m0_per_mpu":        LETTER_M0_PER_MPU,
    }

    figures, details = [], {}
    for name, process, temp, res in corners:
        table = tables[name]
        lines = details.setdefault(name, [])

        def add(figure, value, case="", show=True):
            figures.append(Figure(figure, float(value), name, case))
            if show:
                lines.append((f"{figure}_{case}" if case else figure, value))

        r1 = network.squares_r1 * kit.sheet_resistance(design.divider_resistor, res, temp)
        r2 = network.squares_r2 * kit.sheet_resistance(design.divider_resistor, res, temp)
        bleed = vout / (r1 + r2)
        lines += [("divider_r1_kohm", r1 * 1e-3), ("divider_r2_kohm", r2 * 1e-3)]
        add("divider_ua", bleed * 1e6)

        # the VIN detector's threshold, which must stay below the least VIN
        # at the slowest corner and above the VIN at which the bias and the
        # EA can hold FB
        if devices is not None and all(name in devices for name in DETECTOR):
            first_v = vdet.threshold(table, devices, kit.sheet_resistance(DETECTOR_RESISTOR, res, temp))
            rising_v, falling_v = vdet.release(first_v, vdet.comparator(devices, VREF_V))
            add("vdet_first_stage_v", first_v)
            add("vdet_threshold_v", rising_v)
            add("vdet_threshold_least_v", rising_v, show=False)
            add("vdet_falling_v", falling_v)
            if pair is not None:
                hold_v = vdet.hold_voltage(table, devices, pair, bias_at[name, vin_low].rb_a, VREF_V, vout)
                add("vin_hold_v", hold_v)
                add("vdet_hold_margin_v", falling_v - hold_v)
                vdet.check_window(rising_v, falling_v, hold_v, vin_low, name)

        base = Loop(ea_gm_s=design.ea_gm_s, ea_r_ohm=design.ea_r_ohm, ea_c_f=design.ea_c_f,
                    pass_c_gate_f=0.0, r1_ohm=r1, r2_ohm=r2, c_par_f=design.c_par_f, cc_f=design.cc_f,
                    rc_ohm=design.rc_ohm, c_fb_f=design.fb_c_f, cf_f=design.cf_f, cff_f=design.cff_f)
        for vin in vins:
            vsd, vsg_max = vin - vout, vin - GATE_FLOOR_V

            # bias at this VIN, and M0's current at no load: the divider, and
            # the fast OTAs with their tail reference, which run from VOUT
            here = bias_at[name, vin]
            drawn = None if devices is None else fast.drawn_current(devices, here.mn1_a)
            idle_a = bleed + (drawn or 0.0)
            add("m0_idle_ua", idle_a * 1e6, f"{vin:g}v")

            points = {}
            for load in loads_a:
                point = pass_point(table, width, load + idle_a, design.pass_finger_um, design.pass_l_um,
                                   vsd, vsg_max)
                points[load] = (point.gm_s, point.gds_s, point.c_gate_f, point.c_gd_f)
                if load == max(loads_a):
                    full = point
            add("pass_vsg_full_v", full.vsg_v, f"{vin:g}v")
            add("pass_headroom_v", vsg_max - full.vsg_v, f"{vin:g}v")
            for case in cases(base, points, loads_a, caps_f):
                tag = _tag(vin, case.load_a, case.c_load_f)
                closed = case.two_pole
                add("loop_pm_deg", case.exact.phase_margin_deg, tag)
                add("loop_unity_mhz", case.exact.unity_hz * 1e-6, tag)
                add("loop_gain_db", 20 * math.log10(case.exact.dc_gain), tag, show=False)
                lines += [(f"loop_poles_hz_{tag}", format_roots(case.poles)),
                          (f"loop_zeros_hz_{tag}", format_roots(case.zeros)),
                          (f"two_pole_pm_deg_{tag}", closed.phase_margin_deg if closed.valid
                           else f"{closed.phase_margin_deg:.4g} invalid: {closed.why}")]

            # bias and quiescent current at this VIN
            add("bias_ua", here.rb_a * 1e6, f"{vin:g}v")
            add("bias_least_ua", here.rb_a * 1e6, f"{vin:g}v", show=False)
            add("quiescent_ua", quiescent(here.rb_a / design.bias_a, bleed, drawn) * 1e6, f"{vin:g}v")
            for stage, share in SPLIT_A.items():
                if stage in MIRRORED:
                    lines.append((f"current_{stage.replace(' ', '_')}_ua_{vin:g}v", share * here.rb_a / design.bias_a * 1e6))

            # the transient enhancement loop
            enhance = None
            if devices is not None:
                add("fast_ota_ua", drawn * 1e6, f"{vin:g}v")
                enhance = _enhancement(kit, table, devices, pair, design, network, bounds, here, vin, vout, res,
                                       width, f"{name} {vin:g} V", add, f"{vin:g}v")

            # droop over the first 200 ns of the 1 us edge, with the OTAs' gates on FB
            reached = LOAD_A * WINDOW_S / EDGE_S
            late = pass_point(table, width, reached + idle_a, design.pass_finger_um, design.pass_l_um,
                              vsd, vsg_max)
            curve = PassCurve(table, width, design.pass_finger_um, design.pass_l_um, vsd, vsg_max)
            on_fb = 0.0 if enhance is None else enhance.c_fb_f
            for cap in caps_f:
                tag = f"{vin:g}v_{cap * 1e12:g}pf"
                loop = replace(base, pass_gm_s=late.gm_s, pass_gds_s=late.gds_s, pass_c_gate_f=late.c_gate_f,
                               pass_c_gd_f=late.c_gd_f, load_a=reached, c_load_f=cap)
                add("droop_200ns_mv", ramp_droop(loop, LOAD_A, EDGE_S, WINDOW_S).end_v * 1e3, tag)
                loop = replace(loop, c_fb_f=loop.c_fb_f + on_fb)
                large = large_droop(curve, loop, vin, vout, design.ea_slew_a, sink_a=idle_a - bleed)
                add("droop_large_200ns_mv", large.window_v * 1e3, tag)
                add("droop_large_peak_mv", large.peak_v * 1e3, tag)
                c_gate = design.ea_c_f + late.c_gate_f - late.c_gd_f
                fast_s = fast_path(late.gm_s, design.cc_f + design.cf_f + late.c_gd_f, c_gate)
                closed = droop(exact(loop).unity_hz, fast_s, design.c_par_f + cap)
                add("droop_closed_form_mv", closed.end_v * 1e3, tag)
                if enhance is not None:
                    helped = large_droop(curve, loop, vin, vout, design.ea_slew_a, enhance=enhance.firing,
                                         sink_a=idle_a - bleed)
                    if not math.isfinite(helped.delay_s):
                        raise FiglioError(f"OTA A never fires in the droop at {name} {vin:g} V and "
                                          f"{cap * 1e12:g} pF")
                    add("droop_enhanced_mv", helped.early_v * 1e3, tag)
                    add("ota_a_delay_ns", helped.delay_s * 1e9, tag)
                    add("ota_a_firings", helped.firings, tag, show=False)
                    delay_b = fast.ramp_delay(enhance.ota_b, helped.crossing_fb_rate_v_per_s)
                    add("ota_b_delay_ns", delay_b * 1e9, tag)
                    reaction_a = fast.ramp_delay(replace(enhance.firing.ota, coupling_f=0.0),
                                                 helped.crossing_fb_rate_v_per_s)
                    _fast_loops(table, design, curve, width, idle_a, vsd, vsg_max, enhance, cap, reaction_a,
                                delay_b, add, tag)

                    # release of the load, with OTA B's delay at the slope of FB it meets
                    def reaction_b(rate, ota=enhance.ota_b):
                        return fast.ramp_delay(ota, rate, never=True)

                    freed = fast.release(curve, loop, vin, vout, design.ea_slew_a, LOAD_A, EDGE_S,
                                         enhance.ota_b.trip_v, reaction_b, enhance.gpu_a, enhance.pd_a,
                                         enhance.follow, sink_a=idle_a - bleed)
                    add("overshoot_release_mv", freed.peak_v * 1e3, tag)
                    add("release_peak_ns", freed.peak_s * 1e9, tag)
                    add("release_crossing_ns", freed.crossing_s * 1e9, tag)
                    add("release_firing_ns", freed.firing_s * 1e9, tag)
                    add("mpd_release_ua", freed.sink_a * 1e6, tag)

            # injector MPU from the charge the EA leaves in the 1 us edge
            if vin == vin_low:
                idle = pass_point(table, width, idle_a, design.pass_finger_um, design.pass_l_um, vsd, vsg_max)
                slew = slew_time(full.vsg_v - idle.vsg_v, design.ea_c_f + full.c_gate_f, design.cc_f,
                                 design.ea_slew_a)
                unity = min(figure.value for figure in figures
                            if figure.name == "loop_unity_mhz" and figure.corner == name) * 1e6
                charge = deficit_charge(LOAD_A, EDGE_S, 1 / (2 * math.pi * unity), slew)
                density = table_point(table, "pfet", design.pass_finger_um, design.pass_l_um, vin,
                                      vsd)["id_w_ua_per_um"]
                mpu = injector(charge, EDGE_S, width, density)
                tag = f"{vin:g}v"
                add("ea_slew_time_ns", slew * 1e9, tag)
                add("deficit_charge_pc", charge * 1e12, tag)
                add("mpu_width_um", mpu.width_um, tag)
                add("m0_per_mpu", mpu.m0_per_mpu, tag)
                sink = table_point(table, "nfet", design.pass_finger_um, design.pass_l_um, vin,
                                   vout)["id_w_ua_per_um"]
                add("m0_per_mpd", injector(charge, EDGE_S, width, sink).m0_per_mpu, tag)

    return Evaluation(kit.NAME, shared, tuple(figures), details)


def _width(size):
    return size["w_um"] * size["fingers"]


@dataclass(frozen=True)
class Enhancement:
    """The enhancement loop at one corner and VIN, for the droop and the fast loop."""
    firing:    object      # fast.Firing of OTA A's path
    ota_b:     object      # fast.Comparator of OTA B
    c_fb_f:    float       # the OTAs' gates on FB
    window_v:  float       # between the two trips, at VOUT
    gpu_a:     float
    pd_a:      float
    follow:    float       # MSD's share of M0's current in MPD's
    pd_most_a: float       # MPD's current with M25 passing its most


def _enhancement(kit, table, devices, pair, design, network, bounds, here, vin, vout, res, m0_width, where, add,
                 tag):
    """Trips, offsets and firing currents at one corner and VIN, each OTA's
    trip checked against its need."""
    beta = network.beta
    ea = fast.ea_sigma(kit, table, devices, pair, here.rb_a)
    add("ea_sigma_mv", ea * 1e3, tag)
    coupling = kit.mim_capacitance(fast._area("CX", devices["CX"]), res)
    trips, otas = {}, {}
    for label, names, driven, couple in (("a", fast.OTA_A, fast.DRIVEN_A, coupling),
                                         ("b", fast.OTA_B, fast.DRIVEN_B, 0.0)):
        tail = fast.tail_current(devices, names, here.mn1_a)
        ota = fast.comparator(table, devices, names, driven, tail, vin, vout, VREF_V, couple)
        sigma = fast.ota_sigma(kit, ota.balance, devices, names)
        found = fast.trip(ota.trip_v, fast.Offsets(ea, sigma), beta, bounds.load_reg_ohm, LOAD_A)
        fast.check_trip(found, f"OTA {label.upper()}", where)
        trips[label], otas[label] = found, ota
        add(f"ota_{label}_tail_ua", tail * 1e6, tag)
        add(f"ota_{label}_sigma_mv", sigma * 1e3, tag)
        add(f"trip_{label}_mv", ota.trip_v * 1e3, tag)
        add(f"trip_{label}_most_mv", ota.trip_v * 1e3, tag, show=False)
        add(f"trip_{label}_needed_mv", found.needed_v * 1e3, tag)
        add(f"trip_{label}_far_vout_mv", found.far_v / beta * 1e3, tag)
        add(f"ota_{label}_charge_fc", ota.charge_c * 1e15, tag)
    window = (trips["a"].trip_v + trips["b"].trip_v) / beta
    add("fast_window_mv", window * 1e3, tag)

    # firing currents: MGPDL from the table at NB, the rest as width ratios
    per_n = here.mn1_a / _width(devices["MN1"])
    per_p = here.rb_a / _width(devices["MP1"])
    gpd = fast.limit_current(table, devices, "MGPDL", here.n1_v)
    gpu = per_p * _width(devices["MGPUL"])
    pu = per_n * _width(devices["M17L"]) * _width(devices["MPU"]) / _width(devices["MRU"])
    pd = per_p * _width(devices["M25L"]) * _width(devices["MPD"]) / _width(devices["MRD"])
    for figure, value in (("mgpd_ua", gpd), ("mgpu_ua", gpu), ("mpu_firing_ua", pu), ("mpd_firing_ua", pd)):
        add(figure, value * 1e6, tag)
    follow = fast.follow_share(devices, m0_width)
    add("mpd_follow_share", follow, tag, show=False)
    most = fast.switch_current(table, devices, "M25", vin) * _width(devices["MPD"]) / _width(devices["MRD"])
    add("mpd_most_ua", most * 1e6, tag)
    return Enhancement(fast.firing(table, devices, otas["a"], gpd, pu, vin, vout), otas["b"],
                       fast.fb_gates(table, devices, otas["a"].balance, otas["b"].balance), window, gpu, pd, follow,
                       most)


def _fast_loops(table, design, curve, m0_width, idle_a, vsd, vsg_max, enhance, cap, delay_a, delay_b, add, tag):
    """One firing of each fast path at no load and at full load, against the
    window between the trips, each OTA reacting in its delay at the droop's
    slope of FB, M0 answering at its gm. The cycle check takes M0's answers
    from its curve, and MPD's firing current following M0's through MSD up
    to what M25 passes; its margin is negative where each path carries VOUT
    past the other's trip. It is printed, not enforced: at no load and 0 pF
    the check finds cycles that load_step does not show."""
    for load in (0.0, LOAD_A):
        point = pass_point(table, m0_width, load + idle_a, design.pass_finger_um, design.pass_l_um, vsd, vsg_max)
        c_gate = design.ea_c_f + point.c_gate_f + design.cf_f
        g_fast = point.gm_s * (design.cf_f + point.c_gd_f) / c_gate
        case = f"{tag.split('_')[0]}_{load * 1e3:g}ma_{cap * 1e12:g}pf"
        c_out = cap + design.c_par_f

        def linear(step, gm=point.gm_s):
            return gm * step

        paths = [fast.fast_loop(delay_a, enhance.firing.gate_a, c_gate, linear, g_fast, enhance.firing.inject_a,
                                c_out, enhance.window_v),
                 fast.fast_loop(delay_b, enhance.gpu_a, c_gate, linear, g_fast, enhance.pd_a, c_out,
                                enhance.window_v)]
        add("gate_step_mv", max(path.gate_step_v for path in paths) * 1e3, case)
        add("fast_excursion_mv", max(path.excursion_v for path in paths) * 1e3, case)
        add("fast_ripple_mv", max(0.0 if path.inside else path.excursion_v for path in paths) * 1e3, case)
        turns = fast.cycle(delay_a, delay_b, enhance.firing.gate_a, enhance.gpu_a, c_gate, curve, vsd, g_fast,
                           enhance.firing.inject_a, enhance.pd_a, enhance.follow, enhance.pd_most_a,
                           point.current_a, c_out, enhance.window_v)
        add("mpd_following_ua", turns.down.inject_a * 1e6, case)
        add("cycle_margin_mv", -min(turns.past_a_v, turns.past_b_v) * 1e3, case)


def _format(value):
    if isinstance(value, bool):
        return "yes" if value else "no"
    if isinstance(value, str):
        return value
    return f"{value:.4g}"


def report(evaluation, corner=None):
    """Lines 'name = value': the sizes that hold at every corner, then each
    figure's worst value with its corner and case ('name_at'); with a corner,
    every figure of that corner instead of the worst values."""
    lines = [("kit", evaluation.kit)] + list(evaluation.design.items())
    if corner is not None:
        if corner not in evaluation.details:
            raise FiglioError(f"corner {corner} is not in the specification")
        lines += [("corner", corner)] + evaluation.details[corner]
    else:
        for name in SENSE:
            if any(figure.name == name for figure in evaluation.figures):
                pick = worst(evaluation.figures, name)
                lines += [(name, pick.value), (f"{name}_at", f"{pick.corner} {pick.case}".strip())]
    return [f"{name} = {_format(value)}" for name, value in lines]
