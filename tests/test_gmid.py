# ============================================================================
# tests/test_gmid.py   gm/ID tables against direct simulations
# ============================================================================

import json
import math
import re
import tomllib

import numpy as np
import pytest

from conftest import ROOT, lookup, run_cli
from figlio import FiglioError, kits
from figlio.gmid.lookup import ANSWERS, Lookup
from figlio.gmid.raw import read_raw
from figlio.gmid.sweep import (CORE, FINGER_WIDTHS_UM, GRIDS, INV_L_STEP, L_PER_BIN, L_RATIO, L_TOP_UM, axis,
                               kinds, length_nodes, vds_axis)
from gmid_direct import direct

KITS  = ("sky130", "sg13g2")
# the tables compared with direct runs; conftest builds these and more
COMPARED = (("sky130", "tt"), ("sky130", "ff_hot"), ("sg13g2", "tt"))
CORE_KINDS = tuple(kind for kind, grid in GRIDS.items() if grid is CORE)

# three bias points a device (VGS, VDS, VSB), weak to strong inversion, each
# off the grid in VGS and VDS, and for a core device in VSB too
BIASES = {
    "nfet":          ((0.77, 0.63, 0.1), (0.93, 0.87, 0.0), (1.27, 1.73, 0.3)),
    "pfet":          ((1.07, 0.63, 0.1), (1.23, 0.87, 0.0), (1.47, 1.73, 0.3)),
    "nfet_01v8":     ((0.47, 0.33, 0.1), (0.73, 0.87, 0.0), (1.27, 1.73, 0.3)),
    "pfet_01v8":     ((0.77, 0.33, 0.1), (1.03, 0.87, 0.0), (1.47, 1.73, 0.3)),
    "pfet_01v8_lvt": ((0.33, 0.33, 0.1), (0.53, 0.87, 0.0), (1.07, 1.43, 0.3)),
}
RELATIVE = 0.02
VTH_V    = 2e-3
CORE_TOP_UM = 4.0


def corner_of(kit_name, corner):
    """Process and temperature of a corner of the locked specification."""
    spec = tomllib.loads((ROOT / "signoff" / f"ldo_{kit_name}.limits.toml").read_text())
    return next((c["process"], float(c["temp"])) for c in spec["corner"] if c["name"] == corner)


def lengths_near_edges(kit_name):
    """Each bin edge from 0.5 to 4 um, on it and 10 nm either side, or a spread
    of lengths where the kit has no bins."""
    kit = kits.load(kit_name)
    if kit_name == "sg13g2":
        return (0.42, 0.5, 0.7, 1.2, 2.3, 3.5, 5.0, 7.5)
    edges = sorted({high for _, high in kit.length_bins("pfet", 10.0) + kit.length_bins("nfet", 10.0)
                    if 0.5 < high <= 4.0})
    return tuple(round(edge + step, 3) for edge in edges for step in (-0.01, 0.0, 0.01))


def core_lengths(kit, device, w):
    """Each bin edge of a core device above its shortest L up to 4 um, on it
    and 10 nm either side."""
    edges = sorted({high for _, high in kit.length_bins(device, w)
                    if kit.device(device).lmin < high <= CORE_TOP_UM})
    return tuple(round(edge + step, 3) for edge in edges for step in (-0.01, 0.0, 0.01))


def points_of(kit_name, devices=None):
    kit = kits.load(kit_name)
    points = []
    for device in devices or kinds(kit):
        for w in FINGER_WIDTHS_UM[device]:
            lengths = core_lengths(kit, device, w) if device in CORE_KINDS else lengths_near_edges(kit_name)
            for l in lengths:
                if l >= kit.device(device).lmin:
                    points += [(device, w, l, *bias) for bias in BIASES[device]]
    return points


def differences(table, points, figures):
    """Each figure of the lookup against the direct one, as 'point figure: error' lines."""
    misses = []
    for point, direct_figures in zip(points, figures):
        raw = table.raw(*point)
        for name in ("id", "gm", "gds", "cgg", "cgd"):
            error = raw[name] / direct_figures[name] - 1
            if abs(error) > RELATIVE:
                misses.append(f"{point} {name}: {error:+.2%}")
        if abs(raw["vth"] - direct_figures["vth"]) > VTH_V:
            misses.append(f"{point} vth: {(raw['vth'] - direct_figures['vth']) * 1e3:+.2f} mV")
    return misses


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

