# ============================================================================
# design/bias.py   Beta-multiplier bias current solved from gm/ID tables
# ============================================================================

# The bias follows "Integrated 0.35-um CMOS Control Circuits for
# High-Performance Voltage Mode DC-DC Boost Converter", section 2.1, whose bias
# circuit sets the transconductance by Rb and the device sizes alone.

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, root

from figlio import FiglioError
from figlio.design.ota import checked_corners, number, positive

VIN_V = (2.7, 3.6)

# The working state drops at least Ut ln K across Rb, 14 mV at -40 C and
# K = 2; the zero-current state drops leakage times Rb, nanovolts.
VS_FLOOR_V = 5e-3

# scan of MN1 for the start, from the tables' lowest VDS
VDS_FLOOR_V  = 0.05
START_STEP_V = 0.1

# Rb sizing starts in weak inversion, I = n Ut ln K / Rb
START_N    = 1.4
START_UT_V = 0.02585

# solver limits
RESIDUAL_TOL = 1e-6         # ln of a current ratio
SOLVE_CALLS  = 400
SIZING_STEPS = 40
SIZING_TOL   = 1e-6         # ln of the current


# ----------------------------------------------------------------------------
# Cell sizes
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class BiasCell:
    nfet_finger_um: float
    nfet_l_um:      float
    nfet_fingers:   int       # of MN1
    k:              int       # fingers of MN2 per finger of MN1
    pfet_finger_um: float
    pfet_l_um:      float
    pfet_fingers:   int       # of MP1 and of MP2 each


CELL_LENGTHS = ("nfet_finger_um", "nfet_l_um", "pfet_finger_um", "pfet_l_um")
CELL_COUNTS  = ("nfet_fingers", "k", "pfet_fingers")


def _count(name, value):
    value = positive(name, value)
    if value != int(value):
        raise FiglioError(f"{name} must be a whole number, not {value:g}")
    return int(value)


def read_cell(entries, where="bias"):
    """The cell's sizes from the [bias] table of a design file."""
    if not isinstance(entries, dict):
        raise FiglioError(f"{where} must be a table of sizes, not {entries!r}")
    missing = [key for key in CELL_LENGTHS + CELL_COUNTS if key not in entries]
    unknown = sorted(key for key in entries if key not in CELL_LENGTHS + CELL_COUNTS)
    if missing:
        raise FiglioError(f"{where} lacks {', '.join(f'{where}.{key}' for key in missing)}")
    if unknown:
        raise FiglioError(f"{where} has unknown {', '.join(f'{where}.{key}' for key in unknown)}")

    sizes = {key: positive(f"{where}.{key}", entries[key]) for key in CELL_LENGTHS}
    sizes.update({key: _count(f"{where}.{key}", entries[key]) for key in CELL_COUNTS})
    if sizes["k"] < 2:
        raise FiglioError(f"{where}.k must be 2 or more for a beta multiplier, not {sizes['k']}")
    return BiasCell(**sizes)


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class BiasPoint:
    vin_v:           float
    rb_ohm:          float
    rb_a:            float    # Rb, MN2 and MP1
    mn1_a:           float    # MN1 and MP2
    n1_v:            float
    nr_v:            float
    p1_v:            float
    gm_id_mn1:       float
    gm_id_mn2:       float
    overdrive_mn1_v: float    # VGS - VTH
    overdrive_mn2_v: float


class _Devices:
    """The four devices of the cell on one table, each as the current of all
    its fingers and the raw figures of one finger."""

    def __init__(self, table, cell):
        if not callable(getattr(table, "raw", None)):
            raise FiglioError("gm/ID table has no method raw")
        self.table = table
        self.cell  = cell

    def nfet(self, fingers, vgs, vds, vsb):
        return self._device("nfet", self.cell.nfet_finger_um, self.cell.nfet_l_um, fingers, vgs, vds, vsb)

    def pfet(self, vsg, vsd):
        return self._device("pfet", self.cell.pfet_finger_um, self.cell.pfet_l_um, self.cell.pfet_fingers,
                            vsg, vsd, 0.0)

    def _device(self, device, finger, l, fingers, vgs, vds, vsb):
        raw = self.table.raw(device, finger, l, float(vgs), float(vds), float(vsb))
        if not isinstance(raw, dict) or any(key not in raw for key in ("id", "gm", "vth")):
            raise FiglioError(f"gm/ID table raw figures of {device} lack id, gm or vth: {raw!r}")
        current = positive(f"drain current of {device}", raw["id"])
        return fingers * current, raw


