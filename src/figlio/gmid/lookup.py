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
from figlio.gmid.sweep import QUANTITIES, table_path

# Currents, conductances and cgg are interpolated as logarithms, cgd and vth
# as they are. Over VSB, VDS and VGS a local cubic through the four nearest
# nodes is used (a quadratic on an axis of three), and over L a cubic in log L
# through the four nearest nodes of the query's own model bin, so no value is
# joined across a bin edge.
LOGARITHMIC = {"id", "gm", "gds", "cgg"}
FLOOR       = 1e-30
WIDTH_TOL   = 1e-6

# ngspice takes a length up to 1 nm past a bin edge into the bin below
EDGE_UM     = 1e-3
ANSWERS     = ("gm_id", "id_w_ua_per_um", "gm_gds", "ft_hz", "cgg_ff_per_um", "cgd_ff_per_um", "vth_v")


def _weights(nodes, x, count=4):
    """Start index and Lagrange weights of the count nodes nearest to x, or of
    every node of a shorter axis."""
    count = min(count, len(nodes))
    i = int(np.searchsorted(nodes, x, side="right")) - 1
    start = min(max(i - (count - 1) // 2, 0), len(nodes) - count)
    span = nodes[start:start + count]
    weights = np.ones(count)
    for j in range(count):
        for m in range(count):
            if m != j:
                weights[j] *= (x - span[m]) / (span[j] - span[m])
    return start, weights


class _Width:
    """The lengths, model bins and value planes of one device at one finger width.
    A bin (lmin, lmax) holds lmin < l <= lmax, the first one its lmin as well."""

    def __init__(self, lengths, bins, planes):
        self.lengths = lengths
        self.bins    = bins
        self.planes  = planes
        self.highs   = np.array([high for _, high in bins])
        self.owner   = np.array([self.bin_of(l) for l in lengths])

    def bin_of(self, l):
        """Index of the bin that holds l, or -1 outside every bin."""
        if l < self.bins[0][0] - 1e-9:
            return -1
        b = int(np.searchsorted(self.highs, l - EDGE_UM, side="left"))
        return b if b < len(self.bins) else -1

    def bin_nodes(self, l):
        """Indices of the swept lengths in the bin that holds l, or None."""
        b = self.bin_of(l)
        return None if b < 0 else np.nonzero(self.owner == b)[0]


class Lookup:
    """One corner's table: quantities per um of width of single-finger devices
    of each kind at each finger width the tables hold."""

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
            self.kit    = str(arrays["kit"])
            self.corner = str(arrays["corner"])
            self.temp   = float(arrays["temp"])
            names       = arrays["kinds"]
            if names.ndim != 1 or len(names) == 0 or names.dtype.kind != "U":
                raise FiglioError(f"gm/ID table {path}: kinds is not a list of device names")
            self.kinds  = tuple(str(kind) for kind in names)
            self.kind_widths = {kind: tuple(float(w) for w in arrays[f"{kind}_widths"])
                                for kind in self.kinds}
            self.axes   = {kind: {axis: arrays[f"{kind}_{axis}"] for axis in ("vsb", "vds", "vgs")}
                           for kind in self.kinds}
            stored = {(kind, j): (arrays[f"{kind}_w{j}_l"], arrays[f"{kind}_w{j}_bins"],
                                  {q: arrays[f"{kind}_w{j}_{q}"] for q in QUANTITIES})
                      for kind in self.kinds for j in range(len(self.kind_widths[kind]))}
        except KeyError as error:
            raise FiglioError(f"gm/ID table {path} has no array {error}") from None
        except (TypeError, ValueError) as error:
            raise FiglioError(f"gm/ID table {path} is garbled: {error}") from None
        # the sizing takes the finger widths of the HV devices as the widths
        self.widths = self.kind_widths.get("nfet", ())

        for kind, axes in self.axes.items():
            for axis, values in axes.items():
                if values.ndim != 1 or len(values) < 3 or not np.all(np.diff(values) > 0):
                    raise FiglioError(f"gm/ID table {path}: axis {kind}_{axis} is not rising with "
                                      f"three nodes or more")
        self._widths = {}
        for (kind, j), (lengths, bins, raw) in stored.items():
            label = f"{kind}_w{j}"
            if lengths.ndim != 1 or not np.all(np.diff(lengths) > 0):
                raise FiglioError(f"gm/ID table {path}: {label}_l is not rising")
            if bins.ndim != 2 or bins.shape[1] != 2 or len(bins) == 0:
                raise FiglioError(f"gm/ID table {path}: {label}_bins is not a list of (lmin, lmax)")
            planes = {}
            shape = (len(lengths), *(len(self.axes[kind][a]) for a in ("vsb", "vds", "vgs")))
            for q, values in raw.items():
                if values.shape != shape:
                    raise FiglioError(f"gm/ID table {path}: {label}_{q} does not fit its axes")
                if not np.all(np.isfinite(values)):
                    raise FiglioError(f"gm/ID table {path}: {label}_{q} holds a value that is not finite")
                values = values.astype(float)
                planes[q] = np.log(np.maximum(values, FLOOR)) if q in LOGARITHMIC else values
            entry = _Width(lengths.astype(float), [tuple(map(float, b)) for b in bins], planes)
            if not np.all(np.diff(entry.highs) > 0) or np.any(entry.owner < 0):
                raise FiglioError(f"gm/ID table {path}: {label}_bins do not hold every length")
            for b, (low, high) in enumerate(entry.bins):
                count = int(np.sum(entry.owner == b))
                if count < 4:
                    raise FiglioError(f"gm/ID table {path}: {label} holds {count} lengths in the "
                                      f"bin {low:g} to {high:g} um, fewer than four")
            self._widths[kind, j] = entry

    @classmethod
    def load(cls, kit, corner):
        return cls(table_path(kit, corner))

    # ------------------------------------------------------------------------
    # Raw quantities
    # ------------------------------------------------------------------------

    def _width(self, device, w):
        if device not in self.kinds:
            raise FiglioError(f"the gm/ID tables hold no device '{device}' (they hold "
                              f"{', '.join(self.kinds)})")
        if isinstance(w, bool) or not isinstance(w, (int, float)) or not math.isfinite(w):
            raise FiglioError(f"finger width {w!r} is not a number")
        held = self.kind_widths[device]
        for j, width in enumerate(held):
            if abs(w - width) <= WIDTH_TOL:
                return self._widths[device, j]
        raise FiglioError(f"the gm/ID tables hold no finger width of {w:g} um (they hold "
                          f"{', '.join(f'{width:g}' for width in held)} um) for {device}")

    def _check(self, device, entry, l, vgs, vds, vsb):
        ranges = self.axes[device]
        for name, value in (("l", l), ("vgs", vgs), ("vds", vds), ("vsb", vsb)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FiglioError(f"{name} = {value!r} is not a number")
        for name, value in (("vgs", vgs), ("vds", vds), ("vsb", vsb)):
            low, high = float(ranges[name][0]), float(ranges[name][-1])
            if not low <= value <= high:
                raise FiglioError(f"{name} = {value} lies outside the table's {low:g} to {high:g} V "
                                  f"of {device}")
        inside = entry.bin_nodes(l)
        if inside is None:
            raise FiglioError(f"l = {l} lies outside the table's {entry.lengths[0]:g} to "
                              f"{entry.lengths[-1]:g} um of {device}")
        return inside

    def raw(self, device, w, l, vgs, vds, vsb):
        """id (A), gm (S), gds (S), cgg (F), cgd (F) and vth (V) of one finger."""
        entry = self._width(device, w)
        inside = self._check(device, entry, l, vgs, vds, vsb)
        logs = np.log(entry.lengths[inside])
        first, along = _weights(logs, math.log(l))
        rows = inside[first:first + 4]
        (a, wa), (b, wb), (c, wc) = (_weights(self.axes[device][name], value) for name, value in
                                     (("vsb", vsb), ("vds", vds), ("vgs", vgs)))
        weights = along[:, None, None, None] * wa[None, :, None, None] \
            * wb[None, None, :, None] * wc[None, None, None, :]
        values = {}
        for q in QUANTITIES:
            cube = entry.planes[q][rows[0]:rows[-1] + 1, a:a + len(wa), b:b + len(wb), c:c + len(wc)]
            value = float(np.sum(cube * weights))
            values[q] = math.exp(value) if q in LOGARITHMIC else value
        return values

    # ------------------------------------------------------------------------
    # Sizing questions
    # ------------------------------------------------------------------------

    def point(self, device, w, l, vgs, vds, vsb):
        """The answers of one bias point, per um of width of a finger w um wide."""
        raw = self.raw(device, w, l, vgs, vds, vsb)
        return {
            "gm_id":          raw["gm"] / raw["id"],
            "id_w_ua_per_um": raw["id"] / w * 1e6,
            "gm_gds":         raw["gm"] / raw["gds"],
            "ft_hz":          raw["gm"] / (2 * math.pi * raw["cgg"]),
            "cgg_ff_per_um":  raw["cgg"] / w * 1e15,
            "cgd_ff_per_um":  raw["cgd"] / w * 1e15,
            "vth_v":          raw["vth"],
        }

    def vgs_for_gm_id(self, device, gm_id, w, l, vds, vsb):
        """The gate-source voltage at which the device runs at a given gm/ID."""
        # gm/ID falls from its subthreshold peak towards strong inversion; below
        # the peak, junction leakage takes over the drain current
        self._width(device, w)
        grid = self.axes[device]["vgs"]
        curve = [self.point(device, w, l, float(v), vds, vsb)["gm_id"] for v in grid]
        low, high = float(grid[int(np.argmax(curve))]), float(grid[-1])
        below = self.point(device, w, l, low, vds, vsb)["gm_id"] - gm_id
        above = self.point(device, w, l, high, vds, vsb)["gm_id"] - gm_id
        if below * above > 0:
            raise FiglioError(f"gm/ID {gm_id} of {device} at L {l} um is outside the table's range")
        return brentq(lambda v: self.point(device, w, l, v, vds, vsb)["gm_id"] - gm_id, low, high,
                      xtol=1e-5)

    def width_for(self, device, current_a, gm_id, w, l, vds, vsb):
        """Total width (um) of fingers w um wide that carries a current at a given gm/ID."""
        if current_a <= 0:
            raise FiglioError(f"a current of {current_a} A needs no device")
        vgs = self.vgs_for_gm_id(device, gm_id, w, l, vds, vsb)
        return current_a * 1e6 / self.point(device, w, l, vgs, vds, vsb)["id_w_ua_per_um"]