# Points that miss, each kept as a listed miss (tests/misses.md) and left out of
# the main comparison. The kit's pfet_g5v0d10v5 bin from 1 to 2 um has
# impact-ionisation terms (alpha0, beta0) that change sign near 1.9 um, so at a
# VSD above about 1.5 V its drain current moves by tens of percent within 0.1 um
# of L. A long sg13_hv_pmos at the edge of saturation has a Cgd that halves
# between VSD 0.30 and 0.35 V, an edge that moves with VSB between nodes.
MISSES = {
    ("sky130", "tt"): [("pfet", w, 1.99, 1.47, 1.73, 0.3) for w in FINGER_WIDTHS_UM["pfet"]]
                      + [("pfet", w, 1.98, 1.83, 2.43, 0.75) for w in (5.0, 10.0)],
    ("sg13g2", "tt"): [("pfet", 10.0, 7.5, 1.07, 0.33, 0.1)],
}
LISTED = [(kit, corner, point) for (kit, corner), points in MISSES.items() for point in points]


@pytest.fixture(scope="session")
def listed_figures(tmp_path_factory):
    """Direct figures of every listed miss, one ngspice run a kit and corner."""
    found = {}
    for (kit_name, corner), points in MISSES.items():
        folder = tmp_path_factory.mktemp(f"misses_{kit_name}_{corner}")
        figures = direct(kits.load(kit_name), *corner_of(kit_name, corner), points, folder / "direct")
        found.update({(kit_name, corner, point): value for point, value in zip(points, figures)})
    return found


@pytest.mark.parametrize("kit_name, corner", COMPARED)
def test_lookup_matches_direct_simulation(tables, tmp_path, kit_name, corner):
    """id, gm, gds and vth against an operating point, cgg and cgd against the
    gate current of an AC run, never against the table's own source."""
    kit = kits.load(kit_name)
    points = [point for point in points_of(kit_name) if point not in MISSES.get((kit_name, corner), ())]
    figures = direct(kit, *corner_of(kit_name, corner), points, tmp_path / "direct")
    misses = differences(lookup(tables, kit_name, corner), points, figures)
    assert not misses, misses


def test_core_points_cover_every_edge_at_both_widths():
    kit = kits.load("sky130")
    points = points_of("sky130", CORE_KINDS)
    for device in CORE_KINDS:
        assert len(FINGER_WIDTHS_UM[device]) == 2
        for w in FINGER_WIDTHS_UM[device]:
            held = {l for d, width, l, *_ in points if (d, width) == (device, w)}
            edges = [high for _, high in kit.length_bins(device, w)
                     if kit.device(device).lmin < high <= CORE_TOP_UM]
            assert edges, device
            for edge in edges:
                assert {round(edge - 0.01, 3), round(edge + 0.01, 3)} <= held, (device, w, edge)
    for device, w, l, vgs, vds, vsb in points:
        grid = GRIDS[device]
        for value, nodes in ((vgs, axis(*grid.vgs)), (vds, vds_axis(grid))):
            assert np.min(np.abs(nodes - value)) > 0.01, (device, value)
        assert vsb == 0.0 or np.min(np.abs(np.array(grid.vsb) - vsb)) > 0.01


@pytest.mark.xfail(strict=True, reason="listed miss (tests/misses.md)")
@pytest.mark.parametrize("kit_name, corner, point", LISTED,
                         ids=["-".join(f"{v:g}" if isinstance(v, float) else v for v in (k, c, *p))
                              for k, c, p in LISTED])
def test_listed_miss(tables, listed_figures, kit_name, corner, point):
    figures = [listed_figures[kit_name, corner, point]]
    assert not differences(lookup(tables, kit_name, corner), [point], figures)


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

SWEPT_WIDTHS = [(kit_name, device, w) for kit_name in KITS for device in kinds(kits.load(kit_name))
                for w in FINGER_WIDTHS_UM[device]]


@pytest.mark.parametrize("kit_name, device, w", SWEPT_WIDTHS)
def test_lengths_fill_every_bin(kit_name, device, w):
    kit = kits.load(kit_name)
    nodes, bins = length_nodes(kit, device, w)
    lmin = kit.device(device).lmin
    assert nodes[0] == lmin and bins[-1][1] == L_TOP_UM
    for low, high in bins:
        # a length on an edge belongs to the bin below it
        inside = [l for l in nodes if low < l <= high or l == low == lmin]
        assert len(inside) >= L_PER_BIN
        assert inside[0] == pytest.approx(lmin if low == lmin else low + kit.GRID)
        assert inside[-1] == pytest.approx(high)
        # rounding to the grid may stretch a step by one grid step, which at
        # the short lengths of a core device is more than 5 % of the step
        half = kit.GRID / 2 if device in CORE_KINDS else 0.0
        for a, b in zip(inside, inside[1:]):
            assert 1 / (a + half) - 1 / (b - half) <= INV_L_STEP * 1.05 and b / a <= L_RATIO * 1.02
    for l in nodes:
        assert abs(l / kit.GRID - round(l / kit.GRID)) < 1e-6


