# ============================================================================
# design/loop.py   Loop gain of figlio_ldo broken at VSNS
# ============================================================================

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

from figlio import FiglioError
from figlio.design.ota import non_negative, number, positive

# frequency grid of the exact evaluation
F_START    = 1e-3
F_STOP     = 1e12
PER_DECADE = 50

# the four cases of the ac bench's extremes
LOADS_A = (0.0, 10e-3)
CAPS_F  = (0.0, 100e-12)


# ----------------------------------------------------------------------------
# Small-signal circuit
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Loop:
    """figlio_ldo in small signal, SI units throughout.

    The EA turns FB into a current gm into G, where it sees ea_r_ohm and ea_c_f;
    M0 adds its gate capacitance at G and draws pass_gm_s * v(G) out of VOUT.
    VOUT carries M0's output conductance, the load as the resistor
    vout_v / load_a, the divider R1 + R2, C_L and the parasitic C_out. Cc in
    series with Rc joins G and VOUT. FB is R2 / (R1 + R2) of VSNS.
    """
    ea_gm_s:       float
    ea_r_ohm:      float
    ea_c_f:        float
    pass_c_gate_f: float
    vout_v:        float
    r1_ohm:        float
    r2_ohm:        float
    c_par_f:       float
    cc_f:          float
    rc_ohm:        float
    pass_gm_s:     float = 0.0
    pass_gds_s:    float = 0.0
    load_a:        float = 0.0
    c_load_f:      float = 0.0


def feedback_factor(r1_ohm, r2_ohm):
    r1 = non_negative("R1", r1_ohm)
    r2 = positive("R2", r2_ohm)
    return r2 / (r1 + r2)


def _lumped(loop):
    """The circuit reduced to two nodes: conductance and capacitance at G and VOUT."""
    load = non_negative("load current", loop.load_a)
    vout = positive("VOUT", loop.vout_v)
    r1   = non_negative("R1", loop.r1_ohm)
    r2   = positive("R2", loop.r2_ohm)
    return {
        "beta": feedback_factor(r1, r2),
        "gm":   positive("EA transconductance", loop.ea_gm_s),
        "g_g":  1 / positive("EA output resistance", loop.ea_r_ohm),
        "c_g":  non_negative("EA capacitance at G", loop.ea_c_f)
                + non_negative("M0 gate capacitance", loop.pass_c_gate_f),
        "gm0":  positive("M0 transconductance", loop.pass_gm_s),
        "g_o":  non_negative("M0 output conductance", loop.pass_gds_s) + load / vout + 1 / (r1 + r2),
        "c_o":  non_negative("C_L", loop.c_load_f) + non_negative("parasitic C_out", loop.c_par_f),
        "cc":   positive("Cc", loop.cc_f),
        "rc":   non_negative("Rc", loop.rc_ohm),
    }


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


def two_pole(loop):
    """Poles, zero, unity-gain frequency and phase margin in closed form.

    The loop gain is beta gm (gm0 - Yc) / det with Yc = s Cc / (1 + s Cc Rc),
    whose denominator is the cubic s0 + s1 s + s2 s^2 + s3 s^3. Its poles are
    taken as widely spaced, p1 = s0/s1 (the Miller-split dominant pole,
    about 1 / (gm0 Ro Rea Cc)), p2 = s1/s2 (the non-dominant pole, about
    gm0 Cc / (Cg Co + Cc (Cg + Co)) with Rc at 0) and p3 = s2/s3, the pole that
    Rc brings. The zero sits at gm0 / (Cc (1 - gm0 Rc)), in the left half plane
    once Rc exceeds 1/gm0. The unity-gain frequency is the gain-bandwidth
    product A0 p1, which holds while the other roots lie above it.
    """
    n = _lumped(loop)
    g_g, c_g, gm0, g_o, c_o, cc, rc = (n[k] for k in ("g_g", "c_g", "gm0", "g_o", "c_o", "cc", "rc"))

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

    hz = 1 / (2 * math.pi)
    return TwoPole(
        dc_gain          = dc_gain,
        dominant_hz      = p1 * hz,
        nondominant_hz   = p2 * hz,
        rc_pole_hz       = p3 * hz,
        zero_hz          = abs(zero) * hz,
        zero_lhp         = zero < 0,
        unity_hz         = unity * hz,
        phase_margin_deg = phase,
    )


# ----------------------------------------------------------------------------
# Exact evaluation
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Response:
    dc_gain:          float
    unity_hz:         float
    phase_margin_deg: float


def transfer(loop, freqs_hz):
    """Loop gain T = -v(VOUT) / v(VSNS) at each frequency (Hz), from the nodal
    equations at G and VOUT solved by numpy."""
    n = _lumped(loop)
    f = np.atleast_1d(np.asarray(freqs_hz, dtype=float))
    s = 2j * np.pi * f
    y_c = s * n["cc"] / (1 + s * n["cc"] * n["rc"])

    # currents leaving G, then VOUT
    matrix = np.empty(f.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = n["g_g"] + s * n["c_g"] + y_c
    matrix[..., 0, 1] = -y_c
    matrix[..., 1, 0] = n["gm0"] - y_c
    matrix[..., 1, 1] = n["g_o"] + s * n["c_o"] + y_c
    drive = np.zeros(f.shape + (2, 1), dtype=complex)
    drive[..., 0, 0] = n["beta"] * n["gm"]

    v_out = np.linalg.solve(matrix, drive)[..., 1, 0]
    return -v_out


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
    phase_unity = phase[-1] + np.angle(at_unity / gain[i - 1])
    return Response(dc_gain=dc_gain, unity_hz=unity,
                    phase_margin_deg=180 + math.degrees(phase_unity))


# ----------------------------------------------------------------------------
# Load and capacitance cases
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    load_a:   float
    c_load_f: float
    two_pole: TwoPole
    exact:    Response


def cases(loop, pass_points, loads_a=LOADS_A, caps_f=CAPS_F):
    """Both pictures at each load current (A) and C_L (F).

    pass_points maps a load current to M0's (gm in S, gds in S) there, which
    the caller takes from the gm/ID tables at the current M0 then carries,
    the load plus the divider's.
    """
    found = []
    for load in loads_a:
        load = non_negative("load current", load)
        point = next((value for key, value in pass_points.items()
                      if math.isclose(number("load current", key), load, rel_tol=1e-9, abs_tol=1e-15)),
                     None)
        if point is None:
            raise FiglioError(f"no pass-device point at {load * 1e3:g} mA")
        try:
            gm0, gds0 = point
        except (TypeError, ValueError):
            raise FiglioError(f"pass-device point at {load * 1e3:g} mA is not (gm, gds): {point!r}") from None
        for cap in caps_f:
            case = replace(loop, pass_gm_s=gm0, pass_gds_s=gds0, load_a=load, c_load_f=cap)
            found.append(Case(load, cap, two_pole(case), exact(case)))
    return found


def worst_case(found):
    """The case of least phase margin in the exact evaluation."""
    if not found:
        raise FiglioError("no loop case to rank")
    return min(found, key=lambda case: case.exact.phase_margin_deg)
