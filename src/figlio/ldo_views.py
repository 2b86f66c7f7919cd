# ============================================================================
# ldo_views.py   figlio_ldo as xschem views, netlist and benches
# ============================================================================

import json
import math
from pathlib import Path

import jinja2

from figlio import FiglioError
from figlio.netlist import write
from figlio.schematic import Circuit, netlist, schematic_text, symbol_pins, symbol_text, xschemrc_text

TEMPLATES = Path(__file__).resolve().parents[2] / "templates"

NFET = "sky130_fd_pr/nfet_g5v0d10v5.sym"
PFET = "sky130_fd_pr/pfet_g5v0d10v5.sym"
NCORE = "sky130_fd_pr/nfet_01v8.sym"
PCORE = "sky130_fd_pr/pfet_01v8.sym"
PLVT  = "sky130_fd_pr/pfet_01v8_lvt.sym"
NNAT  = "sky130_fd_pr/nfet_05v0_nvt.sym"
POLY = "sky130_fd_pr/res_high_po.sym"
XPOLY = "sky130_fd_pr/res_xhigh_po.sym"
MIM  = "sky130_fd_pr/cap_mim_m3_1.sym"

LDO_PORTS = [("VIN", "inout"), ("VOUT", "inout"), ("VSNS", "in"), ("VREF", "in"), ("EN", "in"), ("VSS", "inout")]

# every device of the sizing and the keys it needs
MOS_KEYS  = ("w_um", "l_um", "fingers")
BODY_KEYS = ("w_um", "l_um")
DEVICES = {
    "ME1": MOS_KEYS, "ME2": MOS_KEYS, "ME3": MOS_KEYS, "ME4": MOS_KEYS,
    "MN1": MOS_KEYS, "MP1": MOS_KEYS, "MP2": MOS_KEYS,
    "MFS": MOS_KEYS, "MNF": MOS_KEYS, "MAT": MOS_KEYS, "MA1": MOS_KEYS, "MA2": MOS_KEYS, "MA3": MOS_KEYS,
    "MA4": MOS_KEYS, "MAO": MOS_KEYS, "CA": MOS_KEYS, "RBH": MOS_KEYS, "RBX": MOS_KEYS,
    "MS1": MOS_KEYS, "MS2": MOS_KEYS, "MS3": MOS_KEYS, "MS4": MOS_KEYS, "MF1": MOS_KEYS, "MF2": MOS_KEYS,
    "CS": MOS_KEYS,
    "M3": MOS_KEYS, "M4": MOS_KEYS, "M5": MOS_KEYS, "M6": MOS_KEYS, "M7": MOS_KEYS, "M8": MOS_KEYS,
    "M9": MOS_KEYS, "M10": MOS_KEYS, "M11": MOS_KEYS,
    "CD": MOS_KEYS, "MDB": MOS_KEYS, "MDC": MOS_KEYS, "MDF": MOS_KEYS, "MDS": MOS_KEYS,
    "MFN": MOS_KEYS, "MFP": MOS_KEYS, "MFG": MOS_KEYS, "MFQ": MOS_KEYS,
    "MPOFF": MOS_KEYS, "MDIS": MOS_KEYS,
    "M12": MOS_KEYS, "M13": MOS_KEYS, "M14": MOS_KEYS, "M15": MOS_KEYS, "M16": MOS_KEYS,
    "M19": MOS_KEYS, "M20": MOS_KEYS, "M21": MOS_KEYS, "M22": MOS_KEYS, "M23": MOS_KEYS,
    "M17": MOS_KEYS, "M17L": MOS_KEYS, "M18": MOS_KEYS, "MRU": MOS_KEYS, "MPU": MOS_KEYS,
    "MB1": MOS_KEYS, "MB2": MOS_KEYS, "M24": MOS_KEYS, "M25": MOS_KEYS, "M25L": MOS_KEYS, "MSD": MOS_KEYS, "MSDOFF": MOS_KEYS, "MRD": MOS_KEYS,
    "MPD": MOS_KEYS, "MGPD": MOS_KEYS, "MGPDL": MOS_KEYS, "MGPU": MOS_KEYS, "MGPUL": MOS_KEYS,
    "MAOFF": MOS_KEYS, "MBOFF": MOS_KEYS, "CF": MOS_KEYS, "CFF": MOS_KEYS,
    "MTR": MOS_KEYS, "MTB": MOS_KEYS, "CX": MOS_KEYS,
    "MVS": MOS_KEYS, "MVD": MOS_KEYS, "MVN": MOS_KEYS, "MVIN": MOS_KEYS, "MVIP": MOS_KEYS, "RVD": MOS_KEYS,
    "RVL": MOS_KEYS, "MGH": MOS_KEYS, "MDA": MOS_KEYS, "MDV": MOS_KEYS, "MVE": MOS_KEYS, "CVB": MOS_KEYS,
    "RH": MOS_KEYS, "RT": MOS_KEYS, "RB": MOS_KEYS, "MVH": MOS_KEYS, "MVA": MOS_KEYS, "MVK": MOS_KEYS,
    "MVSD": MOS_KEYS, "CDT": MOS_KEYS, "CDB": MOS_KEYS, "CCO": MOS_KEYS,
    "MCT": MOS_KEYS, "MCA": MOS_KEYS, "MCB": MOS_KEYS, "MCC": MOS_KEYS, "MCD": MOS_KEYS, "MCO": MOS_KEYS,
    "MCIP": MOS_KEYS, "MCIN": MOS_KEYS, "MCJP": MOS_KEYS, "MCJN": MOS_KEYS,
    "MKP": MOS_KEYS, "MKL": MOS_KEYS, "MKN": MOS_KEYS, "MKW": MOS_KEYS, "MKE": MOS_KEYS,
    "MLT": MOS_KEYS, "MLA": MOS_KEYS, "MLB": MOS_KEYS, "MLC": MOS_KEYS, "MLD": MOS_KEYS, "MLO": MOS_KEYS, "MLL": MOS_KEYS, "MLS": MOS_KEYS,
    "MLR": MOS_KEYS, "MLE": MOS_KEYS, "MLV": MOS_KEYS, "MLIP": MOS_KEYS, "MLIN": MOS_KEYS, "MLKP": MOS_KEYS,
    "MLKN": MOS_KEYS, "CL": MOS_KEYS, "MLG": MOS_KEYS,
    "M0": ("cells",),
    "R1": BODY_KEYS, "R2": BODY_KEYS, "RC": BODY_KEYS, "CC": ("w_um", "l_um", "units"),
}


