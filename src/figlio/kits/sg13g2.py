# ============================================================================
# kits/sg13g2.py   IHP SG13G2 devices, models and passives
# ============================================================================

import re
import shutil
from dataclasses import dataclass
from functools import lru_cache

from figlio import FiglioError
from figlio.kits import pdk_root

NAME = "sg13g2"
PDK  = "ihp-sg13g2"
GRID = 0.005


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    model:    str
    polarity: str
    lmin:     float
    lmax:     float
    wmin:     float


# Gate lengths from rules Gat.a3 and Gat.a4 of the kit's DRC deck.
DEVICES = {
    "nfet": Device("sg13_hv_nmos", "n", 0.45, 10.0, 0.30),
    "pfet": Device("sg13_hv_pmos", "p", 0.40, 10.0, 0.30),
}


def device(kind):
    if kind not in DEVICES:
        raise FiglioError(f"sg13g2 has no device '{kind}' (devices: {', '.join(DEVICES)})")
    return DEVICES[kind]


def length_bins(kind, w):
    """PSP scales with geometry and has no bins: one bin over the device's
    lengths (um), as (lmin, lmax)."""
    dev = device(kind)
    if w < dev.wmin:
        raise FiglioError(f"{dev.model} is narrower than its least width {dev.wmin} um")
    return ((dev.lmin, dev.lmax),)


def instance(kind, name, d, g, s, b, w, l):
    """One single-finger device line; w and l in um."""
    return f"{name} {d} {g} {s} {b} {device(kind).model} w={w:g}u l={l:g}u ng=1"


def opvar(kind, name, quantity):
    """Vector of an operating-point quantity of an instance inside its subcircuit."""
    model = device(kind).model
    return f"@n.{name.lower()}.n{model}[{quantity}]"


# PSP names of the quantities that the gm/ID sweep saves
OPVARS = {"gm": "gm", "gds": "gds", "cgg": "cgg", "cgd": "cgd", "vth": "vth"}

# PSP reports cgd as -dQg/dVd, a capacitance of its own sign
CGD_SIGN = 1.0


def mismatch_avt(kind):
    """Threshold mismatch constant of one device (V um): sigma = A / sqrt(W L)."""
    model = f"sg13g2_hv_{device(kind).polarity}mos"
    match = re.search(rf"^\.param {model}_delvto_mm\s*=\s*([-+0-9.eE]+)", _text("sg13g2_moshv_mismatch.lib"),
                      re.M)
    if not match:
        raise FiglioError(f"no mismatch constant of {device(kind).model}")
    return float(match.group(1))


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES  = ("typ", "wcs", "bcs")


def models():
    return pdk_root() / PDK / "libs.tech" / "ngspice" / "models"


def model_lines(process, res="typ", cap="typ", mismatch=False):
    """The ngspice lines that load one corner of the kit."""
    if process not in PROCESSES:
        raise FiglioError(f"sg13g2 has no process corner '{process}'")
    if res not in PASSIVES or cap not in PASSIVES:
        raise FiglioError(f"sg13g2 passive corners are {', '.join(PASSIVES)}")
    suffix = "_mismatch" if mismatch else ""
    folder = models()
    return [
        f".lib {folder / 'cornerMOShv.lib'} mos_{process}{suffix}",
        f".lib {folder / 'cornerRES.lib'} res_{res}{suffix}",
        f".lib {folder / 'cornerCAP.lib'} cap_{cap}{suffix}",
    ]


def prepare(folder):
    """Make a run folder ready for ngspice; returns the environment it needs.
    The kit loads its OSDI models from a .spiceinit beside the deck."""
    source = pdk_root() / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise FiglioError(f"sg13g2 ngspice set-up {source} is missing")
    shutil.copy(source, folder / ".spiceinit")
    return {"PDK": PDK, "PDK_ROOT": str(pdk_root())}


# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Resistor:
    name:  str
    sheet: dict          # passive corner -> ohm per square at tnom
    tc1:   float
    tc2:   float
    tnom:  float


# r3_cmc takes its nominal temperature as 27 C where the card names none
R3_TNOM = 27.0


def _text(name):
    path = models() / name
    if not path.is_file():
        raise FiglioError(f"sg13g2 model file {path} is missing")
    return path.read_text()


@lru_cache(maxsize=None)
def resistor(name):
    """Sheet resistance per passive corner and temperature terms of rsil, rppd or rhigh."""
    if name not in ("rsil", "rppd", "rhigh"):
        raise FiglioError(f"sg13g2 has no resistor '{name}'")
    corners = _text("cornerRES.lib")
    sheet = {}
    for corner in PASSIVES:
        block = re.search(rf"^\.LIB res_{corner}\n(.*?)^\.ENDL res_{corner}", corners, re.M | re.S)
        value = block and re.search(rf"rsh_{name}\s*=\s*([-+0-9.eE]+)", block.group(1))
        if not value:
            raise FiglioError(f"sg13g2 gives no sheet resistance of {name} at res_{corner}")
        sheet[corner] = float(value.group(1))
    card = re.search(rf"^\.model \S+ r3_cmc\n\+rsh=rsh_{name}\n(.*?)(?=^\.ends)", _text("resistors_mod.lib"),
                     re.M | re.S)
    if not card:
        raise FiglioError(f"sg13g2 gives no r3_cmc card of {name}")
    terms = dict(re.findall(r"^\+(tc1|tc2|tnom)=([-+0-9.eE]+)", card.group(1), re.M))
    if "tc1" not in terms or "tc2" not in terms:
        raise FiglioError(f"sg13g2 card of {name} has no temperature coefficients")
    return Resistor(name, sheet, float(terms["tc1"]), float(terms["tc2"]),
                    float(terms.get("tnom", R3_TNOM)))


def sheet_resistance(name, corner="typ", temp=27.0):
    """Ohm per square of a resistor body at a passive corner and temperature."""
    r = resistor(name)
    if corner not in r.sheet:
        raise FiglioError(f"sg13g2 passive corners are {', '.join(PASSIVES)}")
    dt = temp - r.tnom
    return r.sheet[corner] * (1 + r.tc1 * dt + r.tc2 * dt * dt)


@lru_cache(maxsize=None)
def _mim_area():
    corners = _text("cornerCAP.lib")
    values = {}
    for corner in PASSIVES:
        block = re.search(rf"^\.LIB cap_{corner}\n(.*?)^\.ENDL cap_{corner}", corners, re.M | re.S)
        value = block and re.search(r"cap_carea\s*=\s*([-+0-9.eE*]+)", block.group(1))
        if not value or not re.fullmatch(r"[0-9.eE+-]+(\*[0-9.eE+-]+)?", value.group(1)):
            raise FiglioError(f"sg13g2 gives no cmim area capacitance at cap_{corner}")
        factors = [float(part) for part in value.group(1).split("*")]
        values[corner] = factors[0] * (factors[1] if len(factors) > 1 else 1.0)
    return values


def mim_capacitance(area_um2, corner="typ"):
    """Capacitance (F) of a cap_cmim of a given plate area."""
    values = _mim_area()
    if corner not in values:
        raise FiglioError(f"sg13g2 passive corners are {', '.join(PASSIVES)}")
    return values[corner] * area_um2


MIM_DEVICE = "cap_cmim"
RESISTOR_DEVICES = {"rsil": "rsil", "rppd": "rppd", "rhigh": "rhigh"}