def _start(devices, cell, rb, vin):
    """VGS1, ln VS and VSG near the working state, for the solver to start
    from. MN1 is scanned as a diode over VGS and MN2 is taken as MN1 at 1/K of
    its current, with neither body effect nor channel-length modulation."""
    # MN1 diode up to the most current Rb can take
    top = vin - VDS_FLOOR_V
    volts, logs = [], []
    for v in np.arange(VDS_FLOOR_V, top + 1e-9, START_STEP_V):
        current = devices.nfet(cell.nfet_fingers, v, v, 0.0)[0]
        if not logs or math.log(current) > logs[-1]:
            volts.append(float(v))
            logs.append(math.log(current))
        if current * rb > vin:
            break
    volts, logs = np.array(volts), np.array(logs)

    # VGS1 - VGS2 - I Rb falls through zero at the working state; below it, a
    # second crossing at leakage currents is the zero-current state
    def gap(log_current):
        return (np.interp(log_current, logs, volts) - np.interp(log_current - math.log(cell.k), logs, volts)
                - math.exp(log_current) * rb)

    crossing = None
    for j in range(len(volts) - 1, 0, -1):
        if logs[j - 1] - math.log(cell.k) < logs[0]:
            break
        if gap(logs[j - 1]) > 0 >= gap(logs[j]):
            crossing = j
            break
    if crossing is None:
        raise FiglioError(f"MN1 up to VGS {volts[-1]:.3g} V leaves no working state inside the gm/ID table")
    log_current = brentq(gap, logs[crossing - 1], logs[crossing], xtol=1e-6)
    n1 = float(np.interp(log_current, logs, volts))

    # MP1 diode at that current, scanned up to its first step past it
    def excess(v):
        return math.log(devices.pfet(v, v)[0]) - log_current

    low = VDS_FLOOR_V
    if excess(low) >= 0:
        return [n1, log_current + math.log(rb), low]
    for high in np.arange(low + START_STEP_V, top + 1e-9, START_STEP_V):
        if excess(high) >= 0:
            break
        low = high
    else:
        raise FiglioError(f"MP1 carries less than {math.exp(log_current) * 1e6:.4g} uA at VSG {low:.3g} V, "
                          f"so no working state lies inside the gm/ID table")
    vsg = brentq(excess, low, float(high), xtol=1e-3)
    return [n1, log_current + math.log(rb), vsg]


def solve(table, cell, rb_ohm, vin_v):
    """The working state of the beta multiplier at one corner's table, with
    Rb (ohm) and VIN (V). MN1 is the diode on n1, MN2 carries Rb from nr to
    VSS in its source with its body at VSS, and MP1, the diode on p1, mirrors
    into MP2 on n1. The Rb branch and the MN1 branch differ by the
    channel-length modulation of the mirror and of MN2."""
    rb  = positive("Rb", rb_ohm)
    vin = positive("VIN", vin_v)
    if not isinstance(cell, BiasCell):
        raise FiglioError(f"bias cell must be a BiasCell, not {cell!r}")
    devices = _Devices(table, cell)
    mn2_fingers = cell.k * cell.nfet_fingers
    where = f"bias at Rb {rb:.4g} ohm and VIN {vin:g} V"

    # four devices at n1, nr and VSG
    def currents(n1, nr, vsg):
        i_mn1, mn1 = devices.nfet(cell.nfet_fingers, n1, n1, 0.0)
        i_mn2, mn2 = devices.nfet(mn2_fingers, n1 - nr, vin - vsg - nr, nr)
        i_mp1, _   = devices.pfet(vsg, vsg)
        i_mp2, _   = devices.pfet(vsg, vin - n1)
        return i_mn1, i_mn2, i_mp1, i_mp2, mn1, mn2

    # ln of MN2 and MP1 over Rb, and of MP2 over MN1
    refusals = []

    def residual(x):
        n1, nr, vsg = x[0], math.exp(x[1]), x[2]
        try:
            i_mn1, i_mn2, i_mp1, i_mp2, _, _ = currents(n1, nr, vsg)
        except FiglioError as error:
            # a step off the table counts as one far astray, so the solver
            # shortens it
            refusals.append(str(error))
            return np.full(3, 1e3)
        i_rb = nr / rb
        return np.array([math.log(i_mn2 / i_rb), math.log(i_mp1 / i_rb), math.log(i_mp2 / i_mn1)])

    try:
        start = _start(devices, cell, rb, vin)
    except FiglioError as error:
        raise FiglioError(f"{where}: {error}") from None

    # working state
    found = root(residual, start, method="hybr", options={"maxfev": SOLVE_CALLS, "xtol": 1e-12})
    if not found.success or float(np.max(np.abs(found.fun))) > RESIDUAL_TOL:
        if refusals:
            raise FiglioError(f"{where} found no working state inside the gm/ID table ({refusals[-1]})")
        raise FiglioError(f"{where} did not converge ({found.message.strip()})")
    n1, nr, vsg = float(found.x[0]), math.exp(float(found.x[1])), float(found.x[2])
    if nr < VS_FLOOR_V:
        raise FiglioError(f"{where} fell into its zero-current state ({nr * 1e3:.3g} mV across Rb)")

    # figures at the working state
    i_mn1, _, _, _, mn1, mn2 = currents(n1, nr, vsg)
    return BiasPoint(
        vin_v           = vin,
        rb_ohm          = rb,
        rb_a            = nr / rb,
        mn1_a           = i_mn1,
        n1_v            = n1,
        nr_v            = nr,
        p1_v            = vin - vsg,
        gm_id_mn1       = number("gm of MN1", mn1["gm"]) / mn1["id"],
        gm_id_mn2       = number("gm of MN2", mn2["gm"]) / mn2["id"],
        overdrive_mn1_v = n1 - number("VTH of MN1", mn1["vth"]),
        overdrive_mn2_v = n1 - nr - number("VTH of MN2", mn2["vth"]),
    )