def sizing_path(kit):
    return Path("designs") / kit.NAME / "sizing.json"


# ----------------------------------------------------------------------------
# Sizing file
# ----------------------------------------------------------------------------

def read_sizing(kit, path=None):
    """The committed sizing of figlio_ldo: every device with positive sizes,
    whole finger counts, and nothing unknown."""
    path = Path(path or sizing_path(kit))
    if not path.is_file():
        raise FiglioError(f"sizing {path} is missing (run 'figlio hand --kit {kit.NAME} --write')")
    try:
        sizing = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FiglioError(f"sizing {path} is garbled: {error}") from None
    devices = sizing.get("devices") if isinstance(sizing, dict) else None
    if not isinstance(devices, dict):
        raise FiglioError(f"sizing {path} has no table of devices")
    missing = [name for name in DEVICES if name not in devices]
    unknown = sorted(name for name in devices if name not in DEVICES)
    if missing or unknown:
        raise FiglioError(f"sizing {path}: missing {', '.join(missing) or 'nothing'}, "
                          f"unknown {', '.join(unknown) or 'nothing'}")
    for name, keys in DEVICES.items():
        entry = devices[name]
        if not isinstance(entry, dict) or sorted(entry) != sorted(keys):
            raise FiglioError(f"sizing {path}: {name} must hold {', '.join(keys)}, not {entry!r}")
        for key in keys:
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise FiglioError(f"sizing {path}: {name}.{key} is not a positive number: {value!r}")
            if key in ("fingers", "cells", "units") and value != int(value):
                raise FiglioError(f"sizing {path}: {name}.{key} is not a whole number: {value!r}")
    return sizing


# ----------------------------------------------------------------------------
# Circuits
# ----------------------------------------------------------------------------

def _mos(circuit, symbol, name, size, d, g, s, b):
    """A device of several fingers, one instance a finger."""
    model = Path(symbol).stem
    for i in range(int(size["fingers"])):
        circuit.add(f"{name}_{i + 1}", symbol, {"D": d, "G": g, "S": s, "B": b}, L=size["l_um"],
                    W=size["w_um"], nf=1, mult=1, model=model, spiceprefix="X")


def _series(circuit, symbol, name, size, d, g, s, b):
    """A device of several fingers in series from s to d, one instance a finger."""
    count = int(size["fingers"])
    nets = [s] + [f"{name}_{i + 1}" for i in range(count - 1)] + [d]
    for i in range(count):
        circuit.add(f"{name}_{i + 1}", symbol, {"D": nets[i + 1], "G": g, "S": nets[i], "B": b}, L=size["l_um"],
                    W=size["w_um"], nf=1, mult=1, model=Path(symbol).stem, spiceprefix="X")


def _poly(circuit, name, size, p, m, body="VSS"):
    circuit.add(name, POLY, {"P": p, "M": m, "B": body}, W=size["w_um"], L=size["l_um"], model="res_high_po",
                spiceprefix="X", mult=1)


def _segments(circuit, symbol, name, size, p, m):
    """A poly body of several equal segments in series."""
    count = int(size["fingers"])
    nets = [p] + [f"{name}_{i + 1}" for i in range(count - 1)] + [m]
    for i in range(count):
        circuit.add(f"{name}_{i + 1}", symbol, {"P": nets[i], "M": nets[i + 1], "B": "VSS"}, W=size["w_um"],
                    L=size["l_um"], model=Path(symbol).stem, spiceprefix="X", mult=1)


def _xpoly(circuit, name, size, p, m):
    _segments(circuit, XPOLY, name, size, p, m)


