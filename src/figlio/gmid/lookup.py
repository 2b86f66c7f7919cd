# ============================================================================
# gmid/lookup.py   Interpolated lookup in a gm/ID table
# ============================================================================

import math
import pickle
import zipfile
import zlib
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from figlio import FiglioError
from figlio.gmid.sweep import KINDS, QUANTITIES, table_path

# Currents, conductances and capacitance are interpolated as logarithms. Over
# VSB, VDS and VGS a local cubic through the four nearest nodes is used. The
# kit's model bins change at fixed lengths, so a spline across L would ring:
# between two swept lengths the values are joined linearly in log L.
LOGARITHMIC = {"id", "gm", "gds", "cgg"}
FLOOR       = 1e-30
ANSWERS     = ("gm_id", "id_w_ua_per_um", "gm_gds", "ft_hz", "cgg_ff_per_um", "vth_v")


def _weights(nodes, x):
    """Start index and Lagrange weights of the four nodes nearest to x."""
    i = int(np.searchsorted(nodes, x, side="right")) - 1
    start = min(max(i - 1, 0), len(nodes) - 4)
    span = nodes[start:start + 4]
    weights = np.ones(4)
    for j in range(4):
        for m in range(4):
            if m != j:
                weights[j] *= (x - span[m]) / (span[j] - span[m])
    return start, weights


class Lookup:
    """One corner's table: quantities per um of width of a single-finger device."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise FiglioError(f"gm/ID table {path} is missing (run 'figlio gmid')")
        try:
            with np.load(path) as data:
                arrays = {key: data[key] for key in data.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error,
                pickle.UnpicklingError) as error:
            raise FiglioError(f"gm/ID table {path} is garbled: {error}") from None
        self.path = path
        try:
            self.kit     = str(arrays["kit"])
            self.corner  = str(arrays["corner"])
            self.temp    = float(arrays["temp"])
            self.w_um    = float(arrays["w_um"])
            axes         = [arrays["vsb"], arrays["vds"], arrays["vgs"]]
            self.lengths = {kind: arrays[f"{kind}_l"] for kind in KINDS}
            raw          = {kind: {q: arrays[f"{kind}_{q}"] for q in QUANTITIES} for kind in KINDS}
        except KeyError as error:
            raise FiglioError(f"gm/ID table {path} has no array {error}") from None
        self.axes = {"vsb": axes[0], "vds": axes[1], "vgs": axes[2]}
        self._planes = {}
        for kind in KINDS:
            shape = (len(self.lengths[kind]), *(len(a) for a in axes))
            for q, values in raw[kind].items():
                if values.shape != shape:
                    raise FiglioError(f"gm/ID table {path}: {kind}_{q} does not fit its axes")
                if not np.all(np.isfinite(values)):
                    raise FiglioError(f"gm/ID table {path}: {kind}_{q} holds a value that is not finite")
                values = values.astype(float)
                if q in LOGARITHMIC:
                    values = np.log(np.maximum(values, FLOOR))
                self._planes[kind, q] = values

    @classmethod
    def load(cls, kit, corner):
        return cls(table_path(kit, corner))

    # ------------------------------------------------------------------------
    # Raw quantities
    # ------------------------------------------------------------------------

    def _check(self, device, l, vgs, vds, vsb):
        if device not in KINDS:
            raise FiglioError(f"device '{device}' is neither {' nor '.join(KINDS)}")
        ranges = {"l": self.lengths[device], "vgs": self.axes["vgs"], "vds": self.axes["vds"],
                  "vsb": self.axes["vsb"]}
        for name, value in (("l", l), ("vgs", vgs), ("vds", vds), ("vsb", vsb)):
            low, high = float(ranges[name][0]), float(ranges[name][-1])
            if not (isinstance(value, (int, float)) and math.isfinite(value)) or not low <= value <= high:
                raise FiglioError(f"{name} = {value} lies outside the table's {low:g} to {high:g}")

    def raw(self, device, l, vgs, vds, vsb):
        """id (A), gm (S), gds (S), cgg (F) and vth (V) of the swept width."""
        self._check(device, l, vgs, vds, vsb)
        lengths = self.lengths[device]
        k = min(int(np.searchsorted(lengths, l, side="right")) - 1, len(lengths) - 2)
        share = (math.log(l) - math.log(lengths[k])) / (math.log(lengths[k + 1]) - math.log(lengths[k]))
        (a, wa), (b, wb), (c, wc) = (_weights(self.axes[name], value) for name, value in
                                     (("vsb", vsb), ("vds", vds), ("vgs", vgs)))
        weights = wa[:, None, None] * wb[None, :, None] * wc[None, None, :]
        values = {}
        for q in QUANTITIES:
            cube = self._planes[device, q][k:k + 2, a:a + 4, b:b + 4, c:c + 4]
            low, high = (float(np.sum(cube[n] * weights)) for n in (0, 1))
            value = low + share * (high - low)
            values[q] = math.exp(value) if q in LOGARITHMIC else value
        return values

    # ------------------------------------------------------------------------
    # Sizing questions
    # ------------------------------------------------------------------------

    def point(self, device, l, vgs, vds, vsb):
        """The answers of one bias point, per um of width."""
        raw = self.raw(device, l, vgs, vds, vsb)
        return {
            "gm_id":          raw["gm"] / raw["id"],
            "id_w_ua_per_um": raw["id"] / self.w_um * 1e6,
            "gm_gds":         raw["gm"] / raw["gds"],
            "ft_hz":          raw["gm"] / (2 * math.pi * raw["cgg"]),
            "cgg_ff_per_um":  raw["cgg"] / self.w_um * 1e15,
            "vth_v":          raw["vth"],
        }

    def vgs_for_gm_id(self, device, gm_id, l, vds, vsb):
        """The gate-source voltage at which the device runs at a given gm/ID."""
        # gm/ID falls from its subthreshold peak towards strong inversion; below
        # the peak, junction leakage takes over the drain current
        grid = self.axes["vgs"]
        curve = [self.point(device, l, float(v), vds, vsb)["gm_id"] for v in grid]
        low, high = float(grid[int(np.argmax(curve))]), float(grid[-1])
        below = self.point(device, l, low, vds, vsb)["gm_id"] - gm_id
        above = self.point(device, l, high, vds, vsb)["gm_id"] - gm_id
        if below * above > 0:
            raise FiglioError(f"gm/ID {gm_id} of {device} at L {l} um is outside the table's range")
        return brentq(lambda v: self.point(device, l, v, vds, vsb)["gm_id"] - gm_id, low, high,
                      xtol=1e-5)

    def width_for(self, device, current_a, gm_id, l, vds, vsb):
        """Width (um) that carries a current at a given gm/ID."""
        if current_a <= 0:
            raise FiglioError(f"a current of {current_a} A needs no device")
        vgs = self.vgs_for_gm_id(device, gm_id, l, vds, vsb)
        return current_a * 1e6 / self.point(device, l, vgs, vds, vsb)["id_w_ua_per_um"]
