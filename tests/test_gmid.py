# ============================================================================
# tests/test_gmid.py   gm/ID tables against direct operating points
# ============================================================================

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, run_cli
from figlio import FiglioError, kits
from figlio.gmid.lookup import ANSWERS, Lookup
from figlio.gmid.raw import read_raw

KITS = ("sky130", "sg13g2")

# three bias points a device, each off the grid in L, VGS, VDS and VSB
POINTS = {
    "nfet": [(1.2, 1.23, 1.37, 0.3), (0.65, 0.83, 2.12, 0.1), (2.3, 0.71, 0.93, 0.9)],
    "pfet": [(1.2, 1.23, 1.37, 0.3), (0.65, 1.33, 2.12, 0.1), (2.3, 0.96, 0.93, 0.9)],
}


@pytest.fixture(scope="session")
def tables(tmp_path_factory):
    """The tt table of both kits, built as the Makefile builds them, in parallel."""
    folder = tmp_path_factory.mktemp("gmid")
    (folder / "signoff").mkdir()
    for kit in KITS:
        shutil.copy(ROOT / "signoff" / f"ldo_{kit}.limits.toml", folder / "signoff")
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    runs = [subprocess.Popen([sys.executable, "-m", "figlio", "gmid", "--kit", kit, "--corner", "tt",
                              "--jobs", "1"], cwd=folder, env=environment, stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True) for kit in KITS]
    for run in runs:
        out, err = run.communicate(timeout=600)
        assert run.returncode == 0, out + err
    return folder


def lookup(tables, kit):
    return Lookup(tables / "build" / "gmid" / kit / "tt.npz")


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