def enable_stage(sizes):
    """EN to the VIN domain: a ratioed inverter with a weak long PMOS, so EN
    drives gates only, then a full inverter."""
    circuit = Circuit("figlio_en", [("VIN", "inout"), ("EN", "in"), ("EN_HV", "out"), ("ENB", "out"),
                                    ("VSS", "inout")], about="EN input stage")
    _mos(circuit, NFET, "ME1", sizes["ME1"], "ENB", "EN", "VSS", "VSS")
    _mos(circuit, PFET, "ME2", sizes["ME2"], "ENB", "EN", "VIN", "VIN")
    _mos(circuit, PFET, "ME3", sizes["ME3"], "EN_HV", "ENB", "VIN", "VIN")
    _mos(circuit, NFET, "ME4", sizes["ME4"], "EN_HV", "ENB", "VSS", "VSS")
    return circuit


def vin_detector(sizes):
    """VL high while VIN is below the comparator's threshold, VLB its
    complement. A divider of VIN (RH, RT over RB) against VREF sets the
    threshold by a ratio of one resistor body, CDT over CDB the same ratio
    at the instant EN or VIN steps, and MVH, which shorts RH once VIN is good,
    gives the hysteresis. Below the comparator's working voltage the first
    stage (a PMOS diode and an NMOS threshold) holds VL high on its own; above
    it, while the comparator sees VIN low, MVK cuts MVN from VSS and MVA pulls
    VL to NS. VLB rises slowly into CVB, so that G is let go only once a
    returning VIN has come up. With EN low, MVS and MVSD cut the detector's
    current, MVE holds VL low and MCO holds the comparator's output at VSS."""
    circuit = Circuit("figlio_vdet", [("VIN", "inout"), ("ENB", "in"), ("VREF", "in"), ("PB", "in"),
                                      ("VL", "out"), ("VLB", "out"), ("VSS", "inout")], about="VIN detector")
    _mos(circuit, PFET, "MVS", sizes["MVS"], "NS", "ENB", "VIN", "VIN")
    _mos(circuit, PFET, "MVD", sizes["MVD"], "N2", "N2", "NS", "VIN")
    _xpoly(circuit, "RVD", sizes["RVD"], "N2", "VSS")
    # MVA keeps VL from being held by res_xhigh_po bodies alone, on which
    # ngspice found operating points hundreds of volts away, where the body's
    # voltage coefficient turns its resistance negative
    _mos(circuit, NFET, "MVN", sizes["MVN"], "VL", "N2", "NA", "VSS")
    _mos(circuit, NFET, "MVK", sizes["MVK"], "NA", "OK", "VSS", "VSS")
    _mos(circuit, PFET, "MVA", sizes["MVA"], "VL", "OK", "NS", "VIN")
    _xpoly(circuit, "RVL", sizes["RVL"], "NS", "VL")
    _mos(circuit, NFET, "MVE", sizes["MVE"], "VL", "ENB", "VSS", "VSS")
    _mos(circuit, NFET, "MVIN", sizes["MVIN"], "VLB", "VL", "VSS", "VSS")
    _mos(circuit, PFET, "MVIP", sizes["MVIP"], "VLB", "VL", "VIN", "VIN")
    _mim(circuit, "CVB", sizes["CVB"], "VLB", "VSS")

    # divider: VD = VIN RB / (RH + RT + RB) while VIN is low, RH shorted by
    # MVH once it is good. It has a switch of its own, because the crowbar
    # current of MVA and MVK while OK moves sags NS and would hold VD back.
    _mos(circuit, PFET, "MVSD", sizes["MVSD"], "ND", "ENB", "VIN", "VIN")
    _xpoly(circuit, "RH", sizes["RH"], "ND", "NH")
    _xpoly(circuit, "RT", sizes["RT"], "NH", "VD")
    _xpoly(circuit, "RB", sizes["RB"], "VD", "VSS")
    _mim(circuit, "CDT", sizes["CDT"], "ND", "VD")
    _mim(circuit, "CDB", sizes["CDB"], "VD", "VSS")
    _mos(circuit, PFET, "MVH", sizes["MVH"], "NH", "OKB", "ND", "VIN")

    # comparator on PB: CO high while VD stands below VREF, and while the
    # tail starves, since MCB then takes what current there is
    _mos(circuit, PFET, "MCT", sizes["MCT"], "CT", "PB", "VIN", "VIN")
    _mos(circuit, PFET, "MCA", sizes["MCA"], "CD", "VREF", "CT", "CT")
    _mos(circuit, PFET, "MCB", sizes["MCB"], "CO", "VD", "CT", "CT")
    _mos(circuit, NFET, "MCC", sizes["MCC"], "CD", "CD", "VSS", "VSS")
    _mos(circuit, NFET, "MCD", sizes["MCD"], "CO", "CD", "VSS", "VSS")
    # held at VIN instead, CO would feed MCB backwards into the tail
    _mos(circuit, NFET, "MCO", sizes["MCO"], "CO", "ENB", "VSS", "VSS")

    # CCO takes what MCB passes while the mirror's gate CD charges after EN
    # rises; without it CO passed the inverter's threshold for 0.3 us at
    # ss_hot, and VLB, discharged at once, let G go only 2.5 us later
    _mim(circuit, "CCO", sizes["CCO"], "CO", "VSS")
    _mos(circuit, PFET, "MCIP", sizes["MCIP"], "OK", "CO", "VIN", "VIN")
    _mos(circuit, NFET, "MCIN", sizes["MCIN"], "OK", "CO", "VSS", "VSS")
    _mos(circuit, PFET, "MCJP", sizes["MCJP"], "OKB", "OK", "VIN", "VIN")
    _mos(circuit, NFET, "MCJN", sizes["MCJN"], "OKB", "OK", "VSS", "VSS")
    return circuit


