# ============================================================================
# design/ldo.py   Hand model of figlio_ldo
# ============================================================================

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from figlio import FiglioError, read_toml
from figlio.design.cells import read_spec
from figlio.design.loop import Loop, cases, feedback_factor, worst_case
from figlio.design.ota import non_negative, number, positive

VREF_V            = 0.9
VIN_MIN_V         = 2.7
LOAD_A            = 10e-3
EDGE_S            = 1e-6
WINDOW_S          = 200e-9
VOUT_V            = {"sky130": 1.8, "sg13g2": 1.2}
TRIP_BUDGET_V     = {"sky130": 10e-3, "sg13g2": 15e-3}
LETTER_M0_PER_MPU = 60.0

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
MIRRORED = ("error amplifier", "fast OTAs", "bias", "enable")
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


def mu_cox_from_point(point, l_um):
    """Square-law mobility times oxide capacitance (A/V^2) of a table point in
    strong inversion, (L / 2) (ID/W) (gm/ID)^2; uA/um is A/m."""
    length = positive("gate length", l_um) * 1e-6
    return length / 2 * point["id_w_ua_per_um"] * point["gm_id"] ** 2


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
    """Width of M0 (um), in fingers finger_um wide, that carries current_a (A)
    at gm/ID gm_id (1/V) with VIN at its lowest, and its operating point there.
    The VSG it needs must fit between VIN and the lowest gate voltage the EA
    reaches."""
    vin, vout = positive("VIN", vin_v), positive("VOUT", vout_v)
    if vout >= vin:
        raise FiglioError(f"VOUT {vout:g} V leaves no drop across M0 at VIN {vin:g} V")
    vsd = vin - vout
    finger = positive("M0 finger width", finger_um)
    width = table_width(table, "pfet", positive("M0 current", current_a), positive("M0 gm/ID", gm_id),
                        finger, positive("M0 length", l_um), vsd)
    return pass_point(table, width, current_a, finger, l_um, vsd,
                      vin - non_negative("gate floor", gate_floor_v))


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def _corners(corners):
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
              for corner in _corners(corners)}
    least = min(sheets, key=sheets.get)
    return least, sheets[least]


# ----------------------------------------------------------------------------
# Bias: beta multiplier with source resistor Rb
# ----------------------------------------------------------------------------

def beta_multiplier_current(mu_cox_a_per_v2, w_over_l, rb_ohm, k):
    """Current (A) of the self-biased beta multiplier with Rb in the source of
    the device K times wider, both in strong inversion:
    I = 2 / (mu Cox (W/L) Rb^2) (1 - 1/sqrt(K))^2.

    The bias follows "Integrated 0.35-um CMOS Control Circuits for
    High-Performance Voltage Mode DC-DC Boost Converter", section 2.1, whose
    bias circuit sets the transconductance by Rb and the device sizes alone;
    here gm = 2 (1 - 1/sqrt(K)) / Rb of the narrower device.
    """
    beta = positive("mu Cox", mu_cox_a_per_v2) * positive("W/L", w_over_l)
    rb   = positive("Rb", rb_ohm)
    k    = number("K", k)
    if k <= 1:
        raise FiglioError(f"a beta multiplier needs K above 1, not {k:g}")
    return 2 / (beta * rb ** 2) * (1 - 1 / math.sqrt(k)) ** 2


@dataclass(frozen=True)
class BiasCorner:
    name:      str
    process:   str
    temp_c:    float
    res:       str
    rb_ohm:    float
    current_a: float


@dataclass(frozen=True)
class Bias:
    resistor: str
    squares:  float
    corners:  tuple
    worst:    BiasCorner      # most current
    least:    BiasCorner


def bias_corners(kit, resistor_name, squares, w_over_l, k, mu_cox_by_corner, corners):
    """Bias current at each corner from Rb = squares x the kit's sheet resistance
    at the corner's passive corner and temperature, and mu Cox (A/V^2) per corner name."""
    squares = positive("Rb squares", squares)
    rows = []
    for name, process, temp, res in _corners(corners):
        if name not in mu_cox_by_corner:
            raise FiglioError(f"no mu Cox for corner {name}")
        rb = squares * kit.sheet_resistance(resistor_name, res, temp)
        current = beta_multiplier_current(mu_cox_by_corner[name], w_over_l, rb, k)
        rows.append(BiasCorner(name, process, temp, res, rb, current))
    return Bias(resistor_name, squares, tuple(rows),
                max(rows, key=lambda row: row.current_a), min(rows, key=lambda row: row.current_a))