# ----------------------------------------------------------------------------
# Corners and VIN
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class BiasCase:
    corner:  str
    process: str
    temp_c:  float
    res:     str
    point:   BiasPoint


@dataclass(frozen=True)
class BiasSpread:
    resistor: str
    squares:  float
    cases:    tuple           # BiasCase of each corner and VIN
    worst:    BiasCase        # most current in Rb
    least:    BiasCase
    spread:   float           # worst over least


def _order(case):
    """Rank of a case by its current in Rb; a tie goes by corner name and VIN,
    never by the order the cases came in."""
    return (case.point.rb_a, case.corner, case.point.vin_v)


def evaluate(kit, resistor_name, squares, cell, tables, corners, vins_v=VIN_V):
    """The bias at every corner and VIN with Rb = squares of the kit's body at
    each corner's passive corner and temperature; tables maps a corner's name
    to its gm/ID table."""
    squares = positive("Rb squares", squares)
    vins = [positive("VIN", vin) for vin in vins_v]
    if not vins:
        raise FiglioError("no VIN given")
    cases = []
    for name, process, temp, res in checked_corners(corners):
        if name not in tables:
            raise FiglioError(f"no gm/ID table for corner {name}")
        rb = squares * kit.sheet_resistance(resistor_name, res, temp)
        for vin in vins:
            try:
                point = solve(tables[name], cell, rb, vin)
            except FiglioError as error:
                raise FiglioError(f"corner {name}: {error}") from None
            cases.append(BiasCase(name, process, temp, res, point))
    worst = max(cases, key=_order)
    least = min(cases, key=_order)
    return BiasSpread(resistor_name, squares, tuple(cases), worst, least,
                      worst.point.rb_a / least.point.rb_a)


# ----------------------------------------------------------------------------
# Rb sizing
# ----------------------------------------------------------------------------