def start_latch(sizes):
    """The start latch: LS is set (high, at VIN) while EN is low or VIN is
    below the core's working voltage, and cleared by a level, FB above the
    comparator's threshold while the bias runs, as soon as both set
    conditions have ended."""
    circuit = Circuit("figlio_latch", [("VIN", "inout"), ("FB", "in"), ("VREF", "in"), ("PB", "in"), ("NB", "in"),
                                       ("EN_HV", "in"), ("ENB", "in"), ("VL", "in"), ("VLB", "in"), ("LS", "out"),
                                       ("VSS", "inout")],
                      about="start latch")
    # comparator: MLA on VREF is 3/2 of MLB on FB, so LA rises once FB stands
    # within 17 to 24 mV of VREF (a dc sweep at the nine corners), inside OTA
    # A's least trip of 24.7 mV; its tail is on PB, so it is off with the bias
    _mos(circuit, PFET, "MLT", sizes["MLT"], "LT", "PB", "VIN", "VIN")
    _mos(circuit, PFET, "MLA", sizes["MLA"], "LA", "VREF", "LT", "LT")
    _mos(circuit, PFET, "MLB", sizes["MLB"], "LC", "FB", "LT", "LT")
    _mos(circuit, NFET, "MLC", sizes["MLC"], "LC", "LC", "VSS", "VSS")
    _mos(circuit, NFET, "MLD", sizes["MLD"], "LA", "LC", "VSS", "VSS")
    # LA is held low while EN or VIN is low, so that it starts low with the
    # bias, before the pair can read FB (an LA left high from the off state
    # cleared the latch within 0.4 us of EN's edge)
    _mos(circuit, NFET, "MLO", sizes["MLO"], "LA", "ENB", "VSS", "VSS")
    _mos(circuit, NFET, "MLL", sizes["MLL"], "LA", "VL", "VSS", "VSS")

    # set, which wins over the reset: MLE while EN is low, MLV while the VIN
    # detector sees VIN low
    _mos(circuit, PFET, "MLE", sizes["MLE"], "LS", "EN_HV", "VIN", "VIN")
    _mos(circuit, PFET, "MLV", sizes["MLV"], "LS", "VLB", "VIN", "VIN")

    # reset: MLS on LA in series with MLR on NB, a current of the bias, so
    # an unbiased comparator, whatever LA it leaves, cannot clear the latch
    _mos(circuit, NFET, "MLS", sizes["MLS"], "LS", "LA", "LR", "VSS")
    _mos(circuit, NFET, "MLR", sizes["MLR"], "LR", "NB", "VSS", "VSS")

    # the state: MLIP and MLIN drive LSB, and the weak keepers hold LS
    _mos(circuit, PFET, "MLIP", sizes["MLIP"], "LSB", "LS", "VIN", "VIN")
    _mos(circuit, NFET, "MLIN", sizes["MLIN"], "LSB", "LS", "VSS", "VSS")
    _series(circuit, PFET, "MLKP", sizes["MLKP"], "LS", "LSB", "VIN", "VIN")
    _mos(circuit, NFET, "MLKN", sizes["MLKN"], "LS", "LSB", "VSS", "VSS")

    # CL: the reset's current of the bias takes about 1 us to pull LS through
    # VIN / 2, so a glitch of LA does not clear the latch (without it, LA's
    # rise as the tail started before the mirror did cleared the latch at
    # once on EN's edge at sf_hot, VIN 3.6 V, and OTA A's firing overshot
    # VOUT by 80.9 mV)
    _mim(circuit, "CL", sizes["CL"], "LS", "VSS")
    return circuit