@pytest.mark.parametrize("device, w", [("pfet", 10.0)] + [(device, w) for device in CORE_KINDS
                                                           for w in FINGER_WIDTHS_UM[device]])
def test_sky130_bins_come_from_the_model_cards(kit, device, w):
    bins = kit.length_bins(device, w)
    assert bins[0][0] == kit.device(device).lmin
    assert [high for _, high in bins[:-1]] == [low for low, _ in bins[1:]]
    for _, high in bins[:-1]:
        assert kit.card(device, w, high)["lmax"] == pytest.approx(high * 1e-6)
        assert kit.card(device, w, high + 0.0009)["lmax"] == pytest.approx(high * 1e-6)
        assert kit.card(device, w, high + 0.005)["lmin"] == pytest.approx(high * 1e-6)


DELVTO = re.compile(r"\(([-0-9.]+)\*8/l\+([-0-9.]+)\)\*\(([-0-9.]+)\*7/w\+([-0-9.]+)\)"
                    r"\*\(([-0-9.]+)\*56/\((?:w\*l|l\*w)\)\+([-0-9.]+)\)")


@pytest.mark.parametrize("device", ["nfet", "pfet", *CORE_KINDS])
def test_sky130_devices_match_the_kit(kit, device):
    """Card, geometry limits, corner factor of delvto and mismatch constant of
    each device against the kit's own files."""
    dev = kit.device(device)
    combined = kit.combined()
    cards = kit._cards(dev.card)
    assert dev.lmin == pytest.approx(min(entry["lmin"] for entry in cards) * 1e6)
    assert dev.wmin == pytest.approx(min(entry["wmin"] for entry in cards) * 1e6)
    assert dev.lmin < dev.lmax <= max(entry["lmax"] for entry in cards) * 1e6

    text = (combined / "continuous" / "models_fet.spice").read_text()
    body = re.search(rf"^\.subckt\s+{dev.model}\s.*?^\.model", text, re.M | re.S).group(0)
    assert re.search(rf"^M{dev.model}\s+d g s b {dev.card}\s", body, re.M)
    factors = [float(value) for value in DELVTO.search(body.split("delvto", 1)[1]).groups()]
    for a, (scale, rest) in zip(dev.vth_factor, zip(factors[0::2], factors[1::2])):
        assert (a, 1 - a) == pytest.approx((scale, rest), abs=1e-9)

    mismatch = (combined / "continuous" / "models_global.spice").read_text()
    constant = re.search(rf"sw_mm_vth0_{dev.model}\s*=\s*([-+0-9.eE]+)", mismatch).group(1)
    assert kit.mismatch_avt(device) == float(constant)

    magic = (kit.pdk_root() / kit.PDK / "libs.tech" / "magic" / f"{kit.PDK}.tcl").read_text()
    defaults = re.search(rf"proc sky130::{dev.model}_defaults .*?\n}}", magic, re.S).group(0)
    assert float(re.search(r"lmin ([0-9.]+)", defaults).group(1)) == dev.lmin
    assert float(re.search(r"wmin ([0-9.]+)", defaults).group(1)) == dev.wmin


def test_sky130_width_on_a_bin_edge_takes_the_bin_below(kit):
    assert kit.card("nfet", 5.0, 1.2)["wmax"] == pytest.approx(5e-6)
    assert kit.card("nfet", 5.005, 1.2)["wmin"] == pytest.approx(5e-6)


def test_every_drawn_finger_width_is_swept():
    cells = json.loads((ROOT / "designs" / "sky130" / "cells.json").read_text())
    for cell, entry in cells.items():
        if isinstance(entry, dict) and "w_finger_um" in entry:
            assert entry["w_finger_um"] in FINGER_WIDTHS_UM["nfet"] + FINGER_WIDTHS_UM["pfet"], cell


