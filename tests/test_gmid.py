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
from figlio.gmid.sweep import FINGER_WIDTHS_UM, INV_L_STEP, L_PER_BIN, L_RATIO, L_TOP_UM, length_nodes
from gmid_direct import direct

KITS  = ("sky130", "sg13g2")
# the tables compared with direct runs; conftest builds these and more
COMPARED = (("sky130", "tt"), ("sky130", "ff_hot"), ("sg13g2", "tt"))

# three bias points a device (VGS, VDS, VSB), weak to strong inversion, each
# off the grid in VGS and VDS
BIASES = {
    "nfet": ((0.77, 0.63, 0.1), (0.93, 0.87, 0.0), (1.27, 1.73, 0.3)),
    "pfet": ((1.07, 0.63, 0.1), (1.23, 0.87, 0.0), (1.47, 1.73, 0.3)),
}
RELATIVE = 0.02
VTH_V    = 2e-3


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


def points_of(kit_name):
    kit = kits.load(kit_name)
    points = []
    for device, biases in BIASES.items():
        for w in FINGER_WIDTHS_UM:
            for l in lengths_near_edges(kit_name):
                if l >= kit.device(device).lmin:
                    points += [(device, w, l, *bias) for bias in biases]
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
    ("sky130", "tt"): [("pfet", w, 1.99, 1.47, 1.73, 0.3) for w in FINGER_WIDTHS_UM]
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

@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("device", ["nfet", "pfet"])
@pytest.mark.parametrize("w", FINGER_WIDTHS_UM)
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
        for a, b in zip(inside, inside[1:]):
            # rounding to the grid may stretch a step by one grid step
            assert 1 / a - 1 / b <= INV_L_STEP * 1.05 and b / a <= L_RATIO * 1.02
    for l in nodes:
        assert abs(l / kit.GRID - round(l / kit.GRID)) < 1e-6


def test_sky130_bins_come_from_the_model_cards(kit):
    bins = kit.length_bins("pfet", 10.0)
    assert bins[0][0] == kit.device("pfet").lmin
    assert [high for _, high in bins[:-1]] == [low for low, _ in bins[1:]]
    for _, high in bins[:-1]:
        assert kit.card("pfet", 10.0, high)["lmax"] == pytest.approx(high * 1e-6)
        assert kit.card("pfet", 10.0, high + 0.0009)["lmax"] == pytest.approx(high * 1e-6)
        assert kit.card("pfet", 10.0, high + 0.005)["lmin"] == pytest.approx(high * 1e-6)


def test_sky130_width_on_a_bin_edge_takes_the_bin_below(kit):
    assert kit.card("nfet", 5.0, 1.2)["wmax"] == pytest.approx(5e-6)
    assert kit.card("nfet", 5.005, 1.2)["wmin"] == pytest.approx(5e-6)


def test_every_drawn_finger_width_is_swept():
    cells = json.loads((ROOT / "designs" / "sky130" / "cells.json").read_text())
    for cell, entry in cells.items():
        if isinstance(entry, dict) and "w_finger_um" in entry:
            assert entry["w_finger_um"] in FINGER_WIDTHS_UM, cell


# ----------------------------------------------------------------------------
# Bin edges and widths, on a table made here
# ----------------------------------------------------------------------------

def synthetic_table(path, lengths=(0.5, 0.53, 0.56, 0.6, 0.605, 0.65, 0.7, 0.8),
                    bins=((0.5, 0.6), (0.6, 0.8)), drop=None, change=None):
    """A table whose current per um is 1 uA up to 0.6 um and 3 uA above, constant
    in every bias, so that a value joined across the edge at 0.6 um shows."""
    axes = {"vsb": np.array([0.0, 0.5, 1.0, 1.5]), "vds": np.array([0.1, 0.5, 1.0, 1.5, 2.0]),
            "vgs": np.array([0.0, 0.5, 1.0, 1.5, 2.0])}
    shape = (len(lengths), 4, 5, 5)
    arrays = {"kit": np.array("sky130"), "corner": np.array("tt"), "process": np.array("tt"),
              "temp": np.array(27.0), "seconds": np.array(0.0), "widths": np.array([10.0]), **axes}
    level = np.array([1e-6 if l <= 0.6 else 3e-6 for l in lengths])[:, None, None, None] * np.ones(shape)
    for device in ("nfet", "pfet"):
        arrays[f"{device}_w0_l"] = np.array(lengths)
        arrays[f"{device}_w0_bins"] = np.array(bins)
        values = {"id": level * 10, "gm": level * 100, "gds": level, "cgg": np.full(shape, 1e-14),
                  "cgd": np.full(shape, 2e-15), "vth": np.full(shape, 0.8)}
        for q, value in values.items():
            arrays[f"{device}_w0_{q}"] = value.astype(np.float32)
    arrays.update(change or {})
    for key in drop or ():
        del arrays[key]
    np.savez(path, **arrays)
    return path