def bias_cell(sizes):
    """VREF forced across RBH and RBX in series by the loop MA1 to MA4 and
    the native follower MNF; MP1 carries VREF / (RBH + RBX) and MP2 copies it
    into MN1. The start-up branch and the power-down switches come after."""
    circuit = Circuit("figlio_bias", [("VIN", "inout"), ("EN_HV", "in"), ("ENB", "in"), ("VREF", "in"),
                                      ("NB", "out"), ("PB", "out"), ("VSS", "inout")], about="VREF over R bias")
    _mos(circuit, PFET, "MP1", sizes["MP1"], "PB", "PB", "VIN", "VIN")
    _mos(circuit, PFET, "MP2", sizes["MP2"], "NB", "PB", "VIN", "VIN")
    _mos(circuit, NFET, "MN1", sizes["MN1"], "NB", "NB", "VSS", "VSS")
    _mos(circuit, NNAT, "MNF", sizes["MNF"], "PB", "A", "VR", "VSS")
    _segments(circuit, POLY, "RBH", sizes["RBH"], "VR", "RM")
    _segments(circuit, XPOLY, "RBX", sizes["RBX"], "RM", "RL")

    # MFS opens the mix while EN is low, because MNF, being native, still
    # conducts some 100 nA at VGS 0 V and 125 C. Drawn between PB and MNF it
    # let ngspice's gmin stepping settle on a false state with PB below VSS
    # (ss_hot, VIN 2.7 V, 10 mA), so it sits at the foot of the mix.
    _mos(circuit, NFET, "MFS", sizes["MFS"], "RL", "EN_HV", "VSS", "VSS")

    # The pair sits in its own well, and MNF is native, so that A stays well
    # below the pair's common source at -40 C and VIN 2.7 V.
    _mos(circuit, PFET, "MAT", sizes["MAT"], "T", "PB", "VIN", "VIN")
    _mos(circuit, PFET, "MA1", sizes["MA1"], "AX", "VREF", "T", "T")
    _mos(circuit, PFET, "MA2", sizes["MA2"], "A", "VR", "T", "T")
    _mos(circuit, NFET, "MA3", sizes["MA3"], "AX", "AX", "VSS", "VSS")
    _mos(circuit, NFET, "MA4", sizes["MA4"], "A", "AX", "VSS", "VSS")
    _mim(circuit, "CA", sizes["CA"], "A", "VSS")

    # Start-up: EN_HV rising, by EN or with VIN, kicks X up through CS, and MS1
    # then draws current through MP1 and MN1, which opens the loop's tail MAT.
    # Once the bias runs, MS2 holds X low against the weak MS3, which lifts X
    # whenever the bias sits at zero current with EN high, so that the cell
    # also starts without an edge (a dc operating point found the zero state
    # at sf_cold while MS3 mirrored PB). MS3's fingers are in series: one
    # finger of 0.5/20 um outdrew MS2 at VIN 3.6 V at the cold corners and tt,
    # lifting X to about 2 V and the quiescent current by 11 uA at ff_cold.
    _mim(circuit, "CS", sizes["CS"], "EN_HV", "X")
    _mos(circuit, NFET, "MS1", sizes["MS1"], "PB", "X", "NB", "VSS")
    _mos(circuit, NFET, "MS2", sizes["MS2"], "X", "NB", "VSS", "VSS")
    _series(circuit, PFET, "MS3", sizes["MS3"], "X", "ENB", "VIN", "VIN")

    # power-down
    _mos(circuit, NFET, "MS4", sizes["MS4"], "X", "ENB", "VSS", "VSS")
    _mos(circuit, NFET, "MF1", sizes["MF1"], "NB", "ENB", "VSS", "VSS")
    _mos(circuit, PFET, "MF2", sizes["MF2"], "PB", "EN_HV", "VIN", "VIN")
    _mos(circuit, NFET, "MAO", sizes["MAO"], "A", "ENB", "VSS", "VSS")
    return circuit


def error_amplifier(sizes):
    """Symmetrical OTA M1 to M11 with the PMOS pair figlio_inpair."""
    circuit = Circuit("figlio_ea", [("VIN", "inout"), ("VREF", "in"), ("FB", "in"), ("NB", "in"),
                                    ("G", "out"), ("D", "out"), ("VSS", "inout")], about="error amplifier")
    _mos(circuit, NFET, "M11", sizes["M11"], "PT", "NB", "VSS", "VSS")
    _mos(circuit, PFET, "M10", sizes["M10"], "PT", "PT", "VIN", "VIN")
    _mos(circuit, PFET, "M9", sizes["M9"], "TAIL", "PT", "VIN", "VIN")
    circuit.add("XM1M2", "figlio_inpair.sym", {"INP": "VREF", "INN": "FB", "DA": "DA", "DB": "DB", "S": "TAIL"})
    _mos(circuit, NFET, "M3", sizes["M3"], "DA", "DA", "VSS", "VSS")
    _mos(circuit, NFET, "M4", sizes["M4"], "DB", "DB", "VSS", "VSS")
    _mos(circuit, NFET, "M5", sizes["M5"], "D5", "DA", "VSS", "VSS")
    _mos(circuit, NFET, "M6", sizes["M6"], "G", "DB", "VSS", "VSS")
    _mos(circuit, PFET, "M7", sizes["M7"], "D5", "D5", "VIN", "VIN")
    _mos(circuit, PFET, "M8", sizes["M8"], "G", "D5", "VIN", "VIN")

    # VIN-rise feed-forward. CD turns dVIN/dt into a current in the diode MDC,
    # which MDB holds just on so that it answers at once and MDF keeps from
    # falling far below VSS when VIN drops. MFN copies it, MFQ takes a standing
    # share, and MFP/MFG pass only the excess into G, so G follows a rising VIN
    # without the EA slewing it through Cc. D leaves the cell for the sink MDS.
    _mim(circuit, "CD", sizes["CD"], "VIN", "D")
    _mos(circuit, PFET, "MDB", sizes["MDB"], "D", "PT", "VIN", "VIN")
    _mos(circuit, NFET, "MDC", sizes["MDC"], "D", "D", "VSS", "VSS")
    _mos(circuit, NFET, "MDF", sizes["MDF"], "VIN", "NB", "D", "VSS")
    _mos(circuit, NFET, "MFN", sizes["MFN"], "F", "D", "VSS", "VSS")
    _mos(circuit, PFET, "MFP", sizes["MFP"], "F", "F", "VIN", "VIN")
    _mos(circuit, PFET, "MFG", sizes["MFG"], "G", "F", "VIN", "VIN")
    _mos(circuit, PFET, "MFQ", sizes["MFQ"], "F", "PT", "VIN", "VIN")
    return circuit


