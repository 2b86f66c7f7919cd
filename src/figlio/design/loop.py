# ============================================================================
# design/loop.py   Loop gain of figlio_ldo broken at VSNS
# ============================================================================

import cmath
import math
from dataclasses import dataclass, replace

import numpy as np
from numpy.polynomial import Polynomial
from scipy.optimize import brentq
from scipy.signal import lsim

from figlio import FiglioError
from figlio.design.ota import non_negative, number, positive

# frequency grid of the exact evaluation
F_START    = 1e-3
F_STOP     = 1e12
PER_DECADE = 50

# the closed form holds while the second pole lies this far above unity gain
SPREAD = 2.0

# a pair of roots counts as complex above this ratio of imaginary to real part
COMPLEX_TOL = 1e-6

# the four cases of the ac bench's extremes
LOADS_A = (0.0, 10e-3)
CAPS_F  = (0.0, 100e-12)

TWO_PI = 2 * math.pi


# ----------------------------------------------------------------------------
# Small-signal circuit
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Loop:
    """figlio_ldo in small signal, SI units throughout.

    VSNS drives FB through R1 over R2, with C_fb at FB. The EA turns FB into a
    current gm into G, where it sees ea_r_ohm and ea_c_f. M0 has its gate
    capacitance Cgg, of which Cgd runs from G to VOUT and the rest to VIN,
    and draws pass_gm_s * v(G) out of VOUT. VOUT carries M0's output
    conductance, the divider R1 + R2, C_L, the parasitic C_out and M0's own
    drain capacitance. Cc in series with Rc joins G and VOUT, and C_f beside
    them; C_ff runs across R1 from VSNS to FB. The load is a current sink,
    which adds no conductance; load_a only names the case.
    """
    ea_gm_s:       float
    ea_r_ohm:      float
    ea_c_f:        float
    pass_c_gate_f: float
    r1_ohm:        float
    r2_ohm:        float
    c_par_f:       float
    cc_f:          float
    rc_ohm:        float
    pass_c_gd_f:   float = 0.0
    pass_c_db_f:   float = 0.0
    c_fb_f:        float = 0.0
    pass_gm_s:     float = 0.0
    pass_gds_s:    float = 0.0
    load_a:        float = 0.0
    c_load_f:      float = 0.0
    cf_f:          float = 0.0
    cff_f:         float = 0.0


def feedback_factor(r1_ohm, r2_ohm):
    r1 = non_negative("R1", r1_ohm)
    r2 = positive("R2", r2_ohm)
    return r2 / (r1 + r2)


def _lumped(loop):
    """Conductance and capacitance at G and VOUT, and the branches between them."""
    r1 = non_negative("R1", loop.r1_ohm)
    r2 = positive("R2", loop.r2_ohm)
    non_negative("load current", loop.load_a)
    c_gate = non_negative("M0 gate capacitance", loop.pass_c_gate_f)
    c_gd = non_negative("M0 gate-drain capacitance", loop.pass_c_gd_f)
    if c_gd > c_gate:
        raise FiglioError(f"M0 gate-drain capacitance {c_gd:.4g} F exceeds its gate capacitance {c_gate:.4g} F")
    return {
        "beta": feedback_factor(r1, r2),
        "r1":   r1,
        "r_fb": r1 * r2 / (r1 + r2),
        "cff":  non_negative("C_ff", loop.cff_f),
        "c_fb": non_negative("capacitance at FB", loop.c_fb_f),
        "gm":   positive("EA transconductance", loop.ea_gm_s),
        "g_g":  1 / positive("EA output resistance", loop.ea_r_ohm),
        "c_g":  non_negative("EA capacitance at G", loop.ea_c_f) + c_gate - c_gd,
        "c_gd": c_gd + non_negative("C_f", loop.cf_f),
        "gm0":  positive("M0 transconductance", loop.pass_gm_s),
        "g_o":  non_negative("M0 output conductance", loop.pass_gds_s) + 1 / (r1 + r2),
        "c_o":  non_negative("C_L", loop.c_load_f) + non_negative("parasitic C_out", loop.c_par_f)
                + non_negative("M0 drain capacitance", loop.pass_c_db_f),
        "cc":   positive("Cc", loop.cc_f),
        "rc":   non_negative("Rc", loop.rc_ohm),
    }