@pytest.mark.parametrize("l, current", [(0.58, 1e-5), (0.6, 1e-5), (0.6009, 1e-5), (0.6011, 3e-5),
                                        (0.602, 3e-5), (0.61, 3e-5), (0.8, 3e-5)])
def test_lookup_keeps_to_the_bin_of_its_length(tmp_path, l, current):
    table = Lookup(synthetic_table(tmp_path / "tt.npz"))
    assert table.raw("nfet", 10.0, l, 0.7, 0.7, 0.2)["id"] == pytest.approx(current, rel=1e-5)


@pytest.mark.parametrize("l", [0.49, 0.802])
def test_length_beyond_the_grid_is_refused(tmp_path, l):
    table = Lookup(synthetic_table(tmp_path / "tt.npz"))
    with pytest.raises(FiglioError, match=f"l = {l} lies outside the table's 0.5 to 0.8"):
        table.raw("nfet", 10.0, l, 0.7, 0.7, 0.2)


@pytest.mark.parametrize("w", [5.0, 10.001, 9.99])
def test_width_the_tables_lack_is_refused(tmp_path, w):
    table = Lookup(synthetic_table(tmp_path / "tt.npz"))
    with pytest.raises(FiglioError, match=f"hold no finger width of {w:g} um .they hold 10 um"):
        table.point("pfet", w, 0.7, 0.7, 0.7, 0.2)


@pytest.mark.parametrize("changes, message", [
    ({"drop": ["pfet_w0_bins"]},                                      "has no array 'pfet_w0_bins'"),
    ({"drop": ["widths"]},                                            "has no array 'widths'"),
    ({"change": {"nfet_w0_bins": np.array([[0.5, 0.56], [0.56, 0.8]])}}, "holds 3 lengths in the bin 0.5"),
    ({"change": {"nfet_w0_bins": np.array([[0.5, 0.6], [0.6, 0.7]])}},  "do not hold every length"),
    ({"change": {"nfet_w0_bins": np.array([0.5, 0.8])}},              "is not a list of (lmin, lmax)"),
    ({"change": {"pfet_w0_l": np.array([0.5, 0.53, 0.56, 0.6, 0.605, 0.7, 0.65, 0.8])}},
     "pfet_w0_l is not rising"),
    ({"change": {"vgs": np.array([0.0, 0.5, 1.0, 1.5])}},              "does not fit its axes"),
    ({"change": {"nfet_w0_cgd": np.full((8, 4, 5, 5), np.nan)}},      "holds a value that is not finite"),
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


def test_unknown_device_is_refused(tables):
    with pytest.raises(FiglioError, match="neither nfet nor pfet"):
        lookup(tables, "sky130").point("npn", 5.0, 1.0, 1.0, 1.0, 0.0)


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


def test_query_of_missing_table_stops(tmp_path):
    stops_with_one_line(run_cli(QUERY, tmp_path), "is missing")


@pytest.mark.parametrize("damage", ["text", "cut", "no_array"])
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
        with np.load(source) as data:
            arrays = {key: data[key] for key in data.files if key != "pfet_w1_gds"}
        np.savez(target, **arrays)
        message = "has no array 'pfet_w1_gds'"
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

def test_raw_file_of_the_sweep_is_read(tables):
    vectors = read_raw(tables / "build" / "gmid" / "sky130" / "run_tt" / "vsb_0_0.raw")
    assert vectors["i(vdnfet0_0)"].size == 73 * 10


def test_raw_file_of_an_ac_point_is_complex(tables):
    vectors = read_raw(tables / "build" / "gmid" / "sky130" / "run_tt" / "ac_0_g.raw")
    current = vectors["i(vgnfet0_0)"]
    assert current.size == 1 and np.iscomplexobj(current)
    assert math.isclose(vectors["frequency"][0].real, 1e6)


@pytest.mark.parametrize("damage, message", [("no_binary", "no binary section"),
                                             ("cut", "cut short"), ("absent", "is missing")])
def test_damaged_raw_file_is_refused(tables, tmp_path, damage, message):
    source = (tables / "build" / "gmid" / "sky130" / "run_tt" / "vsb_0_0.raw").read_bytes()
    target = tmp_path / "vsb_0_0.raw"
    if damage == "no_binary":
        target.write_bytes(source.replace(b"Binary:\n", b"Values:\n"))
    elif damage == "cut":
        target.write_bytes(source[:-8])
    with pytest.raises(FiglioError, match=message):
        read_raw(target)