def size(kit, resistor_name, target_a, cell, tables, corners, vins_v=VIN_V):
    """Rb in squares that puts the most current over every corner and VIN at
    target_a (A). The corner of most current may move with Rb, so the root is
    found on that maximum, by secant steps of ln current over ln squares."""
    target  = positive("bias target", target_a)
    corners = checked_corners(corners)
    if not isinstance(cell, BiasCell):
        raise FiglioError(f"bias cell must be a BiasCell, not {cell!r}")
    for name, *_ in corners:
        if name not in tables:
            raise FiglioError(f"no gm/ID table for corner {name}")
    _, _, temp, res = corners[0]
    x_next = math.log(START_N * START_UT_V * math.log(cell.k) / target
                      / kit.sheet_resistance(resistor_name, res, temp))

    # ln I falls over ln Rb with a slope from -1 in weak to -2 in strong inversion
    slope = -1.5
    x = f = spread = refusal = None
    for _ in range(SIZING_STEPS):
        try:
            found = evaluate(kit, resistor_name, math.exp(x_next), cell, tables, corners, vins_v)
        except FiglioError as error:
            # too little Rb drives the cell off its tables: back off towards
            # the last Rb that held, or double the first one
            refusal = error
            x_next = x_next + math.log(2) if x is None else (x + x_next) / 2
            continue
        f_next = math.log(found.worst.point.rb_a / target)
        if x is not None and f_next != f:
            slope = min(max((f_next - f) / (x_next - x), -3.0), -0.5)
        x, f, spread = x_next, f_next, found
        if abs(f) < SIZING_TOL:
            return spread
        x_next = x - f / slope
    raise FiglioError(f"Rb of {resistor_name} for {target * 1e6:.4g} uA did not settle in "
                      f"{SIZING_STEPS} steps" + (f" ({refusal})" if refusal else ""))


# ----------------------------------------------------------------------------
# VREF over a resistor mix
# ----------------------------------------------------------------------------

# The reference cell forces VREF across two poly bodies in series through a
# loop, and the current VREF / (R1 + R2) flows in the diodes MP1 and MN1, from
# which every stage mirrors. The loop's own offset is left out: its pair sees
# VREF at both gates.

REFERENCE_KEYS    = ("nfet_finger_um", "nfet_l_um", "nfet_fingers", "pfet_finger_um", "pfet_l_um",
                     "pfet_fingers", "second_resistor", "second_share", "spread_max")
REFERENCE_NOMINAL = 27.0      # C, at which second_share holds
DIODE_STEPS       = 60


@dataclass(frozen=True)
class ReferenceCell:
    nfet_finger_um:  float    # MN1, the diode on NB
    nfet_l_um:       float
    nfet_fingers:    int
    pfet_finger_um:  float    # MP1, the diode on PB, and MP2
    pfet_l_um:       float
    pfet_fingers:    int
    second_resistor: str      # body in series with the design's bias_resistor
    second_share:    float    # of the mix's resistance at the first passive corner and 27 C
    spread_max:      float    # most over least current, at every corner and VIN


def read_reference(entries, where="reference"):
    """The cell's sizes and mix from the [reference] table of a design file."""
    if not isinstance(entries, dict):
        raise FiglioError(f"{where} must be a table of sizes, not {entries!r}")
    missing = [key for key in REFERENCE_KEYS if key not in entries]
    unknown = sorted(key for key in entries if key not in REFERENCE_KEYS)
    if missing:
        raise FiglioError(f"{where} lacks {', '.join(f'{where}.{key}' for key in missing)}")
    if unknown:
        raise FiglioError(f"{where} has unknown {', '.join(f'{where}.{key}' for key in unknown)}")

    sizes = {key: positive(f"{where}.{key}", entries[key]) for key in CELL_LENGTHS}
    sizes.update({key: _count(f"{where}.{key}", entries[key]) for key in ("nfet_fingers", "pfet_fingers")})
    second = entries["second_resistor"]
    if not isinstance(second, str) or not second:
        raise FiglioError(f"{where}.second_resistor is not a resistor name: {second!r}")
    share = number(f"{where}.second_share", entries["second_share"])
    if not 0 <= share < 1:
        raise FiglioError(f"{where}.second_share must lie from 0 up to 1, not {share:g}")
    spread = number(f"{where}.spread_max", entries["spread_max"])
    if spread < 1:
        raise FiglioError(f"{where}.spread_max must be 1 or more, not {spread:g}")
    return ReferenceCell(second_resistor=second, second_share=share, spread_max=spread, **sizes)


@dataclass(frozen=True)
class ReferencePoint:
    vin_v:  float
    rb_ohm: float             # the whole mix
    rb_a:   float             # in the mix, MP1 and MP2
    mn1_a:  float
    n1_v:   float             # NB, MN1's VGS at its current
    p1_v:   float             # PB


@dataclass(frozen=True)
class ReferenceSpread:
    resistor:        str
    second_resistor: str
    squares:         float    # of resistor
    second_squares:  float
    cases:           tuple    # BiasCase of each corner and VIN
    worst:           BiasCase
    least:           BiasCase
    spread:          float