def test_hv_devices_keep_their_grid_and_core_devices_stay_below_two_volts():
    for device in ("nfet", "pfet"):
        grid = GRIDS[device]
        assert (grid.vgs, grid.vds) == ((0.0, 3.6, 0.05), ((0.05, 0.5, 0.05), (0.6, 3.6, 0.1)))
        assert grid.vsb == (0.0, 0.25, 0.5, 1.0, 1.5, 2.0) and grid.cgg_vsb == grid.cgd_vsb == (0.0,)
    for device in CORE_KINDS:
        grid = GRIDS[device]
        assert 1.8 <= grid.vgs[1] <= 2.0 and 1.8 <= grid.vds[-1][1] <= 2.0
        assert grid.vsb == (0.0, 0.25, 0.5)
        assert max(grid.ac_vgs) <= grid.vgs[1] and max(grid.ac_vds) <= grid.vds[-1][1]


# ----------------------------------------------------------------------------
# Bin edges and widths, on a table made here
# ----------------------------------------------------------------------------

def synthetic_table(path, lengths=(0.5, 0.53, 0.56, 0.6, 0.605, 0.65, 0.7, 0.8),
                    bins=((0.5, 0.6), (0.6, 0.8)), drop=None, change=None):
    """A table whose current per um is 1 uA up to 0.6 um and 3 uA above, constant
    in every bias, so that a value joined across the edge at 0.6 um shows. Its
    core device has the core grid's three VSB nodes and two finger widths."""
    held = {"nfet": ([10.0], [0.0, 0.5, 1.0, 1.5]), "pfet": ([10.0], [0.0, 0.5, 1.0, 1.5]),
            "nfet_01v8": ([1.0, 2.0], [0.0, 0.25, 0.5])}
    arrays = {"kit": np.array("sky130"), "corner": np.array("tt"), "process": np.array("tt"),
              "temp": np.array(27.0), "seconds": np.array(0.0), "kinds": np.array(list(held))}
    for device, (widths, vsb) in held.items():
        axes = {"vsb": np.array(vsb), "vds": np.array([0.1, 0.5, 1.0, 1.5, 2.0]),
                "vgs": np.array([0.0, 0.5, 1.0, 1.5, 2.0])}
        arrays[f"{device}_widths"] = np.array(widths)
        arrays.update({f"{device}_{name}": values for name, values in axes.items()})
        shape = (len(lengths), len(vsb), 5, 5)
        level = np.array([1e-6 if l <= 0.6 else 3e-6 for l in lengths])[:, None, None, None] * np.ones(shape)
        for j, w in enumerate(widths):
            arrays[f"{device}_w{j}_l"] = np.array(lengths)
            arrays[f"{device}_w{j}_bins"] = np.array(bins)
            values = {"id": level * w, "gm": level * 10 * w, "gds": level / 10 * w,
                      "cgg": np.full(shape, 1e-15 * w), "cgd": np.full(shape, 2e-16 * w),
                      "vth": np.full(shape, 0.8)}
            for q, value in values.items():
                arrays[f"{device}_w{j}_{q}"] = value.astype(np.float32)
    arrays.update(change or {})
    for key in drop or ():
        del arrays[key]
    np.savez(path, **arrays)
    return path


@pytest.mark.parametrize("device, w", [("nfet", 10.0), ("nfet_01v8", 1.0), ("nfet_01v8", 2.0)])
@pytest.mark.parametrize("l, level", [(0.58, 1e-6), (0.6, 1e-6), (0.6009, 1e-6), (0.6011, 3e-6),
                                      (0.602, 3e-6), (0.61, 3e-6), (0.8, 3e-6)])
def test_lookup_keeps_to_the_bin_of_its_length(tmp_path, device, w, l, level):
    table = Lookup(synthetic_table(tmp_path / "tt.npz"))
    assert table.raw(device, w, l, 0.7, 0.7, 0.2)["id"] == pytest.approx(level * w, rel=1e-5)


@pytest.mark.parametrize("device, w", [("nfet", 10.0), ("nfet_01v8", 1.0)])
@pytest.mark.parametrize("l", [0.49, 0.802])
def test_length_beyond_the_grid_is_refused(tmp_path, device, w, l):
    table = Lookup(synthetic_table(tmp_path / "tt.npz"))
    with pytest.raises(FiglioError, match=f"l = {l} lies outside the table's 0.5 to 0.8 um of {device}$"):
        table.raw(device, w, l, 0.7, 0.7, 0.2)


