# ============================================================================
# kits/sky130.py   SKY130 devices, models, layers and rules
# ============================================================================

import re
from dataclasses import dataclass
from functools import lru_cache

from figlio import FiglioError
from figlio.kits import pdk_root

NAME = "sky130"
PDK  = "sky130A"
GRID = 0.005


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    model:      str
    polarity:   str
    card:       str
    lmin:       float
    lmax:       float
    wmin:       float
    vth_factor: tuple


# The corner shift of VTH0 reaches each device scaled by its geometry, as in
# the delvto line of the kit's subcircuit: (a*8/l + 1-a) (b*7/w + 1-b) (c*56/(w*l) + 1-c).
# The nfet_01v8 subcircuit scales its mismatch term by the same factor, 1.18 at
# 2/1 um and 2.36 at 1/0.15 um, which mismatch_avt leaves out.
DEVICES = {
    "pfet":          Device("sky130_fd_pr__pfet_g5v0d10v5", "p", "phv_model",    0.50, 20.0, 0.42,
                            (0.011, -0.012, 0.0030)),
    "nfet":          Device("sky130_fd_pr__nfet_g5v0d10v5", "n", "nhv_model",    0.50, 20.0, 0.42,
                            (0.10, 0.045, -0.0007)),
    "nfet_01v8":     Device("sky130_fd_pr__nfet_01v8",      "n", "nshort_model", 0.15, 20.0, 0.42,
                            (0.008, 0.035, 0.001)),
    "pfet_01v8":     Device("sky130_fd_pr__pfet_01v8",      "p", "pshort_model", 0.15, 20.0, 0.42,
                            (0.0230, 0.028, 0.0005)),
    "pfet_01v8_lvt": Device("sky130_fd_pr__pfet_01v8_lvt",  "p", "plowvt_model", 0.35, 20.0, 0.42,
                            (0.005, 0.008, 0.0006)),
}


def device(kind):
    if kind not in DEVICES:
        raise FiglioError(f"sky130 has no device '{kind}' (devices: {', '.join(DEVICES)})")
    return DEVICES[kind]


# ----------------------------------------------------------------------------
# Models and corners
# ----------------------------------------------------------------------------

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES  = ("nom", "low", "high")


def combined():
    return pdk_root() / PDK / "libs.tech" / "combined"


def model_lines(process, res="nom", cap="nom", mismatch=False):
    """The ngspice lines that load one corner of the kit."""
    if process not in PROCESSES:
        raise FiglioError(f"sky130 has no process corner '{process}'")
    if res not in PASSIVES or cap not in PASSIVES:
        raise FiglioError(f"sky130 passive corners are {', '.join(PASSIVES)}")
    section = f"{process}_mm" if mismatch else process
    lines = [f".lib {combined() / 'sky130.lib.spice'} {section}"]
    for kind, value in (("res", res), ("cap", cap)):
        if value != "nom":
            lines.append(f".include {combined() / 'continuous' / f'parameters_{kind}_{value}.spice'}")
    return lines


def continuous_model_lines(process):
    """The ngspice line that loads one corner of the kit's continuous models
    alone. They hold every MOSFET of DEVICES, which no legacy discrete model
    of the whole library redefines."""
    if process not in PROCESSES:
        raise FiglioError(f"sky130 has no process corner '{process}'")
    path = combined() / "continuous" / "sky130.lib.spice"
    if not path.is_file():
        raise FiglioError(f"sky130 model library {path} is missing")
    return [f".lib {path} {process}"]


# ----------------------------------------------------------------------------
# Model card reader
# ----------------------------------------------------------------------------

_PARAM = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)")


def _number(text):
    """A card value; kit switches inside braces are taken at their nominal zero,
    and a value that divides by such a switch is not a number."""
    text = text.strip()
    if text.startswith("{"):
        expression = re.sub(r"(?<![0-9.])[A-Za-z_][A-Za-z0-9_]*", "0", text[1:-1])
        if not re.fullmatch(r"[-+0-9.eE()*/ ]+", expression):
            raise FiglioError(f"model card value {text} is not a number")
        try:
            return float(eval(expression, {"__builtins__": {}}))
        except ZeroDivisionError:
            return float("nan")
    return float(text)