def size_bias(kit, resistor_name, target_a, w_over_l, k, mu_cox_by_corner, corners):
    """Rb in squares that puts the bias at target_a (A) at its corner of most
    current. Every corner scales as 1/squares^2, so that corner does not move."""
    target = positive("bias target", target_a)
    unit = bias_corners(kit, resistor_name, 1.0, w_over_l, k, mu_cox_by_corner, corners)
    squares = math.sqrt(unit.worst.current_a / target)
    return bias_corners(kit, resistor_name, squares, w_over_l, k, mu_cox_by_corner, corners)


def quiescent(bias_ratio, divider_a, split_a=SPLIT_A):
    """Current (A) from VIN with no load. Every stage of the split but the
    divider mirrors the bias, so it draws bias_ratio of its worst-corner share;
    the divider draws its own current and the margin draws nothing."""
    ratio = non_negative("bias ratio", bias_ratio)
    return sum(split_a[stage] for stage in MIRRORED) * ratio + non_negative("divider current", divider_a)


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
# Droop at 0 pF
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Droop:
    times_s:    np.ndarray
    droop_v:    np.ndarray
    end_v:      float      # at the end of the window
    open_end_v: float      # C_out alone, before the loop responds
    settled_v:  float      # ramp error once the loop has responded


def droop(unity_hz, nondominant_hz, c_out_f, step_a=LOAD_A, edge_s=EDGE_S, window_s=WINDOW_S,
          points=201):
    """VOUT droop (V) during the first window_s of a load ramp of step_a in edge_s.

    The loop gain is taken as wu / (s (1 + s/wp2)), the dominant pole as an
    integrator, and the load current enters at VOUT. The non-dominant pole
    wp2 = gm_eff / C_out belongs to the Miller path, by which G follows VOUT
    through Cc, so the regulator's admittance is gm_eff (1 + wu/s) in parallel
    with C_out (F). The droop of the ramp S/s^2 is
    S / (C_out s (s^2 + wp2 s + wp2 wu)), which starts as S t^2 / (2 C_out),
    the capacitor alone, and settles at S / (C_out wp2 wu) once the loop has
    responded. The model is linear: gm_eff is taken at one operating point.
    """
    wu = 2 * math.pi * positive("unity-gain frequency", unity_hz)
    wp = 2 * math.pi * positive("non-dominant pole", nondominant_hz)
    c = positive("C_out", c_out_f)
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
# Report
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Design:
    """The sizing choices the hand model is evaluated for, SI units."""
    pass_gm_id:       float      # 1/V at full load
    pass_finger_um:   float
    pass_l_um:        float
    ea_gm_s:          float      # B gm of one input device
    ea_r_ohm:         float      # at G
    ea_c_f:           float      # EA's own capacitance at G
    ea_slew_a:        float      # B times the tail current
    ea_sigma_v:       float      # offset at FB
    fast_sigma_v:     float
    fast_swing_v:     float
    cc_f:             float
    rc_ohm:           float
    c_par_f:          float
    divider_resistor: str
    divider_a:        float      # at the divider's corner of least resistance
    bias_resistor:    str
    bias_w_over_l:    float
    bias_k:           float
    bias_a:           float      # at the bias's corner of most current


BIAS_DEVICE_KEYS = ("w_um", "l_um", "vgs_v")