@pytest.mark.parametrize("w", [5.0, 10.001, 9.99])
def test_width_the_tables_lack_is_refused(tmp_path, w):
    table = Lookup(synthetic_table(tmp_path / "tt.npz"))
    with pytest.raises(FiglioError, match=f"hold no finger width of {w:g} um .they hold 10 um"):
        table.point("pfet", w, 0.7, 0.7, 0.7, 0.2)


@pytest.mark.parametrize("w", [10.0, 1.5, 2.001, 0.999])
def test_core_width_the_tables_lack_is_refused(tmp_path, w):
    table = Lookup(synthetic_table(tmp_path / "tt.npz"))
    message = rf"hold no finger width of {w:g} um \(they hold 1, 2 um\) for nfet_01v8$"
    with pytest.raises(FiglioError, match=message):
        table.point("nfet_01v8", w, 0.7, 0.7, 0.7, 0.2)


def test_three_vsb_nodes_interpolate_a_quadratic(tmp_path):
    """The core grid's VSB axis of three nodes takes a quadratic, which the
    logarithm of the current follows exactly here."""
    vsb = np.array([0.0, 0.25, 0.5])
    current = np.exp(-12.0 + 3.0 * vsb - 4.0 * vsb ** 2)
    change = {f"nfet_01v8_w0_id": (np.ones((8, 3, 5, 5)) * current[None, :, None, None]).astype(np.float32)}
    table = Lookup(synthetic_table(tmp_path / "tt.npz", change=change))
    for x in (0.0, 0.1, 0.3, 0.5):
        expected = math.exp(-12.0 + 3.0 * x - 4.0 * x ** 2)
        assert table.raw("nfet_01v8", 1.0, 0.7, 0.7, 0.7, x)["id"] == pytest.approx(expected, rel=1e-5)
    with pytest.raises(FiglioError, match="vsb = 0.51 lies outside the table's 0 to 0.5 V of nfet_01v8$"):
        table.raw("nfet_01v8", 1.0, 0.7, 0.7, 0.7, 0.51)


@pytest.mark.parametrize("changes, message", [
    ({"drop": ["pfet_w0_bins"]},                                      "has no array 'pfet_w0_bins'"),
    ({"drop": ["pfet_widths"]},                                       "has no array 'pfet_widths'"),
    ({"change": {"nfet_w0_bins": np.array([[0.5, 0.56], [0.56, 0.8]])}}, "holds 3 lengths in the bin 0.5"),
    ({"change": {"nfet_w0_bins": np.array([[0.5, 0.6], [0.6, 0.7]])}},  "do not hold every length"),
    ({"change": {"nfet_w0_bins": np.array([0.5, 0.8])}},              "is not a list of (lmin, lmax)"),
    ({"change": {"pfet_w0_l": np.array([0.5, 0.53, 0.56, 0.6, 0.605, 0.7, 0.65, 0.8])}},
     "pfet_w0_l is not rising"),
    ({"change": {"nfet_vgs": np.array([0.0, 0.5, 1.0, 1.5])}},         "does not fit its axes"),
    ({"change": {"nfet_w0_cgd": np.full((8, 4, 5, 5), np.nan)}},      "holds a value that is not finite"),
    ({"drop": ["kinds"]},                                             "has no array 'kinds'"),
    ({"change": {"kinds": np.array([1, 2])}},                         "kinds is not a list of device names"),
    ({"change": {"kinds": np.array(["nfet", "pfet", "pfet_01v8"])}},  "has no array 'pfet_01v8_widths'"),
    ({"drop": ["nfet_01v8_vsb"]},                                     "has no array 'nfet_01v8_vsb'"),
    ({"drop": ["nfet_01v8_w1_gds"]},                                  "has no array 'nfet_01v8_w1_gds'"),
    ({"change": {"nfet_01v8_vsb": np.array([0.0, 0.5])}},
     "axis nfet_01v8_vsb is not rising with three nodes or more"),
    ({"change": {"nfet_01v8_w1_id": np.ones((8, 4, 5, 5), dtype=np.float32)}},
     "nfet_01v8_w1_id does not fit its axes"),
])
def test_garbled_table_is_refused(tmp_path, changes, message):
    with pytest.raises(FiglioError, match=re.escape(message)):
        Lookup(synthetic_table(tmp_path / "tt.npz", **changes))


# ----------------------------------------------------------------------------
# Sizing questions
# ----------------------------------------------------------------------------