# ----------------------------------------------------------------------------
# Polynomials of the loop gain and the output impedance
# ----------------------------------------------------------------------------

S = Polynomial([0.0, 1.0])


def _branches(n):
    """Admittances at G and VOUT to ground, 1 + s Cc Rc, and the G-VOUT branch
    times 1 + s Cc Rc."""
    series = 1 + S * n["cc"] * n["rc"]
    bridge = S * n["cc"] + S * n["c_gd"] * series
    return n["g_g"] + S * n["c_g"], n["g_o"] + S * n["c_o"], series, bridge


def _divider(n):
    """The divider's zero (C_ff with R1) and pole (R1 || R2 with C_fb + C_ff)."""
    return 1 + S * n["r1"] * n["cff"], 1 + S * n["r_fb"] * (n["c_fb"] + n["cff"])


def polynomials(loop):
    """Numerator and denominator of T(s) = -v(VOUT) / v(VSNS), as numpy
    Polynomials in s (rad/s). The denominator is the determinant of the nodal
    equations at G and VOUT times 1 + s Cc Rc, times the FB pole."""
    n = _lumped(loop)
    at_g, at_out, series, bridge = _branches(n)
    lead, divider = _divider(n)
    numerator = n["beta"] * n["gm"] * lead * (n["gm0"] * series - bridge)
    denominator = (at_g * at_out * series + bridge * (at_g + at_out + n["gm0"])) * divider
    return numerator, denominator


def output_impedance(loop):
    """Numerator and denominator of the closed loop's v(VOUT) / i, with the
    current i drawn from VOUT by the load."""
    n = _lumped(loop)
    at_g, at_out, series, bridge = _branches(n)
    lead, divider = _divider(n)
    drive = n["beta"] * n["gm"] * lead * series
    gate = (at_g * series + bridge) * divider
    numerator = -series * gate
    denominator = (n["gm0"] * series - bridge) * (bridge * divider + drive) + (at_out * series + bridge) * gate
    return numerator, denominator


def transfer(loop, freqs_hz):
    """Loop gain T = -v(VOUT) / v(VSNS) at each frequency (Hz)."""
    numerator, denominator = polynomials(loop)
    s = 2j * np.pi * np.atleast_1d(np.asarray(freqs_hz, dtype=float))
    return numerator(s) / denominator(s)


# ----------------------------------------------------------------------------
# Roots
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Root:
    """One real root or one complex pair, in Hz; q is 0.5 or less for a real root."""
    hz:      float        # magnitude
    q:       float
    complex: bool
    lhp:     bool


def _roots(polynomial):
    found = []
    for root in polynomial.roots():
        if root.imag < -COMPLEX_TOL * abs(root.real):
            continue
        pair = abs(root.imag) > COMPLEX_TOL * abs(root.real)
        size = abs(root)
        q = size / (-2 * root.real) if root.real != 0 else math.inf
        found.append(Root(float(size / TWO_PI), float(abs(q)) if pair else 0.5, bool(pair), bool(root.real < 0)))
    return tuple(sorted(found, key=lambda r: r.hz))


def poles(loop):
    """Poles of the loop gain, lowest first."""
    return _roots(polynomials(loop)[1])


def zeros(loop):
    """Zeros of the loop gain, lowest first."""
    return _roots(polynomials(loop)[0])


def format_roots(roots):
    """Roots as one line, each in Hz, with the Q of a complex pair."""
    return " ".join(f"{r.hz:.4g}" + (f"(Q{r.q:.3g})" if r.complex else "")
                    + ("" if r.lhp else "(rhp)") for r in roots) or "none"


