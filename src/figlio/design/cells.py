# ============================================================================
# design/cells.py   Hand sizing of the pass device and input pair
# ============================================================================

import math

from figlio import FiglioError, read_toml
from figlio.design.mos import drain_current, pair_offset_sigma

# pass device operating point: VIN at its lowest, VOUT 1.8 V, G 0.3 V
PASS_VSG      = 2.4
PASS_VSD      = 0.9
PASS_FINGER_W = 10.0
PASS_L        = 0.5
# room for the hand model's error and the wiring
PASS_MARGIN   = 1.1

# input pair: two-finger units per side, laid ABBA
PAIR_L        = 5.0
PAIR_UNITS    = 2
# a 3-sigma figure from 40 samples lies within 1.35 times the true one
# at three standard errors (1 / sqrt(2 * 39) each)
PAIR_MARGIN   = 1.35


def read_spec(path):
    return read_toml(path, "specification")


def _row(spec, name, path):
    for row in spec.get("spec", []):
        if row.get("name") == name:
            return row
    raise FiglioError(f"specification {path} has no row {name}")


def _limit(row, key, path):
    value = row.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FiglioError(f"specification {path}: row {row['name']} has no number {key}")
    return float(value)


def corners(spec, path):
    found = []
    for corner in spec.get("corner", []):
        try:
            found.append((corner["name"], corner["process"], float(corner["temp"])))
        except (KeyError, TypeError, ValueError):
            raise FiglioError(f"specification {path} has a corner without name, process "
                              f"or temp: {corner}") from None
    if not found:
        raise FiglioError(f"specification {path} has no corners")
    return found


# ----------------------------------------------------------------------------
# Pass device
# ----------------------------------------------------------------------------

def size_pass(kit, spec_path):
    """Finger count of M0 for the on-current row at the weakest corner."""
    spec = read_spec(spec_path)
    target = _limit(_row(spec, "pass_on_current", spec_path), "min", spec_path) * 1e-3
    if target <= 0:
        raise FiglioError(f"specification {spec_path}: pass_on_current min is not positive")
    per_finger = {name: drain_current(kit, "pfet", PASS_FINGER_W, PASS_L, PASS_VSG, PASS_VSD,
                                      process, temp)
                  for name, process, temp in corners(spec, spec_path)}
    worst = min(per_finger, key=per_finger.get)
    fingers = math.ceil(target * PASS_MARGIN / per_finger[worst])
    fingers += fingers % 2
    return {
        "w_finger_um":  PASS_FINGER_W,
        "l_um":         PASS_L,
        "fingers":      fingers,
        "worst_corner": worst,
        "hand_ion_ma":  round(fingers * per_finger[worst] * 1e3, 3),
    }


# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------

def size_pair(kit, spec_path):
    """Finger width of M1/M2 for the offset row at 3 sigma."""
    spec = read_spec(spec_path)
    row = _row(spec, "inpair_offset", spec_path)
    bound = min(abs(_limit(row, "min", spec_path)), abs(_limit(row, "max", spec_path)))
    if bound == 0:
        raise FiglioError(f"specification {spec_path}: inpair_offset allows no offset")
    sigma = bound / 3 / PAIR_MARGIN * 1e-3
    area = 2 * (kit.mismatch_avt("pfet") / sigma) ** 2
    fingers = 2 * PAIR_UNITS
    width = math.ceil(area / (fingers * PAIR_L) * 2) / 2
    offset = pair_offset_sigma(kit, "pfet", width * fingers, PAIR_L)
    return {
        "w_finger_um":         width,
        "l_um":                PAIR_L,
        "units":               PAIR_UNITS,
        "fingers_per_side":    fingers,
        "hand_3sigma_mv":      round(3 * offset * 1e3, 3),
    }


def size_cells(kit, spec_path):
    return {"figlio_pass": size_pass(kit, spec_path), "figlio_inpair": size_pair(kit, spec_path)}