@lru_cache(maxsize=None)
def _cards(card):
    path = combined() / "continuous" / "models_fet.spice"
    if not path.is_file():
        raise FiglioError(f"sky130 model file {path} is missing")
    bins, current = [], None
    for line in path.read_text().splitlines():
        if line.startswith(".model"):
            current = {} if line.split()[1].startswith(card + ".") else None
            if current is not None:
                bins.append(current)
        elif current is not None and line.startswith("+"):
            for key, value in _PARAM.findall(line):
                current[key.lower()] = _number(value)
        elif current is not None and line.strip() and not line.startswith("*"):
            current = None
    if not bins:
        raise FiglioError(f"no model card {card} in {path}")
    return tuple(bins)


# ngspice takes a length or width on a bin edge, or up to 1 nm past it, into
# the bin below the edge: at ff and 125 C an nfet of 5 um simulates with the
# card that ends at L = 1 um up to L = 1.0009 um and with the next from 1.0011 um.
EDGE_M = 1e-9


def _holds(low, high, value):
    return low - EDGE_M < value < high + EDGE_M


def card(kind, w, l):
    """The bin of a device's model card at a finger width and length (um), as
    ngspice selects it, with its length, width and area terms folded in."""
    dev = device(kind)
    wm, lm = w * 1e-6, l * 1e-6
    found = [entry for entry in _cards(dev.card)
             if _holds(entry["lmin"], entry["lmax"], lm) and _holds(entry["wmin"], entry["wmax"], wm)]
    if not found:
        raise FiglioError(f"no {dev.card} bin covers w = {w} um, l = {l} um")
    entry = min(found, key=lambda bin_: (bin_["lmin"], bin_["wmin"]))
    folded = dict(entry)
    for key in entry:
        terms = (("l", 1 / lm), ("w", 1 / wm), ("p", 1 / (lm * wm)))
        folded[key] = entry[key] + sum(entry.get(p + key, 0.0) * f for p, f in terms)
    return folded


def length_bins(kind, w):
    """The model bins in L (um) of a device at one finger width, as (lmin, lmax)
    pairs in rising order. A length on an edge belongs to the bin below it, so
    a bin holds lmin < l <= lmax, and the first one its lmin as well."""
    dev = device(kind)
    wm = w * 1e-6
    chosen = [entry for entry in _cards(dev.card) if _holds(entry["wmin"], entry["wmax"], wm)]
    lowest = min(entry["wmin"] for entry in chosen) if chosen else None
    bins = sorted({(round(entry["lmin"] * 1e6, 6), round(entry["lmax"] * 1e6, 6))
                   for entry in chosen if entry["wmin"] == lowest})
    if not bins:
        raise FiglioError(f"no {dev.card} bin covers w = {w} um")
    for (_, high), (low, _) in zip(bins, bins[1:]):
        if abs(high - low) > 1e-9:
            raise FiglioError(f"the {dev.card} bins at w = {w} um leave a gap or overlap at l = {high} um")
    return tuple(bins)


@lru_cache(maxsize=None)
def _parameters(name):
    path = combined() / "continuous" / name
    if not path.is_file():
        raise FiglioError(f"sky130 parameter file {path} is missing")
    values = {}
    for key, value in re.findall(r"(sw_[A-Za-z0-9_]+)\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)", path.read_text()):
        values[key] = value
    return values


def vth_shift(kind, process, w, l):
    """Corner shift of the threshold magnitude (V) at a finger's geometry."""
    dev = device(kind)
    text = _parameters(f"parameters_fet_{process}.spice").get(f"sw_vth0_{dev.model}")
    if text is None:
        raise FiglioError(f"no VTH0 shift of {dev.model} at corner {process}")
    shift = float(eval(text.strip("{}").replace("corner_factor", "1"), {"__builtins__": {}}))
    a, b, c = dev.vth_factor
    shift *= (a * 8 / l + 1 - a) * (b * 7 / w + 1 - b) * (c * 56 / (w * l) + 1 - c)
    # a negative delvto makes a PMOS threshold more negative, so |VTH| grows
    return -shift if dev.polarity == "p" else shift


def mismatch_avt(kind):
    """Threshold mismatch constant of one device (V um): sigma = A / sqrt(W L)."""
    dev = device(kind)
    text = _parameters("models_global.spice").get(f"sw_mm_vth0_{dev.model}")
    if text is None:
        raise FiglioError(f"no mismatch constant of {dev.model}")
    return float(text)


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def instance(kind, name, d, g, s, b, w, l):
    """One single-finger device line; w and l in um, as the kit's scale takes them."""
    return f"{name} {d} {g} {s} {b} {device(kind).model} w={w:g} l={l:g} nf=1"


def opvar(kind, name, quantity):
    """Vector of an operating-point quantity of an instance inside its subcircuit."""
    return f"@m.{name.lower()}.m{device(kind).model}[{quantity}]"