def _diode_voltage(table, kind, finger_um, l_um, fingers, current_a, vin_v):
    """VGS at which a diode of fingers fingers carries current_a, by bisection
    on the table from its lowest VDS up to VIN."""
    def excess(v):
        raw = table.raw(kind, finger_um, l_um, v, v, 0.0)
        if not isinstance(raw, dict) or "id" not in raw:
            raise FiglioError(f"gm/ID table raw figures of {kind} lack id: {raw!r}")
        return math.log(fingers * positive(f"drain current of {kind}", raw["id"]) / current_a)

    low, high = VDS_FLOOR_V, vin_v - VDS_FLOOR_V
    if excess(low) >= 0:
        raise FiglioError(f"a {kind} diode already carries {current_a * 1e6:.4g} uA at {low:g} V")
    if excess(high) <= 0:
        raise FiglioError(f"a {kind} diode carries less than {current_a * 1e6:.4g} uA at {high:g} V")
    return brentq(excess, low, high, xtol=1e-4, maxiter=DIODE_STEPS)


def reference_point(table, cell, mix_ohm, vin_v, vref_v):
    """The reference at one corner's table: VREF over the mix, and the diode
    voltages of MN1 and MP1 at that current."""
    current = positive("VREF", vref_v) / positive("resistor mix", mix_ohm)
    vin = positive("VIN", vin_v)
    if not callable(getattr(table, "raw", None)):
        raise FiglioError("gm/ID table has no method raw")
    n1 = _diode_voltage(table, "nfet", cell.nfet_finger_um, cell.nfet_l_um, cell.nfet_fingers, current, vin)
    vsg = _diode_voltage(table, "pfet", cell.pfet_finger_um, cell.pfet_l_um, cell.pfet_fingers, current, vin)
    return ReferencePoint(vin, mix_ohm, current, current, n1, vin - vsg)


def reference_size(kit, resistor_name, target_a, cell, tables, corners, vins_v=VIN_V, vref_v=0.9):
    """The mix of resistor_name and cell.second_resistor whose greatest
    current over every corner and VIN is target_a (A), in the share the cell
    gives; refused when the mix spreads the current more than the cell's
    bound over the corners."""
    target = positive("bias target", target_a)
    vref = positive("VREF", vref_v)
    if not isinstance(cell, ReferenceCell):
        raise FiglioError(f"reference cell must be a ReferenceCell, not {cell!r}")
    corners = checked_corners(corners)
    vins = [positive("VIN", vin) for vin in vins_v]
    if not vins:
        raise FiglioError("no VIN given")
    for name, *_ in corners:
        if name not in tables:
            raise FiglioError(f"no gm/ID table for corner {name}")

    # resistance of each body per ohm of the mix at nominal, then at each corner
    nominal = kit.PASSIVES[0]
    first = (1 - cell.second_share) / kit.sheet_resistance(resistor_name, nominal, REFERENCE_NOMINAL)
    second = cell.second_share / kit.sheet_resistance(cell.second_resistor, nominal, REFERENCE_NOMINAL)
    per_ohm = {name: first * kit.sheet_resistance(resistor_name, res, temp)
               + second * kit.sheet_resistance(cell.second_resistor, res, temp)
               for name, _, temp, res in corners}

    # the least mix sets the greatest current
    scale = vref / target / min(per_ohm.values())
    cases = []
    for name, process, temp, res in corners:
        for vin in vins:
            try:
                point = reference_point(tables[name], cell, scale * per_ohm[name], vin, vref)
            except FiglioError as error:
                raise FiglioError(f"reference at corner {name} and VIN {vin:g} V: {error}") from None
            cases.append(BiasCase(name, process, temp, res, point))
    worst = max(cases, key=_order)
    least = min(cases, key=_order)
    spread = worst.point.rb_a / least.point.rb_a
    if spread > cell.spread_max:
        raise FiglioError(f"bias of {(1 - cell.second_share) * 100:.3g} % {resistor_name} and "
                          f"{cell.second_share * 100:.3g} % {cell.second_resistor} spreads {spread:.3f} times "
                          f"from {least.corner} to {worst.corner}, above its bound of {cell.spread_max:g}")
    return ReferenceSpread(resistor_name, cell.second_resistor, scale * first, scale * second, tuple(cases),
                           worst, least, spread)