def test_width_scales_with_current(tables):
    table = lookup(tables, "sky130")
    vgs = table.vgs_for_gm_id("nfet", 12.0, 5.0, 1.2, 1.37, 0.3)
    assert table.point("nfet", 5.0, 1.2, vgs, 1.37, 0.3)["gm_id"] == pytest.approx(12.0, rel=1e-3)
    single = table.width_for("nfet", 10e-6, 12.0, 5.0, 1.2, 1.37, 0.3)
    # width = current / current density at that gm/ID
    density = table.point("nfet", 5.0, 1.2, vgs, 1.37, 0.3)["id_w_ua_per_um"]
    assert single == pytest.approx(10.0 / density, rel=1e-3)
    assert table.width_for("nfet", 20e-6, 12.0, 5.0, 1.2, 1.37, 0.3) == pytest.approx(2 * single, rel=1e-6)


def test_current_per_um_differs_between_sky130_widths(tables):
    """The reason for the width axis: the kit's bins in W give 5 and 10 um
    fingers their own current per um."""
    table = lookup(tables, "sky130")
    narrow = table.point("nfet", 5.0, 1.0, 1.2, 1.5, 0.0)["id_w_ua_per_um"]
    wide = table.point("nfet", 10.0, 1.0, 1.2, 1.5, 0.0)["id_w_ua_per_um"]
    assert abs(wide / narrow - 1) > 0.02


def test_no_current_needs_no_width(tables):
    with pytest.raises(FiglioError, match="needs no device"):
        lookup(tables, "sky130").width_for("nfet", 0.0, 12.0, 5.0, 1.2, 1.37, 0.3)


def test_gm_id_outside_range_is_refused(tables):
    with pytest.raises(FiglioError, match="outside the table's range"):
        lookup(tables, "sky130").vgs_for_gm_id("nfet", 80.0, 5.0, 1.2, 1.37, 0.3)


@pytest.mark.parametrize("kit_name", KITS)
def test_grid_edges_are_accepted(tables, kit_name):
    table = lookup(tables, kit_name)
    nodes, _ = length_nodes(kits.load(kit_name), "pfet", 5.0)
    assert table.point("pfet", 5.0, nodes[0], 3.6, 3.6, 2.0)["id_w_ua_per_um"] > 0
    assert table.point("pfet", 5.0, nodes[-1], 0.0, 0.05, 0.0)["id_w_ua_per_um"] > 0


@pytest.mark.parametrize("device", CORE_KINDS)
def test_core_grid_edges_are_accepted(tables, device):
    table = lookup(tables, "sky130")
    for w in FINGER_WIDTHS_UM[device]:
        nodes, _ = length_nodes(kits.load("sky130"), device, w)
        assert table.point(device, w, nodes[0], 1.95, 1.95, 0.5)["id_w_ua_per_um"] > 0
        assert table.point(device, w, nodes[-1], 0.0, 0.05, 0.0)["id_w_ua_per_um"] > 0


def test_core_table_holds_every_core_width_and_grid(tables):
    table = lookup(tables, "sky130")
    assert set(CORE_KINDS) <= set(table.kinds)
    for device in CORE_KINDS:
        assert table.kind_widths[device] == FINGER_WIDTHS_UM[device]
        assert list(table.axes[device]["vsb"]) == [0.0, 0.25, 0.5]
        assert table.axes[device]["vgs"][-1] == 1.95 and table.axes[device]["vds"][-1] == 1.95
    assert table.widths == FINGER_WIDTHS_UM["nfet"]
    assert lookup(tables, "sg13g2").kinds == ("nfet", "pfet")


@pytest.mark.parametrize("name, values", [
    ("l",   (0.49, 1.0, 1.0, 0.0)),
    ("l",   (8.01, 1.0, 1.0, 0.0)),
    ("vgs", (1.0, 3.61, 1.0, 0.0)),
    ("vgs", (1.0, -0.01, 1.0, 0.0)),
    ("vds", (1.0, 1.0, 0.04, 0.0)),
    ("vsb", (1.0, 1.0, 1.0, 2.01)),
    ("vsb", (1.0, 1.0, 1.0, -0.01)),
])
def test_point_just_outside_grid_is_refused(tables, name, values):
    with pytest.raises(FiglioError, match=f"{name} = .* lies outside"):
        lookup(tables, "sky130").point("nfet", 5.0, *values)