def operating_points(kit, folder):
    """The six answers of every test point, from one ngspice operating point."""
    folder.mkdir(parents=True)
    env = kit.prepare(folder)
    lines = ["* operating points of the gm/ID test points", *kit.model_lines("tt"), ".temp 27"]
    control = [".control", "set num_threads=1", "op"]
    names = []
    for device, points in POINTS.items():
        sign = 1 if device == "nfet" else -1
        for k, (l, vgs, vds, vsb) in enumerate(points):
            tag = f"{device}{k}"
            names.append((device, k, tag))
            lines += [f"vg{tag} g{tag} 0 {sign * vgs}", f"vd{tag} d{tag} 0 {sign * vds}",
                      f"vb{tag} b{tag} 0 {-sign * vsb}",
                      kit.instance(device, f"x{tag}", f"d{tag}", f"g{tag}", "0", f"b{tag}", 5.0, l)]
            control += [f"let id_{tag} = abs(i(vd{tag}))", f'echo "{tag} id = $&id_{tag}"']
            for quantity in ("gm", "gds", "cgg", "vth"):
                control += [f"let {quantity}_{tag} = abs({kit.opvar(device, f'x{tag}', kit.OPVARS[quantity])})",
                            f'echo "{tag} {quantity} = $&{quantity}_{tag}"']
    (folder / "op.sp").write_text("\n".join(lines + control + [".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, **env), timeout=300)
    found = {(tag, q): float(v) for tag, q, v in
             re.findall(r"^(\w+) (\w+) = ([-+0-9.eE]+)$", result.stdout, re.M)}
    answers = {}
    for device, k, tag in names:
        values = {q: found.get((tag, q)) for q in ("id", "gm", "gds", "cgg", "vth")}
        assert None not in values.values(), result.stdout + result.stderr
        answers[device, k] = {
            "gm_id":          values["gm"] / values["id"],
            "id_w_ua_per_um": values["id"] / 5.0 * 1e6,
            "gm_gds":         values["gm"] / values["gds"],
            "ft_hz":          values["gm"] / (2 * math.pi * values["cgg"]),
            "cgg_ff_per_um":  values["cgg"] / 5.0 * 1e15,
            "vth_v":          values["vth"],
        }
    return answers


@pytest.mark.parametrize("kit_name", KITS)
def test_lookup_matches_operating_point(tables, tmp_path, kit_name):
    kit = kits.load(kit_name)
    table = lookup(tables, kit_name)
    direct = operating_points(kit, tmp_path / "op")
    misses = []
    for device, points in POINTS.items():
        for k, point in enumerate(points):
            answers = table.point(device, *point)
            for name in ANSWERS:
                error = answers[name] / direct[device, k][name] - 1
                if abs(error) > 0.02:
                    misses.append(f"{device} {point} {name}: {error:+.2%}")
    assert not misses, misses


# ----------------------------------------------------------------------------
# Sizing questions
# ----------------------------------------------------------------------------

def test_width_scales_with_current(tables):
    table = lookup(tables, "sky130")
    vgs = table.vgs_for_gm_id("nfet", 12.0, 1.2, 1.37, 0.3)
    assert table.point("nfet", 1.2, vgs, 1.37, 0.3)["gm_id"] == pytest.approx(12.0, rel=1e-3)
    single = table.width_for("nfet", 10e-6, 12.0, 1.2, 1.37, 0.3)
    # width = current / current density at that gm/ID
    density = table.point("nfet", 1.2, vgs, 1.37, 0.3)["id_w_ua_per_um"]
    assert single == pytest.approx(10.0 / density, rel=1e-3)
    assert table.width_for("nfet", 20e-6, 12.0, 1.2, 1.37, 0.3) == pytest.approx(2 * single, rel=1e-6)


def test_no_current_needs_no_width(tables):
    with pytest.raises(FiglioError, match="needs no device"):
        lookup(tables, "sky130").width_for("nfet", 0.0, 12.0, 1.2, 1.37, 0.3)


def test_gm_id_outside_range_is_refused(tables):
    with pytest.raises(FiglioError, match="outside the table's range"):
        lookup(tables, "sky130").vgs_for_gm_id("nfet", 80.0, 1.2, 1.37, 0.3)


# ----------------------------------------------------------------------------
# Grid limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_grid_edges_are_accepted(tables, kit_name):
    table = lookup(tables, kit_name)
    lmin = kits.load(kit_name).device("pfet").lmin
    assert table.point("pfet", lmin, 3.6, 3.6, 2.0)["id_w_ua_per_um"] > 0
    assert table.point("pfet", 4.0, 0.0, 0.05, 0.0)["id_w_ua_per_um"] > 0


@pytest.mark.parametrize("name, values", [
    ("l",   (0.49, 1.0, 1.0, 0.0)),
    ("l",   (4.01, 1.0, 1.0, 0.0)),
    ("vgs", (1.0, 3.61, 1.0, 0.0)),
    ("vgs", (1.0, -0.01, 1.0, 0.0)),
    ("vds", (1.0, 1.0, 0.04, 0.0)),
    ("vsb", (1.0, 1.0, 1.0, 2.01)),
    ("vsb", (1.0, 1.0, 1.0, -0.01)),
])
def test_point_just_outside_grid_is_refused(tables, name, values):
    with pytest.raises(FiglioError, match=f"{name} = .* lies outside"):
        lookup(tables, "sky130").point("nfet", *values)


def test_unknown_device_is_refused(tables):
    with pytest.raises(FiglioError, match="neither nfet nor pfet"):
        lookup(tables, "sky130").point("npn", 1.0, 1.0, 1.0, 0.0)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

QUERY = ["gmid", "query", "--kit", "sky130", "--corner", "tt", "--device", "nfet",
         "--l", "1.2", "--vgs", "1.23", "--vds", "1.37", "--vsb", "0.3"]


def stops_with_one_line(result, message):
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 1
    assert len(lines) == 1, result.stderr
    assert message in lines[0]


def test_query_prints_every_answer(tables):
    result = run_cli(QUERY, tables)
    assert result.returncode == 0, result.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert list(printed) == list(ANSWERS)
    expected = lookup(tables, "sky130").point("nfet", 1.2, 1.23, 1.37, 0.3)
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
            arrays = {key: data[key] for key in data.files if key != "pfet_gds"}
        np.savez(target, **arrays)
        message = "has no array 'pfet_gds'"
    stops_with_one_line(run_cli(QUERY, tmp_path), message)


def test_query_just_outside_grid_stops(tables):
    arguments = QUERY[:QUERY.index("--l") + 1] + ["0.49"] + QUERY[QUERY.index("--l") + 2:]
    stops_with_one_line(run_cli(arguments, tables), "l = 0.49 lies outside")


def test_query_without_a_bias_stops(tables):
    stops_with_one_line(run_cli(QUERY[:-2], tables), "needs --vsb")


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
    vectors = read_raw(tables / "build" / "gmid" / "sky130" / "run_tt" / "vsb_0.raw")
    assert vectors["i(vnfet0)"].size == 72 * 73


@pytest.mark.parametrize("damage, message", [("no_binary", "no binary section"),
                                             ("cut", "cut short"), ("absent", "is missing")])
def test_damaged_raw_file_is_refused(tables, tmp_path, damage, message):
    source = (tables / "build" / "gmid" / "sky130" / "run_tt" / "vsb_0.raw").read_bytes()
    target = tmp_path / "vsb_0.raw"
    if damage == "no_binary":
        target.write_bytes(source.replace(b"Binary:\n", b"Values:\n"))
    elif damage == "cut":
        target.write_bytes(source[:-8])
    with pytest.raises(FiglioError, match=message):
        read_raw(target)