# BSIM4 names of the quantities that the gm/ID sweep saves
OPVARS = {"gm": "gm", "gds": "gds", "cgg": "cgg", "cgd": "cgd", "vth": "vth"}

# BSIM4 reports cgd as dQg/dVd, so the gate-drain capacitance is its negative
CGD_SIGN = -1.0


def xschem_rc():
    """The kit's xschemrc, which the project's own sources."""
    path = pdk_root() / PDK / "libs.tech" / "xschem" / "xschemrc"
    if not path.is_file():
        raise FiglioError(f"sky130 xschemrc {path} is missing")
    return path


def xschem_symbols():
    return pdk_root() / PDK / "libs.tech" / "xschem"


def xschem_env():
    """What the kit's xschemrc reads from the environment."""
    return {"PDK_ROOT": str(pdk_root()), "PDK": PDK}


def prepare(folder):
    """Make a run folder ready for ngspice; returns the environment it needs."""
    if not (combined() / "sky130.lib.spice").is_file():
        raise FiglioError(f"sky130 model library {combined() / 'sky130.lib.spice'} is missing")
    return {}


# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Resistor:
    name:  str
    sheet: dict          # passive corner -> ohm per square at tnom
    tc1:   dict          # passive corner -> first-order coefficient (1/K)
    tc2:   float
    tnom:  float


def _corner_value(name, corner):
    """A parameter of a passive corner file, with the library's corner_factor of 1."""
    text = _parameters(f"parameters_res_{corner}.spice").get(name) \
        or _parameters(f"parameters_cap_{corner}.spice").get(name)
    match = text and re.fullmatch(r"\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}", text.strip())
    if not match:
        raise FiglioError(f"sky130 gives no value of {name} at corner {corner}")
    return float(match.group(1)) + float(match.group(2))


@lru_cache(maxsize=None)
def _resistor_terms():
    path = combined() / "continuous" / "models_resistors.spice"
    if not path.is_file():
        raise FiglioError(f"sky130 model file {path} is missing")
    text = path.read_text()
    generic = dict(re.findall(r"\.param\s+(tc[12])sky130_fd_pr__res_generic_pobody\s*=\s*([-+0-9.eE]+)", text))
    xhigh = re.search(r"\.model resbody r tc1 = \{([-+]?[0-9.]+e[-+]?[0-9]+)([-+][0-9.]+e[-+]?[0-9]+)\*sw_sky130_fd_pr__res_xhigh_po_rs\}"
                      r" tc2 = ([-+0-9.eE]+) tnom = ([0-9.]+)", text)
    high_tnom = re.search(r"tc2 = \{tc2sky130_fd_pr__res_generic_pobody\} tnom = ([0-9.]+)", text)
    if len(generic) != 2 or not xhigh or not high_tnom:
        raise FiglioError(f"sky130 resistor cards in {path} are not in the expected form")
    return generic, xhigh.groups(), float(high_tnom.group(1))


@lru_cache(maxsize=None)
def resistor(name):
    """Sheet resistance per passive corner and temperature terms of a poly resistor body."""
    generic, (a, b, xtc2, xtnom), high_tnom = _resistor_terms()
    if name == "high_po":
        sheet = {c: _corner_value("sw_sky130_fd_pr__res_high_po_rs", c) for c in PASSIVES}
        return Resistor(name, sheet, {c: float(generic["tc1"]) for c in PASSIVES},
                        float(generic["tc2"]), high_tnom)
    if name == "xhigh_po":
        sheet = {c: _corner_value("sw_sky130_fd_pr__res_xhigh_po_rs", c) for c in PASSIVES}
        # the body's tc1 depends on the corner's sheet resistance
        return Resistor(name, sheet, {c: float(a) + float(b) * sheet[c] for c in PASSIVES},
                        float(xtc2), float(xtnom))
    raise FiglioError(f"sky130 has no resistor '{name}' (resistors: high_po, xhigh_po)")


def sheet_resistance(name, corner="nom", temp=27.0):
    """Ohm per square of a resistor body at a passive corner and temperature."""
    r = resistor(name)
    if corner not in r.sheet:
        raise FiglioError(f"sky130 passive corners are {', '.join(PASSIVES)}")
    dt = temp - r.tnom
    return r.sheet[corner] * (1 + r.tc1[corner] * dt + r.tc2 * dt * dt)