@pytest.mark.parametrize("device, w, name, values, message", [
    ("nfet_01v8",     1.0, "l",   (0.145, 1.0, 1.0, 0.0), "the table's 0.15 to 8 um of nfet_01v8"),
    ("pfet_01v8",     2.0, "l",   (8.01, 1.0, 1.0, 0.0),  "the table's 0.15 to 8 um of pfet_01v8"),
    ("pfet_01v8_lvt", 4.0, "l",   (0.3, 1.0, 1.0, 0.0),   "the table's 0.35 to 8 um of pfet_01v8_lvt"),
    ("nfet_01v8",     2.0, "vgs", (1.0, 1.96, 1.0, 0.0),  "the table's 0 to 1.95 V of nfet_01v8"),
    ("pfet_01v8",     1.0, "vgs", (1.0, -0.01, 1.0, 0.0), "the table's 0 to 1.95 V of pfet_01v8"),
    ("pfet_01v8_lvt", 2.0, "vds", (1.0, 1.0, 1.96, 0.0),  "the table's 0.05 to 1.95 V of pfet_01v8_lvt"),
    ("nfet_01v8",     1.0, "vds", (1.0, 1.0, 0.04, 0.0),  "the table's 0.05 to 1.95 V of nfet_01v8"),
    ("pfet_01v8",     2.0, "vsb", (1.0, 1.0, 1.0, 0.51), "the table's 0 to 0.5 V of pfet_01v8"),
])
def test_core_point_just_outside_grid_is_refused(tables, device, w, name, values, message):
    with pytest.raises(FiglioError, match=f"^{name} = .* lies outside {re.escape(message)}$"):
        lookup(tables, "sky130").point(device, w, *values)


@pytest.mark.parametrize("kit_name, device, message", [
    ("sky130", "npn", "hold no device 'npn' (they hold nfet, pfet, nfet_01v8, pfet_01v8, pfet_01v8_lvt)"),
    ("sg13g2", "nfet_01v8", "hold no device 'nfet_01v8' (they hold nfet, pfet)"),
])
def test_unknown_device_is_refused(tables, kit_name, device, message):
    with pytest.raises(FiglioError, match=re.escape(message)):
        lookup(tables, kit_name).point(device, 5.0, 1.0, 1.0, 1.0, 0.0)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

QUERY = ["gmid", "query", "--kit", "sky130", "--corner", "tt", "--device", "nfet", "--w", "10",
         "--l", "1.2", "--vgs", "1.23", "--vds", "1.37", "--vsb", "0.3"]


def stops_with_one_line(result, message):
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 1
    assert len(lines) == 1, result.stderr
    assert message in lines[0]


def with_option(option, value):
    at = QUERY.index(option)
    return QUERY[:at + 1] + [value] + QUERY[at + 2:]


def test_query_prints_every_answer(tables):
    result = run_cli(QUERY, tables)
    assert result.returncode == 0, result.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert list(printed) == list(ANSWERS)
    expected = lookup(tables, "sky130").point("nfet", 10.0, 1.2, 1.23, 1.37, 0.3)
    for name in ANSWERS:
        assert float(printed[name]) == pytest.approx(expected[name], rel=1e-5)


CORE_QUERY = ["gmid", "query", "--kit", "sky130", "--corner", "ff_hot", "--device", "pfet_01v8_lvt",
              "--w", "4", "--l", "0.49", "--vgs", "0.53", "--vds", "0.87", "--vsb", "0.1"]


def test_core_query_prints_every_answer(tables):
    result = run_cli(CORE_QUERY, tables)
    assert result.returncode == 0, result.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    expected = lookup(tables, "sky130", "ff_hot").point("pfet_01v8_lvt", 4.0, 0.49, 0.53, 0.87, 0.1)
    assert list(printed) == list(ANSWERS)
    for name in ANSWERS:
        assert float(printed[name]) == pytest.approx(expected[name], rel=1e-5)


@pytest.mark.parametrize("option, value, message", [
    ("--w",   "5",   "hold no finger width of 5 um (they hold 2, 4 um) for pfet_01v8_lvt"),
    ("--l",   "8.5", "l = 8.5 lies outside the table's 0.35 to 8 um of pfet_01v8_lvt"),
    ("--vgs", "2.0", "vgs = 2.0 lies outside the table's 0 to 1.95 V of pfet_01v8_lvt"),
    ("--vds", "3.3", "vds = 3.3 lies outside the table's 0.05 to 1.95 V of pfet_01v8_lvt"),
])
def test_core_query_outside_the_tables_stops(tables, option, value, message):
    at = CORE_QUERY.index(option)
    stops_with_one_line(run_cli(CORE_QUERY[:at + 1] + [value] + CORE_QUERY[at + 2:], tables), message)


def test_query_of_missing_table_stops(tmp_path):
    stops_with_one_line(run_cli(QUERY, tmp_path), "is missing")