# ----------------------------------------------------------------------------
# Two-pole picture
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class TwoPole:
    dc_gain:          float
    dominant_hz:      float
    nondominant_hz:   float
    rc_pole_hz:       float      # infinite when Rc is 0
    zero_hz:          float      # magnitude; infinite when Rc is 1/gm0
    zero_lhp:         bool
    unity_hz:         float
    phase_margin_deg: float
    valid:            bool
    why:              str        # why the closed form does not hold, or ""


def two_pole(loop):
    """Poles, zero, unity-gain frequency and phase margin in closed form.

    Cgd and C_fb are left out here. The loop gain is then
    beta gm (gm0 - Yc) / det with Yc = s Cc / (1 + s Cc Rc), whose denominator
    is the cubic s0 + s1 s + s2 s^2 + s3 s^3. Its poles are taken as widely
    spaced, p1 = s0/s1 (the Miller-split dominant pole, about
    1 / (gm0 Ro Rea Cc)), p2 = s1/s2 (the non-dominant pole, about
    gm0 Cc / (Cg Co + Cc (Cg + Co)) with Rc at 0) and p3 = s2/s3, the pole that
    Rc brings. The zero sits at gm0 / (Cc (1 - gm0 Rc)), in the left half plane
    once Rc exceeds 1/gm0. The unity-gain frequency is the gain-bandwidth
    product A0 p1.

    The picture is marked invalid where p2 lies below SPREAD times the
    unity-gain frequency, or where the full polynomial has a complex pair.
    """
    n = _lumped(replace(loop, pass_c_gd_f=0.0, c_fb_f=0.0))
    g_g, c_g, gm0, g_o, c_o, cc, rc = (n[k] for k in ("g_g", "c_g", "gm0", "g_o", "c_o", "cc", "rc"))
    c_g += non_negative("M0 gate-drain capacitance", loop.pass_c_gd_f)

    s0 = g_g * g_o
    s1 = g_g * c_o + g_o * c_g + g_g * g_o * cc * rc + cc * (g_g + g_o + gm0)
    s2 = c_g * c_o + cc * (c_g + c_o) + cc * rc * (g_g * c_o + g_o * c_g)
    s3 = cc * rc * c_g * c_o

    dc_gain = n["beta"] * n["gm"] * gm0 / s0
    p1 = s0 / s1
    p2 = s1 / s2 if s2 > 0 else math.inf
    p3 = s2 / s3 if s3 > 0 else math.inf

    # signed zero, positive in the right half plane
    lag = 1 - gm0 * rc
    zero = gm0 / (cc * lag) if lag != 0 else math.inf
    unity = dc_gain * p1

    phase = 180 - sum(math.degrees(math.atan(unity / p)) for p in (p1, p2, p3))
    if math.isfinite(zero):
        lead = math.degrees(math.atan(unity / abs(zero)))
        phase += lead if zero < 0 else -lead

    reasons = []
    if p2 < SPREAD * unity:
        reasons.append(f"p2 below {SPREAD:g} x unity gain")
    if any(r.complex for r in poles(loop)):
        reasons.append("complex poles")
    if loop.cf_f or loop.cff_f:
        reasons.append("C_f and C_ff left out")

    return TwoPole(
        dc_gain          = dc_gain,
        dominant_hz      = p1 / TWO_PI,
        nondominant_hz   = p2 / TWO_PI,
        rc_pole_hz       = p3 / TWO_PI,
        zero_hz          = abs(zero) / TWO_PI,
        zero_lhp         = zero < 0,
        unity_hz         = unity / TWO_PI,
        phase_margin_deg = phase,
        valid            = not reasons,
        why              = ", ".join(reasons),
    )


# ----------------------------------------------------------------------------
# Exact evaluation
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Response:
    dc_gain:          float
    unity_hz:         float
    phase_margin_deg: float