def mim_capacitance(area_um2, corner="nom"):
    """Capacitance (F) of a cap_mim_m3_1 of a given plate area, without its edge growth."""
    if corner not in PASSIVES:
        raise FiglioError(f"sky130 passive corners are {', '.join(PASSIVES)}")
    return _corner_value("sw_cap_mim_ca", corner) * area_um2


MIM_DEVICE = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR_DEVICES = {"high_po": "sky130_fd_pr__res_high_po", "xhigh_po": "sky130_fd_pr__res_xhigh_po"}


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell":     (64, 20),
    "diff":      (65, 20),
    "tap":       (65, 44),
    "poly":      (66, 20),
    "licon":     (66, 44),
    "li":        (67, 20),
    "li.label":  (67, 5),
    "mcon":      (67, 44),
    "met1":      (68, 20),
    "met1.label": (68, 5),
    "met1.pin":  (68, 16),
    "via1":      (68, 44),
    "met2":      (69, 20),
    "met2.label": (69, 5),
    "met2.pin":  (69, 16),
    "via2":      (69, 44),
    "met3":      (70, 20),
    "met3.label": (70, 5),
    "met3.pin":  (70, 16),
    "via3":      (70, 44),
    "met4":      (71, 20),
    "met4.label": (71, 5),
    "met4.pin":  (71, 16),
    "hvi":       (75, 20),
    "capm":      (89, 44),
    "nsdm":      (93, 44),
    "psdm":      (94, 20),
    "npc":       (95, 20),
    "hvntm":     (125, 20),
    "boundary":  (235, 4),
}


# ----------------------------------------------------------------------------
# Rules for the g5v0d10v5 devices (um)
# ----------------------------------------------------------------------------

RULES = {
    # diffusion and tap
    "diff.width":              0.29,
    "diff.space":              0.30,
    "tap.width":               0.29,
    "diff.tap.space":          0.38,
    "diff.contact.width":      0.29,
    # poly
    "poly.width":              0.15,
    "poly.space":              0.21,
    "poly.endcap":             0.13,
    "poly.diff.space":         0.075,
    "poly.tap.space":          0.30,
    # contacts to diffusion, tap and poly
    "licon.size":              0.17,
    "licon.space":             0.17,
    "licon.gate.space":        0.055,
    "licon.diff.enclosure":    0.06,
    "licon.tap.enclosure":     0.12,
    "licon.poly.enclosure":    0.05,
    "licon.poly.enclosure.end": 0.08,
    "licon.npc.enclosure":     0.10,
    "polycontact.diff.space":  0.30,
    # local interconnect and metals
    "li.width":                0.17,
    "li.space":                0.17,
    "li.licon.enclosure.end":  0.08,
    "mcon.size":               0.17,
    "mcon.space":              0.19,
    "met1.width":              0.14,
    "met1.space":              0.14,
    "met1.space.wide":         0.28,
    "met1.wide":               3.0,
    "met1.mcon.enclosure":     0.03,
    "met1.mcon.enclosure.end": 0.06,
    "via1.size":               0.15,
    "via1.space":              0.17,
    "met1.via1.enclosure":     0.055,
    "met1.via1.enclosure.end": 0.085,
    "met2.via1.enclosure":     0.055,
    "met2.via1.enclosure.end": 0.085,
    "met2.width":              0.14,
    "met2.space":              0.14,
    "met2.space.wide":         0.28,
    "met2.wide":               3.0,
    "via2.size":               0.20,
    "via2.space":              0.20,
    "met2.via2.enclosure":     0.04,
    "met2.via2.enclosure.end": 0.085,
    "met3.via2.enclosure":     0.065,
    "met3.via2.enclosure.end": 0.065,
    "met3.width":              0.30,
    "met3.space":              0.30,
    "via3.size":               0.20,
    "via3.space":              0.20,
    "met3.via3.enclosure":     0.06,
    "met3.via3.enclosure.end": 0.09,
    "met4.via3.enclosure":     0.065,
    "met4.via3.enclosure.end": 0.065,
    "met4.width":              0.30,
    "met4.space":              0.30,
    # implants and wells
    "sdm.diff.enclosure":      0.125,
    "sdm.width":               0.38,
    "nwell.pdiff.enclosure":   0.33,
    "nwell.ntap.enclosure":    0.33,
    "nwell.ndiff.space":       0.34,
    "hvi.width":               0.60,
    "hvi.space":               0.70,
    "hvntm.ndiff.enclosure":   0.185,
    "hvntm.width":             0.70,
    "hvi.ndiff.enclosure":     0.185,
}


def rule(name):
    if name not in RULES:
        raise FiglioError(f"sky130 has no rule '{name}'")
    return RULES[name]