# the letter's names of each fast OTA: tail, wide input, narrow input, diode, output
OTA_A = ("M12", "M13", "M14", "M15", "M16")
OTA_B = ("M19", "M20", "M21", "M22", "M23")


def fast_ota(name, names, sizes, coupled=False):
    """Five-transistor OTA of core devices on VOUT, with a pfet_01v8_lvt pair
    in its own well. The wide side, on INW, feeds the NMOS diode, so at equal
    inputs the mirror sinks more than the narrow side gives and OUT idles low;
    OUT goes high once INN stands below INW by the built-in offset that the
    width ratio sets. coupled adds CX from VOUT into the diode node X, which
    pulls the mirror off as VOUT falls."""
    tail, wide, narrow, diode, out = names
    circuit = Circuit(name, [("VOUT", "inout"), ("INW", "in"), ("INN", "in"), ("PBV", "in"), ("OUT", "out"),
                             ("VSS", "inout")], about="fast OTA")
    _mos(circuit, PCORE, tail, sizes[tail], "T", "PBV", "VOUT", "VOUT")
    _mos(circuit, PLVT, wide, sizes[wide], "X", "INW", "T", "T")
    _mos(circuit, PLVT, narrow, sizes[narrow], "OUT", "INN", "T", "T")
    _mos(circuit, NCORE, diode, sizes[diode], "X", "X", "VSS", "VSS")
    _mos(circuit, NCORE, out, sizes[out], "OUT", "X", "VSS", "VSS")
    if coupled:
        _mim(circuit, "CX", sizes["CX"], "VOUT", "X")
    return circuit


def _mim(circuit, name, size, top, bottom):
    for i in range(int(size["fingers"])):
        circuit.add(f"{name}_{i + 1}", MIM, {"c0": top, "c1": bottom}, W=size["w_um"], L=size["l_um"], MF=1,
                    model="cap_mim_m3_1", spiceprefix="X")


def enhancement(circuit, sizes):
    """The transient enhancement loop in the top cell. The gates of MGPD,
    MPU, MGPU and MPD are the labelled nets GPD, PU, GPU and PD.

    OTA A fires when FB falls below VREF by its trip: MGPD, limited by the
    mirror MGPDL, pulls G down, and INV1 (M17 limited by M17L against the weak
    M18) pulls PU down into the diode MRU, so MPU injects a mirror of M17L's
    current into VOUT. OTA B fires when FB rises above VREF by its trip: the
    VIN-powered ratioed inverter INVB (MB1 against the weak MB2) pulls GPU
    down, so MGPU, limited by MGPUL, pulls G up, and INV2 (M25 limited by
    M25L against M24) lifts PD into the diode MRD, so MPD sinks a mirror of
    M25L's current from VOUT. EN low holds both OTA outputs low through MAOFF
    and MBOFF, which leaves every injector off."""
    # The fast OTAs run from VOUT, so their tails are part of M0's load. MTR
    # takes their reference from the bias into the core diode MTB.
    _mos(circuit, NFET, "MTR", sizes["MTR"], "PBV", "NB", "VSS", "VSS")
    _mos(circuit, PCORE, "MTB", sizes["MTB"], "PBV", "PBV", "VOUT", "VOUT")
    circuit.add("XOTAA", "figlio_ota_a.sym", {"VOUT": "VOUT", "INW": "VREF", "INN": "FB", "PBV": "PBV",
                                              "OUT": "GPD", "VSS": "VSS"})
    _mos(circuit, NFET, "MAOFF", sizes["MAOFF"], "GPD", "ENB", "VSS", "VSS")
    _mos(circuit, NFET, "MGPD", sizes["MGPD"], "G", "GPD", "GL", "VSS")
    _mos(circuit, NFET, "MGPDL", sizes["MGPDL"], "GL", "NB", "VSS", "VSS")
    _mos(circuit, PFET, "M18", sizes["M18"], "PU", "GPD", "VIN", "VIN")
    _mos(circuit, NFET, "M17", sizes["M17"], "PU", "GPD", "NI", "VSS")
    _mos(circuit, NFET, "M17L", sizes["M17L"], "NI", "NB", "VSS", "VSS")
    _mos(circuit, PFET, "MRU", sizes["MRU"], "PU", "PU", "VIN", "VIN")
    _mos(circuit, PFET, "MPU", sizes["MPU"], "VOUT", "PU", "VIN", "VIN")

    circuit.add("XOTAB", "figlio_ota_b.sym", {"VOUT": "VOUT", "INW": "FB", "INN": "VREF", "PBV": "PBV",
                                              "OUT": "OB", "VSS": "VSS"})
    _mos(circuit, NFET, "MBOFF", sizes["MBOFF"], "OB", "ENB", "VSS", "VSS")
    _mos(circuit, PFET, "MB2", sizes["MB2"], "GPU", "OB", "VIN", "VIN")
    _mos(circuit, NFET, "MB1", sizes["MB1"], "GPU", "OB", "VSS", "VSS")
    _mos(circuit, PFET, "MGPU", sizes["MGPU"], "G", "GPU", "GH", "VIN")
    _mos(circuit, PFET, "MGPUL", sizes["MGPUL"], "GH", "PB", "VIN", "VIN")
    _mos(circuit, NFET, "M24", sizes["M24"], "PD", "GPU", "VSS", "VSS")
    _mos(circuit, PFET, "M25", sizes["M25"], "PD", "GPU", "NP", "VIN")
    _mos(circuit, PFET, "M25L", sizes["M25L"], "NP", "PB", "VIN", "VIN")
    # MSD, fingers of M0 with their gates on G, adds a share of M0's current to
    # M25L's, so that MPD's firing current follows the load that M0 carried;
    # with M25 off, NP stands at VIN and MSD draws nothing; MSDOFF holds NP at
    # VIN while EN is low, when M25L, M25 and MSD are all off
    _mos(circuit, PFET, "MSD", sizes["MSD"], "NP", "G", "VIN", "VIN")
    _mos(circuit, PFET, "MSDOFF", sizes["MSDOFF"], "NP", "EN_HV", "VIN", "VIN")
    _mos(circuit, NFET, "MRD", sizes["MRD"], "PD", "PD", "VSS", "VSS")
    _mos(circuit, NFET, "MPD", sizes["MPD"], "VOUT", "PD", "VSS", "VSS")

    # CF ties G to VOUT beside Rc, so that G follows a fast VOUT step and M0
    # answers before any OTA; CFF carries a fast VOUT step to FB past R1
    _mim(circuit, "CF", sizes["CF"], "G", "VOUT")
    _mim(circuit, "CFF", sizes["CFF"], "FB", "VSNS")