def exact(loop):
    """Unity-gain frequency and phase margin of the loop gain, found on a
    logarithmic grid and refined by root finding on log |T|."""
    decades = math.log10(F_STOP / F_START)
    freqs = np.logspace(math.log10(F_START), math.log10(F_STOP), int(decades * PER_DECADE) + 1)
    gain = transfer(loop, freqs)
    magnitude = np.abs(gain)
    dc_gain = float(np.real(transfer(loop, 0.0)[0]))

    if magnitude[0] <= 1:
        raise FiglioError(f"loop gain {magnitude[0]:.3g} at {F_START:g} Hz never reaches unity")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise FiglioError(f"loop gain stays above unity up to {F_STOP:g} Hz")
    i = int(below[0])

    def log_gain(log_f):
        return math.log(abs(transfer(loop, 10 ** log_f)[0]))

    unity = 10 ** brentq(log_gain, math.log10(freqs[i - 1]), math.log10(freqs[i]), xtol=1e-12)

    # phase unwrapped from DC up to the crossing
    phase = np.unwrap(np.angle(gain[:i]))
    at_unity = transfer(loop, unity)[0]
    phase_unity = phase[-1] + cmath.phase(at_unity / gain[i - 1])
    return Response(dc_gain=dc_gain, unity_hz=unity,
                    phase_margin_deg=180 + math.degrees(phase_unity))


# ----------------------------------------------------------------------------
# Droop of the closed loop
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Droop:
    times_s: np.ndarray
    droop_v: np.ndarray      # VOUT below its starting value
    end_v:   float
    peak_v:  float


def ramp_droop(loop, step_a, edge_s, window_s, points=2001):
    """Droop (V) of VOUT over window_s while the load ramps by step_a in
    edge_s, from the closed loop's output impedance, integrated in time.
    The circuit is linear about the operating point of loop."""
    edge, window = positive("edge time", edge_s), positive("droop window", window_s)
    if window > edge:
        raise FiglioError(f"droop window {window * 1e9:g} ns outlasts the {edge * 1e9:g} ns edge")
    slope = positive("load step", step_a) / edge
    numerator, denominator = output_impedance(loop)

    # scipy takes coefficients highest power first; time is scaled to ns
    scale = 1e-9
    num = (numerator.coef * scale ** -np.arange(len(numerator.coef)))[::-1]
    den = (denominator.coef * scale ** -np.arange(len(denominator.coef)))[::-1]
    t = np.linspace(0.0, window / scale, int(points))
    _, vout, _ = lsim((num, den), slope * t * scale, t)
    sag = -np.asarray(vout, dtype=float)
    if not np.all(np.isfinite(sag)):
        raise FiglioError("the droop integration did not converge")
    return Droop(t * scale, sag, float(sag[-1]), float(np.max(sag)))


# ----------------------------------------------------------------------------
# Large-signal network
# ----------------------------------------------------------------------------