@pytest.mark.parametrize("damage", ["text", "cut", "no_array", "no_core_array"])
def test_query_of_garbled_table_stops(tables, tmp_path, damage):
    target = tmp_path / "build" / "gmid" / "sky130" / "tt.npz"
    target.parent.mkdir(parents=True)
    source = tables / "build" / "gmid" / "sky130" / "tt.npz"
    if damage == "text":
        target.write_text("not a table\n")
        message = "is garbled"
    elif damage == "cut":
        target.write_bytes(source.read_bytes()[: source.stat().st_size // 2])
        message = "is garbled"
    else:
        missing = "pfet_w1_gds" if damage == "no_array" else "pfet_01v8_lvt_w1_cgd"
        with np.load(source) as data:
            arrays = {key: data[key] for key in data.files if key != missing}
        np.savez(target, **arrays)
        message = f"has no array '{missing}'"
    stops_with_one_line(run_cli(QUERY, tmp_path), message)


def test_query_just_outside_grid_stops(tables):
    stops_with_one_line(run_cli(with_option("--l", "0.49"), tables), "l = 0.49 lies outside")


def test_query_beyond_the_longest_length_stops(tables):
    stops_with_one_line(run_cli(with_option("--l", "8.5"), tables), "l = 8.5 lies outside")


def test_query_at_a_width_the_tables_lack_stops(tables):
    stops_with_one_line(run_cli(with_option("--w", "7"), tables),
                        "hold no finger width of 7 um (they hold 5, 10, 26.5 um)")


def test_query_without_a_bias_stops(tables):
    stops_with_one_line(run_cli(QUERY[:-2], tables), "needs --vsb")


def test_query_without_a_width_stops(tables):
    at = QUERY.index("--w")
    stops_with_one_line(run_cli(QUERY[:at] + QUERY[at + 2:], tables), "needs --w")


@pytest.mark.parametrize("arguments", [["gmid", "--kit", "nokit"], ["gmid", "query", "--kit", "nokit"]])
def test_unknown_kit_stops(tmp_path, arguments):
    stops_with_one_line(run_cli(arguments, tmp_path), "unknown kit 'nokit'")


def test_unknown_corner_stops(tables):
    stops_with_one_line(run_cli(["gmid", "--kit", "sky130", "--corner", "tt_hot"], tables),
                        "has no corner tt_hot")


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, vector, size", [("hv_vsb_0_0.raw", "i(vdnfet0_0)", 73 * 10),
                                               ("core_vsb_2_1.raw", "i(vdpfet_01v8_lvt1_28)", 40 * 15)])
def test_raw_file_of_the_sweep_is_read(tables, name, vector, size):
    vectors = read_raw(tables / "build" / "gmid" / "sky130" / "run_tt" / name)
    assert vectors[vector].size == size


@pytest.mark.parametrize("name, vector", [("hv_ac_0_0_g.raw", "i(vgnfet0_0)"),
                                          ("core_ac_1_98_d.raw", "i(vgnfet_01v80_0)")])
def test_raw_file_of_an_ac_point_is_complex(tables, name, vector):
    vectors = read_raw(tables / "build" / "gmid" / "sky130" / "run_tt" / name)
    current = vectors[vector]
    assert current.size == 1 and np.iscomplexobj(current)
    assert math.isclose(vectors["frequency"][0].real, 1e6)


def test_core_devices_sweep_in_a_circuit_of_their_own(tables):
    folder = tables / "build" / "gmid" / "sky130" / "run_tt"
    hv = read_raw(folder / "hv_vsb_0_0.raw")
    core = read_raw(folder / "core_vsb_0_0.raw")
    assert not any("01v8" in name for name in hv) and not any("g5v0d10v5" in name for name in core)
    assert not (folder / "core_ac_1_0_g.raw").exists()


@pytest.mark.parametrize("damage, message", [("no_binary", "no binary section"),
                                             ("cut", "cut short"), ("absent", "is missing")])
def test_damaged_raw_file_is_refused(tables, tmp_path, damage, message):
    source = (tables / "build" / "gmid" / "sky130" / "run_tt" / "hv_vsb_0_0.raw").read_bytes()
    target = tmp_path / "vsb_0_0.raw"
    if damage == "no_binary":
        target.write_bytes(source.replace(b"Binary:\n", b"Values:\n"))
    elif damage == "cut":
        target.write_bytes(source[:-8])
    with pytest.raises(FiglioError, match=message):
        read_raw(target)