def regulator(sizes):
    """figlio_ldo: the regulation loop with its bias, EN stage and power-down,
    and the transient enhancement loop."""
    circuit = Circuit("figlio_ldo", LDO_PORTS, about="regulator")
    circuit.add("XEN", "figlio_en.sym", {"VIN": "VIN", "EN": "EN", "EN_HV": "EN_HV", "ENB": "ENB", "VSS": "VSS"})
    circuit.add("XBIAS", "figlio_bias.sym", {"VIN": "VIN", "EN_HV": "EN_HV", "ENB": "ENB", "VREF": "VREF",
                                             "NB": "NB", "PB": "PB", "VSS": "VSS"})
    circuit.add("XEA", "figlio_ea.sym", {"VIN": "VIN", "VREF": "VREF", "FB": "FB", "NB": "NB", "G": "G",
                                         "D": "D", "VSS": "VSS"})

    # MDS sinks from VOUT what Cc couples into it while G follows a rising VIN
    _mos(circuit, NFET, "MDS", sizes["MDS"], "VOUT", "D", "VSS", "VSS")
    for i in range(int(sizes["M0"]["cells"])):
        circuit.add(f"XM0C_{i + 1}", "figlio_pass.sym", {"VIN": "VIN", "G": "G", "VOUT": "VOUT"})
    _poly(circuit, "R1", sizes["R1"], "VSNS", "FB")
    _poly(circuit, "R2", sizes["R2"], "FB", "VSS")
    for i in range(int(sizes["CC"]["units"])):
        circuit.add(f"CC_{i + 1}", MIM, {"c0": "G", "c1": "CR"}, W=sizes["CC"]["w_um"], L=sizes["CC"]["l_um"],
                    MF=1, model="cap_mim_m3_1", spiceprefix="X")
    _poly(circuit, "RC", sizes["RC"], "CR", "VOUT")
    _mos(circuit, PFET, "MPOFF", sizes["MPOFF"], "G", "EN_HV", "VIN", "VIN")

    # While VIN is too low for the core, MGH holds G at VIN, MDA holds OTA A's
    # output low and MDV discharges VOUT, which G's rise with VIN would
    # otherwise lift through Cc and CF
    circuit.add("XVDET", "figlio_vdet.sym", {"VIN": "VIN", "ENB": "ENB", "VREF": "VREF", "PB": "PB", "VL": "VL",
                                             "VLB": "VLB", "VSS": "VSS"})
    _mos(circuit, PFET, "MGH", sizes["MGH"], "G", "VLB", "VIN", "VIN")
    _mos(circuit, NFET, "MDA", sizes["MDA"], "GPD", "VL", "VSS", "VSS")
    _mos(circuit, NFET, "MDV", sizes["MDV"], "VOUT", "VL", "VSS", "VSS")
    _mos(circuit, NFET, "MDIS", sizes["MDIS"], "VOUT", "ENB", "VSS", "VSS")

    # The start latch disarms MGPD and MPU while VOUT comes up: MLG holds OTA
    # A's output low while LS is high; OTA B and MPD stay armed
    circuit.add("XLATCH", "figlio_latch.sym", {"VIN": "VIN", "FB": "FB", "VREF": "VREF", "PB": "PB", "NB": "NB",
                                               "EN_HV": "EN_HV", "ENB": "ENB", "VL": "VL", "VLB": "VLB", "LS": "LS",
                                               "VSS": "VSS"})
    _mos(circuit, NFET, "MLG", sizes["MLG"], "GPD", "LS", "VSS", "VSS")

    # Turn-on switch: while VOUT is below MKN's threshold, KON stays high and
    # MKW, in series with MKE, pulls G towards VOUT. G falls to M0's threshold
    # many times faster than the EA's slew alone would take it, and the charge
    # that leaves Cc and CF goes into VOUT instead of dragging it below VSS.
    # MKP sets KON at VIN while EN is low, MKE keeps the path open then, and
    # the weak MKL holds KON high after a brown-out; once VOUT passes MKN's
    # threshold, KON falls and the path is off, with only MKL's current left.
    _mos(circuit, PFET, "MKP", sizes["MKP"], "KON", "EN_HV", "VIN", "VIN")
    _mos(circuit, PFET, "MKL", sizes["MKL"], "KON", "PB", "VIN", "VIN")
    _mos(circuit, NFET, "MKN", sizes["MKN"], "KON", "VOUT", "VSS", "VSS")
    _mos(circuit, NFET, "MKW", sizes["MKW"], "G", "KON", "KE", "VSS")
    _mos(circuit, NFET, "MKE", sizes["MKE"], "KE", "EN_HV", "VOUT", "VSS")
    enhancement(circuit, sizes)
    return circuit