class Network:
    """The nodes G, the Cc-Rc joint, VOUT and, where C_ff or C_fb is there,
    FB, with the capacitances of loop, for a large-signal integration. The
    EA is linear in FB up to its slew current; M0 and what else drives G or
    VOUT are the caller's, as currents into those nodes."""

    def __init__(self, loop, slew_a):
        self.slew = positive("EA slew current", slew_a)
        self.r1, self.r2 = positive("R1", loop.r1_ohm), positive("R2", loop.r2_ohm)
        self.beta = feedback_factor(self.r1, self.r2)
        self.gm = positive("EA transconductance", loop.ea_gm_s)
        self.g_g = 1 / positive("EA output resistance", loop.ea_r_ohm)
        self.g_rc = 1 / max(non_negative("Rc", loop.rc_ohm), 1e-3)
        cc = positive("Cc", loop.cc_f)
        c_gd = non_negative("M0 gate-drain capacitance", loop.pass_c_gd_f)
        c_g = non_negative("EA capacitance at G", loop.ea_c_f) + positive("M0 gate capacitance",
                                                                         loop.pass_c_gate_f) - c_gd
        c_gd += non_negative("C_f", loop.cf_f)
        c_o = positive("C_out", non_negative("C_L", loop.c_load_f) + non_negative("parasitic C_out", loop.c_par_f))
        c_ff, c_fb = non_negative("C_ff", loop.cff_f), non_negative("capacitance at FB", loop.c_fb_f)

        self.held = c_ff + c_fb > 0
        capacitance = np.array([[c_g + c_gd + cc, -cc, -c_gd],
                                [-cc, cc, 0.0],
                                [-c_gd, 0.0, c_o + c_gd]])
        if self.held:
            capacitance = np.pad(capacitance, ((0, 1), (0, 1)))
            capacitance[2, 2] += c_ff
            capacitance[2, 3] = capacitance[3, 2] = -c_ff
            capacitance[3, 3] = c_ff + c_fb
        self.nodes = len(capacitance)
        self.inverse = np.linalg.inv(capacitance)

    def start(self, gate_v, vout_v):
        """The nodes at rest: G, the joint and VOUT, and FB where it is held."""
        return [gate_v, vout_v, vout_v] + ([self.beta * vout_v] if self.held else [])

    def feedback(self, x):
        return x[3] if self.held else self.beta * x[2]

    def ea(self, x, gate0_v, fb0_v):
        """The EA's current into G from its rest at gate0_v and FB at fb0_v."""
        return min(max(self.gm * (self.feedback(x) - fb0_v), -self.slew), self.slew) - self.g_g * (x[0] - gate0_v)

    def rates(self, x, into_gate_a, into_out_a):
        """Node voltages' rates with into_gate_a into G and into_out_a into
        VOUT besides the divider and Rc."""
        _, joint, out = x[:3]
        fb = self.feedback(x)
        through_rc = (joint - out) * self.g_rc
        if self.held:
            into_out_a -= (out - fb) / self.r1
            return self.inverse @ np.array([into_gate_a, -through_rc, into_out_a + through_rc,
                                            (out - fb) / self.r1 - fb / self.r2])
        return self.inverse @ np.array([into_gate_a, -through_rc,
                                        into_out_a - out / (self.r1 + self.r2) + through_rc])

    def fb_rate(self, rates):
        return rates[3] if self.held else self.beta * rates[2]


# ----------------------------------------------------------------------------
# Load and capacitance cases
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    load_a:   float
    c_load_f: float
    two_pole: TwoPole
    exact:    Response
    poles:    tuple = ()
    zeros:    tuple = ()


def pass_values(point, load):
    """(gm, gds, Cgg, Cgd) of M0 at a load, checked."""
    try:
        gm0, gds0, c_gate, c_gd = point
    except (TypeError, ValueError):
        raise FiglioError(f"pass-device point at {load * 1e3:g} mA is not (gm, gds, Cgg, Cgd): "
                          f"{point!r}") from None
    return gm0, gds0, c_gate, c_gd


def cases(loop, pass_points, loads_a=LOADS_A, caps_f=CAPS_F):
    """Both pictures at each load current (A) and C_L (F).

    pass_points maps a load current to M0's (gm, gds, Cgg, Cgd) there, in S
    and F, which the caller takes from the gm/ID tables at the current M0 then
    carries, the load plus the divider's.
    """
    found = []
    for load in loads_a:
        load = non_negative("load current", load)
        point = next((value for key, value in pass_points.items()
                      if math.isclose(number("load current", key), load, rel_tol=1e-9, abs_tol=1e-15)),
                     None)
        if point is None:
            raise FiglioError(f"no pass-device point at {load * 1e3:g} mA")
        gm0, gds0, c_gate, c_gd = pass_values(point, load)
        for cap in caps_f:
            case = replace(loop, pass_gm_s=gm0, pass_gds_s=gds0, pass_c_gate_f=c_gate, pass_c_gd_f=c_gd,
                           load_a=load, c_load_f=cap)
            found.append(Case(load, cap, two_pole(case), exact(case), poles(case), zeros(case)))
    return found


def worst_case(found):
    """The case of least phase margin in the exact evaluation."""
    if not found:
        raise FiglioError("no loop case to rank")
    return min(found, key=lambda case: case.exact.phase_margin_deg)
