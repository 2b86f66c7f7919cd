# ============================================================================
# fom.py   Transient figure of merit of the letter
# ============================================================================

import math
import re
from pathlib import Path

from figlio import FiglioError

# Table 1 of the letter: on-chip capacitance, over- plus undershoot, ground
# current, load step and edge factor
LETTER = {"c_tot_pf": 5.0, "dv_mv": 30.0 + 70.0, "iq_ua": 243.8, "iload_ma": 100.0, "k": 1.0}
LETTER_FOM_FS = 12.19


def fom_fs(c_tot_pf, dv_mv, iq_ua, iload_ma, k=1.0):
    """K C_TOT dV I_Q / I_LOAD^2 in fs; K is the edge time over 1 us."""
    for name, value in (("c_tot_pf", c_tot_pf), ("dv_mv", dv_mv), ("iq_ua", iq_ua),
                        ("iload_ma", iload_ma), ("k", k)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FiglioError(f"fom: {name} is not a number")
        if value <= 0:
            raise FiglioError(f"fom: {name} must be positive")
    seconds = k * (c_tot_pf * 1e-12) * (dv_mv * 1e-3) * (iq_ua * 1e-6) / (iload_ma * 1e-3) ** 2
    return seconds * 1e15


# ----------------------------------------------------------------------------
# Figure of merit of a design, from signoff's runs
# ----------------------------------------------------------------------------

ILOAD_MA = 10.0              # the load step of every specification of figlio_ldo
EDGE_K   = 1.0               # its 1 us edges
FIGURE   = re.compile(r"^(\w+) = (\S*)\s*$")
NO_CLOAD_PF = 1e-3
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    """A SPICE number with an optional scale letter: 100p, 1e-18, 2.5u."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnumk]?)", text.strip().lower())
    if not match:
        raise FiglioError(f"fom: not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def printed(path, names):
    """Every value a signoff run's log prints under each of names, in order.
    A missing log, a name never printed or a value that is not a number fails."""
    path = Path(path)
    if not path.is_file():
        raise FiglioError(f"fom: no run log {path}")
    found = {name: [] for name in names}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in found:
            try:
                value = float(match.group(2))
            except ValueError:
                raise FiglioError(f"fom: {path}: {match.group(1)} is not a number: {line.strip()!r}") from None
            if not math.isfinite(value):
                raise FiglioError(f"fom: {path}: {match.group(1)} is not a number: {line.strip()!r}")
            found[match.group(1)].append(value)
    for name, values in found.items():
        if not values:
            raise FiglioError(f"fom: {path} prints no {name}")
    return found


def load_step_cases(deck):
    """(VIN, C_L in pF) of each transient of a load_step deck, from the last
    alter of vin's pwl (its final value) and of cload before each tran."""
    deck = Path(deck)
    if not deck.is_file():
        raise FiglioError(f"fom: no load_step deck {deck}")
    vin = cload = None
    cases = []
    for line in deck.read_text().splitlines():
        words = line.split()
        if line.startswith("alter @vin[pwl]"):
            values = line.split("[", 2)[2].strip(" ]").split()
            vin = float(values[-1])
        elif line.startswith("alter cload c"):
            # the deck writes no load capacitor as 1e-18 F
            cload = spice_number(words[-1]) * 1e12
            cload = 0.0 if cload < NO_CLOAD_PF else cload
        elif words and words[0] == "tran":
            if vin is None or cload is None:
                raise FiglioError(f"fom: {deck}: a tran before vin and cload are set")
            cases.append((vin, cload))
    if not cases:
        raise FiglioError(f"fom: {deck} runs no tran")
    return cases


def on_chip_capacitance_pf(netlist, top, device, farad_per_um2):
    """Plate capacitance (pF) of every instance of device in top's hierarchy
    of a SPICE netlist, each subcircuit counted as often as it is placed."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FiglioError(f"fom: no netlist {netlist}")
    cells, current = {}, None
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = cells.setdefault(words[1], {"plates": 0.0, "children": []})
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current is not None and words[0][0] in "xX":
            if device in words:
                size = {key.lower(): value for key, _, value in
                        (word.partition("=") for word in words if "=" in word)}
                try:
                    current["plates"] += float(size["w"]) * float(size["l"])
                except (KeyError, ValueError):
                    raise FiglioError(f"fom: {netlist}: no W and L on {words[0]}") from None
            else:
                ports = [word for word in words[1:] if "=" not in word]
                current["children"].append(ports[-1])
    if top not in cells:
        raise FiglioError(f"fom: {netlist} has no subcircuit {top}")

    def area(name, depth=0):
        if depth > 20:
            raise FiglioError(f"fom: {netlist}: {name} nests too deep")
        cell = cells.get(name)
        if cell is None:
            return 0.0
        return cell["plates"] + sum(area(child, depth + 1) for child in cell["children"])

    return area(top) * farad_per_um2 * 1e12


def design_fom(run, deck, netlist, kit, corner="tt"):
    """The letter's figure of merit of a design at one corner for each C_L of
    the load_step deck: dV the largest undershoot plus overshoot of one case
    at that C_L, I_Q the largest iq_ua of the dc bench, C_TOT the cell's MiM
    plates plus C_L. run is a signoff run folder (build/signoff/NAME)."""
    cases = load_step_cases(deck)
    steps = printed(Path(run) / "spec" / "load_step" / corner / "run.log", ("undershoot_mv", "overshoot_mv"))
    if not len(steps["undershoot_mv"]) == len(steps["overshoot_mv"]) == len(cases):
        raise FiglioError(f"fom: the load_step log at {corner} prints {len(steps['undershoot_mv'])} undershoots "
                          f"and {len(steps['overshoot_mv'])} overshoots for {len(cases)} cases")
    iq = max(printed(Path(run) / "spec" / "dc" / corner / "run.log", ("iq_ua",))["iq_ua"])
    chip = on_chip_capacitance_pf(netlist, "figlio_ldo", kit.MIM_DEVICE, kit.mim_capacitance(1.0))
    result = []
    for cload in sorted({c for _, c in cases}):
        dv = max(u + o for (_, c), u, o in zip(cases, steps["undershoot_mv"], steps["overshoot_mv"]) if c == cload)
        result.append({"cload_pf": cload, "c_tot_pf": chip + cload, "dv_mv": dv, "iq_ua": iq,
                       "fom_fs": fom_fs(chip + cload, dv, iq, ILOAD_MA, EDGE_K)})
    return result