def drawn_cell(record):
    """A drawn cell (figlio_pass, figlio_inpair) as a circuit, from its record."""
    directions = {"G": "in", "INP": "in", "INN": "in"}
    circuit = Circuit(record.name, [(port, directions.get(port, "inout")) for port in record.ports],
                      about="drawn cell")
    for name, d, g, s, b, model, w, l in record.devices:
        symbol = f"sky130_fd_pr/{model.replace('sky130_fd_pr__', '')}.sym"
        circuit.add(name, symbol, {"D": d, "G": g, "S": s, "B": b}, L=l, W=w, nf=1, mult=1,
                    model=model.replace("sky130_fd_pr__", ""), spiceprefix="X")
    return circuit


def circuits(sizing, records):
    sizes = sizing["devices"]
    return [drawn_cell(record) for record in records] + \
        [enable_stage(sizes), vin_detector(sizes), start_latch(sizes), bias_cell(sizes), error_amplifier(sizes),
         fast_ota("figlio_ota_a", OTA_A, sizes, coupled=True),
         fast_ota("figlio_ota_b", OTA_B, sizes), regulator(sizes)]


# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

def build(kit, records, sizing):
    """Write xschem/KIT/*.sch and *.sym, the netlist designs/KIT/figlio_ldo.spice
    that xschem writes from them, and the benches, from a sizing read by
    read_sizing."""
    generator = f"figlio views --kit {kit.NAME} from {sizing_path(kit)}"
    folder = Path("xschem") / kit.NAME
    found = circuits(sizing, records)
    write(folder / "xschemrc", xschemrc_text(kit.xschem_rc()))
    written = [folder / "xschemrc"]

    symbols = {}
    for circuit in found:
        text = symbol_text(circuit, generator)
        write(folder / f"{circuit.name}.sym", text)
        written.append(folder / f"{circuit.name}.sym")

    def find_symbol(name):
        if name not in symbols:
            own = folder / name
            symbols[name] = symbol_pins(own if own.is_file() else kit.xschem_symbols() / name)
        return symbols[name]

    for circuit in found:
        write(folder / f"{circuit.name}.sch", schematic_text(circuit, find_symbol, generator))
        written.append(folder / f"{circuit.name}.sch")

    out = Path("designs") / kit.NAME / "figlio_ldo.spice"
    netlist(folder, "figlio_ldo", out, kit.xschem_env(),
            f"* figlio_ldo.spice  written by xschem from {folder}/figlio_ldo.sch ({generator})")
    written.append(out)
    written += benches(kit, sizing)
    return written


def benches(kit, sizing):
    """Render every bench template of the kit into benches/KIT."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    written = []
    for name in ("dc", "ac", "enable", "load_step", "mismatch"):
        template = f"{kit.NAME}_{name}.sp.j2"
        if not (TEMPLATES / template).is_file():
            continue
        text = environment.get_template(template).render(kit=kit.NAME, generator=f"figlio views --kit {kit.NAME}",
                                                         template=template, hand=sizing.get("hand", {}))
        path = Path("benches") / kit.NAME / f"{name}.sp"
        write(path, text)
        written.append(path)
    return written