def read_design(path):
    """A hand-model design file: the Design and the bias device's bias point,
    at which its mu Cox is read from the tables."""
    entries = read_toml(path, "hand-model design")
    device = entries.pop("bias_device", None)
    fields = {field.name for field in dataclasses.fields(Design)}
    missing = sorted(fields - set(entries))
    extra = sorted(set(entries) - fields)
    if not isinstance(device, dict):
        missing.append("bias_device")
    else:
        missing += [f"bias_device.{key}" for key in BIAS_DEVICE_KEYS if key not in device]
        extra += [f"bias_device.{key}" for key in sorted(device) if key not in BIAS_DEVICE_KEYS]
    if missing or extra:
        raise FiglioError(f"hand-model design {path}: missing {', '.join(missing) or 'nothing'}, "
                          f"unknown {', '.join(extra) or 'nothing'}")
    for key in BIAS_DEVICE_KEYS:
        positive(f"bias_device.{key}", device[key])
    return Design(**entries), device


def _format(value):
    if isinstance(value, bool):
        return "yes" if value else "no"
    if isinstance(value, str):
        return value
    return f"{value:.4g}"


def report(kit, table, corner, design, bounds, mu_cox_by_corner):
    """The hand model of one kit at one corner as lines 'name = value'.

    table is the gm/ID lookup of that corner, from which M0 is sized; bounds
    comes from limits();
    mu_cox_by_corner gives the bias devices' mu Cox (A/V^2) at every corner.
    """
    if kit.NAME not in VOUT_V:
        raise FiglioError(f"the hand model knows no VOUT for kit {kit.NAME}")
    found = {row[0]: row for row in bounds.corners}
    if corner not in found:
        raise FiglioError(f"corner {corner} is not in the specification")
    _, _, temp, res = found[corner]
    vout = VOUT_V[kit.NAME]
    lines = [("kit", kit.NAME), ("corner", corner)]

    # pass device at full load
    m0 = size_pass_device(table, vout, design.pass_gm_id, design.pass_finger_um, design.pass_l_um)
    vsg_max = VIN_MIN_V - GATE_FLOOR_V
    lines += [("pass_width_um", m0.width_um), ("pass_vsg_v", m0.vsg_v),
              ("pass_gm_ms", m0.gm_s * 1e3), ("pass_gds_ms", m0.gds_s * 1e3),
              ("pass_cgg_pf", m0.c_gate_f * 1e12), ("pass_cgd_pf", m0.c_gd_f * 1e12)]

    # divider, sized where its resistance is least
    _, sheet = lowest_sheet(kit, design.divider_resistor, bounds.corners)
    network = divider(vout, design.divider_a, sheet)
    squares = network.squares_r1 + network.squares_r2
    bleed_a = divider_current(kit, design.divider_resistor, squares, vout, res, temp)
    lines += [("divider_r1_kohm", network.r1_ohm * 1e-3), ("divider_r2_kohm", network.r2_ohm * 1e-3),
              ("divider_squares_r1", network.squares_r1), ("divider_squares_r2", network.squares_r2),
              ("divider_ua", bleed_a * 1e6)]

    # loop gain at the four cases
    idle = pass_point(table, m0.width_um, bleed_a, m0.finger_um, m0.l_um, m0.vsd_v, vsg_max)
    full = pass_point(table, m0.width_um, LOAD_A + bleed_a, m0.finger_um, m0.l_um, m0.vsd_v, vsg_max)
    base = Loop(ea_gm_s=design.ea_gm_s, ea_r_ohm=design.ea_r_ohm, ea_c_f=design.ea_c_f,
                pass_c_gate_f=m0.c_gate_f, vout_v=vout, r1_ohm=network.r1_ohm, r2_ohm=network.r2_ohm,
                c_par_f=design.c_par_f, cc_f=design.cc_f, rc_ohm=design.rc_ohm)
    found_cases = cases(base, {0.0: (idle.gm_s, idle.gds_s), LOAD_A: (full.gm_s, full.gds_s)})
    for case in found_cases:
        tag = f"{case.load_a * 1e3:g}ma_{case.c_load_f * 1e12:g}pf"
        lines += [(f"loop_pm_deg_{tag}", case.exact.phase_margin_deg),
                  (f"loop_unity_mhz_{tag}", case.exact.unity_hz * 1e-6),
                  (f"two_pole_pm_deg_{tag}", case.two_pole.phase_margin_deg),
                  (f"two_pole_p2_mhz_{tag}", case.two_pole.nondominant_hz * 1e-6),
                  (f"two_pole_zero_mhz_{tag}", case.two_pole.zero_hz * 1e-6),
                  (f"two_pole_zero_lhp_{tag}", case.two_pole.zero_lhp)]
    worst = worst_case(found_cases)
    lines.append(("loop_worst_case", f"{worst.load_a * 1e3:g}ma_{worst.c_load_f * 1e12:g}pf"))

    # bias and quiescent current
    bias = size_bias(kit, design.bias_resistor, design.bias_a, design.bias_w_over_l, design.bias_k,
                     mu_cox_by_corner, bounds.corners)
    here = next(row for row in bias.corners if row.name == corner)
    worst_bleed_a = max(divider_current(kit, design.divider_resistor, squares, vout, c[3], c[2])
                    for c in bounds.corners)
    lines += [("bias_rb_kohm", here.rb_ohm * 1e-3), ("bias_ua", here.current_a * 1e6),
              ("bias_worst_corner", bias.worst.name), ("bias_least_corner", bias.least.name),
              ("quiescent_ua", quiescent(here.current_a / bias.worst.current_a, bleed_a) * 1e6),
              ("quiescent_worst_ua", quiescent(1.0, worst_bleed_a) * 1e6),
              ("quiescent_target_ua", QUIESCENT_TARGET_A * 1e6)]

    # trip points of the fast OTAs
    trip = trip_point(design.fast_sigma_v, design.ea_sigma_v, network.beta, bounds.load_reg_ohm,
                      budget_v=TRIP_BUDGET_V[kit.NAME], undershoot_v=bounds.undershoot_v,
                      swing_v=design.fast_swing_v)
    lines += [("trip_mv", trip.trip_v * 1e3), ("trip_sigma_mv", trip.sigma_v * 1e3),
              ("trip_drop_mv", trip.drop_v * 1e3), ("trip_latest_vout_mv", trip.latest_vout_v * 1e3),
              ("trip_budget_mv", trip.budget_v * 1e3), ("trip_budget_margin_sigma", trip.margin_sigma),
              ("trip_budget_met", trip.met)]

    # droop at 0 pF, with M0 at no load and at the load the window ends on
    start = next(case for case in found_cases if case.load_a == 0 and case.c_load_f == 0)
    reached = LOAD_A * WINDOW_S / EDGE_S
    late = pass_point(table, m0.width_um, reached + bleed_a, m0.finger_um, m0.l_um, m0.vsd_v, vsg_max)
    end, = cases(base, {reached: (late.gm_s, late.gds_s)}, loads_a=(reached,), caps_f=(0.0,))
    sag = droop(end.exact.unity_hz, end.two_pole.nondominant_hz, design.c_par_f)
    sag_idle = droop(start.exact.unity_hz, start.two_pole.nondominant_hz, design.c_par_f)
    slew = slew_time(full.vsg_v - idle.vsg_v, design.ea_c_f + m0.c_gate_f, design.cc_f, design.ea_slew_a)
    delay = 1 / (2 * math.pi * start.exact.unity_hz)
    charge = deficit_charge(LOAD_A, EDGE_S, delay, slew)
    density = table_point(table, "pfet", m0.finger_um, m0.l_um, VIN_MIN_V, m0.vsd_v)["id_w_ua_per_um"]
    mpu = injector(charge, EDGE_S, m0.width_um, density)
    lines += [("droop_200ns_mv", sag.end_v * 1e3), ("droop_idle_200ns_mv", sag_idle.end_v * 1e3),
              ("droop_open_200ns_mv", sag.open_end_v * 1e3), ("droop_settled_mv", sag.settled_v * 1e3),
              ("ea_slew_time_ns", slew * 1e9),
              ("deficit_charge_pc", mpu.charge_c * 1e12), ("mpu_ma", mpu.current_a * 1e3),
              ("mpu_width_um", mpu.width_um), ("m0_per_mpu", mpu.m0_per_mpu),
              ("letter_m0_per_mpu", mpu.letter_m0_per_mpu)]

    return [f"{name} = {_format(value)}" for name, value in lines]
