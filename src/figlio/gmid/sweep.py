# ============================================================================
# gmid/sweep.py   Sweeps of both HV devices, one process per corner
# ============================================================================

import math
import os
from pathlib import Path

import jinja2
import numpy as np
from scipy.optimize import brentq

from figlio import FiglioError
from figlio.design.cells import corners, read_spec
from figlio.gmid.raw import read_raw
from figlio.gmid.runner import Job, run_jobs

TEMPLATES = Path(__file__).resolve().parents[3] / "templates"

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

KINDS = ("nfet", "pfet")

# Every finger width that the layout draws for an HV device. The lookup
# refuses any other, because the kit's current per um changes with width.
FINGER_WIDTHS_UM = (5.0, 10.0, 26.5)

# Lengths fill each model bin from the shortest L up to L_TOP_UM, with at
# least L_PER_BIN nodes a bin. Neighbours lie at most INV_L_STEP (1/um) apart
# in 1/L, where short-channel effects change fastest, and at most L_RATIO
# apart in L, where long devices change slowly.
L_TOP_UM    = 8.0
L_PER_BIN   = 4
INV_L_STEP  = 0.25
L_RATIO     = 1.6

VGS         = (0.0, 3.6, 0.05)
VDS         = ((0.05, 0.5, 0.05), (0.6, 3.6, 0.1))
VSB         = (0.0, 0.25, 0.5, 1.0, 1.5, 2.0)
QUANTITIES  = ("id", "gm", "gds", "cgg", "cgd", "vth")

# AC points for the capacitances at VSB 0, on a coarser grid
AC_VGS      = (0.0, 3.6, 0.2)
AC_VDS      = (0.05, 0.2, 0.4, 0.7, 1.0, 1.5, 2.0, 2.6, 3.1, 3.6)
AC_FREQ_HZ  = 1e6


def axis(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def vds_axis():
    return np.concatenate([axis(*segment) for segment in VDS])


def _place(l):
    """A coordinate of L that grows by at most one per step of either bound."""
    return -1 / (l * INV_L_STEP) + math.log(l) / math.log(L_RATIO)


def length_nodes(kit, kind, w):
    """Swept lengths (um) of one device at one finger width, and the bins they
    fill as (lmin, lmax) pairs. A length on a bin edge belongs to the bin below,
    so a bin's nodes run from one grid step above its lmin to its lmax."""
    lmin = kit.device(kind).lmin
    nodes, bins = [], []
    for low, high in kit.length_bins(kind, w):
        if high <= lmin or low >= L_TOP_UM:
            continue
        start = lmin if low <= lmin + 1e-9 else low + kit.GRID
        top = min(high, L_TOP_UM)
        steps = max(L_PER_BIN - 1, math.ceil(_place(top) - _place(start) - 1e-9))
        span = [start, top]
        for k in range(1, steps):
            target = _place(start) + (_place(top) - _place(start)) * k / steps
            span.append(brentq(lambda l: _place(l) - target, start, top))
        span = sorted({round(round(value / kit.GRID) * kit.GRID, 6) for value in span})
        if len(span) < L_PER_BIN:
            raise FiglioError(f"{kit.NAME} {kind} bin {low} to {high} um is too short for "
                              f"{L_PER_BIN} lengths on the {kit.GRID} um grid")
        nodes += span
        bins.append((max(low, lmin), top))
    return tuple(nodes), tuple(bins)


def geometries(kit, widths=FINGER_WIDTHS_UM):
    """Every swept instance as (kind, width index, length index, w, l)."""
    found = []
    for kind in KINDS:
        for j, w in enumerate(widths):
            for k, l in enumerate(length_nodes(kit, kind, w)[0]):
                found.append((kind, j, k, w, l))
    return found


def spec_path(kit):
    return Path("signoff") / f"ldo_{kit.NAME}.limits.toml"


def kit_corners(kit):
    """The nine corners of the locked specification: name -> (process, temp)."""
    path = spec_path(kit)
    return {name: (process, temp) for name, process, temp in corners(read_spec(path), path)}


def table_path(kit, corner):
    return Path("build") / "gmid" / kit.NAME / f"{corner}.npz"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _tag(kind, j, k):
    return f"{kind}{j}_{k}"


def _instances(kit, chosen):
    """Ammeters and device line of every swept instance, and what each saves."""
    entries, dc_saves, ac_saves = [], [], []
    nodes = {"nfet": ("d", "g", "bn"), "pfet": ("dp", "gp", "bp")}
    for kind, j, k, w, l in chosen:
        drain, gate, body = nodes[kind]
        tag = _tag(kind, j, k)
        name = f"x{tag}"
        entries.append({
            "drain": f"vd{tag} {drain} d_{tag} 0",
            "gate":  f"vg{tag} {gate} g_{tag} 0",
            "line":  kit.instance(kind, name, f"d_{tag}", f"g_{tag}", "0", body, w, l),
        })
        dc_saves.append(f"i(vd{tag})")
        dc_saves += [kit.opvar(kind, name, kit.OPVARS[q]) for q in QUANTITIES if q != "id"]
        ac_saves.append(f"i(vg{tag})")
    return entries, dc_saves, ac_saves


def deck(kit, corner, process, temp, chosen=None):
    """The sweep deck of one corner as text."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    entries, dc_saves, ac_saves = _instances(kit, chosen or geometries(kit))
    ac_points = [(float(vds), float(vgs)) for vds in AC_VDS for vgs in axis(*AC_VGS)]
    return environment.get_template("gmid_sweep.sp.j2").render(
        kit=kit.NAME, corner=corner, models=kit.model_lines(process), temp=temp,
        instances=entries, dc_saves=dc_saves, ac_saves=ac_saves, vsb_values=VSB,
        vgs=VGS, vds_segments=VDS, ac_points=ac_points, ac_freq=AC_FREQ_HZ)


def job(kit, corner, process, temp, folder, chosen=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = kit.prepare(folder)
    (folder / "sweep.sp").write_text(deck(kit, corner, process, temp, chosen))
    return Job(corner, folder, "sweep.sp", env)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def _vector(vectors, name, path):
    name = name.lower()
    # ngspice wraps a voltage-valued vector in v( ) when it writes a raw file
    for candidate in (name, f"v({name})"):
        if candidate in vectors:
            return vectors[candidate]
    # ngspice writes a branch current as NAME#branch
    if name.startswith("i(") and name[2:-1] + "#branch" in vectors:
        return vectors[name[2:-1] + "#branch"]
    raise FiglioError(f"raw file {path} has no vector {name}")


def _lagrange(nodes, targets):
    """Matrix that carries values on nodes to targets by a local cubic
    through the four nearest nodes, as the lookup interpolates."""
    nodes = np.asarray(nodes, dtype=float)
    matrix = np.zeros((len(targets), len(nodes)))
    for row, x in enumerate(targets):
        i = int(np.searchsorted(nodes, x, side="right")) - 1
        start = min(max(i - 1, 0), len(nodes) - 4)
        span = nodes[start:start + 4]
        for a in range(4):
            weight = 1.0
            for b in range(4):
                if b != a:
                    weight *= (x - span[b]) / (span[a] - span[b])
            matrix[row, start + a] = weight
    return matrix


def _dc(kit, folder, chosen):
    """DC arrays (VSB, VDS, VGS) of each quantity of each instance."""
    vgs, vds = axis(*VGS), vds_axis()
    values = {(kind, j, k): {q: np.zeros((len(VSB), len(vds), len(vgs))) for q in QUANTITIES}
              for kind, j, k, _, _ in chosen}
    for m in range(len(VSB)):
        offset = 0
        for n, segment in enumerate(VDS):
            count = len(axis(*segment))
            path = Path(folder) / f"vsb_{m}_{n}.raw"
            vectors = read_raw(path)
            for kind, j, k, _, _ in chosen:
                tag = _tag(kind, j, k)
                current = _vector(vectors, f"i(vd{tag})", path)
                if current.size != count * len(vgs):
                    raise FiglioError(f"raw file {path} has {current.size} points, not "
                                      f"{count * len(vgs)}")
                found = {"id": np.abs(current)}
                for q in QUANTITIES[1:]:
                    found[q] = _vector(vectors, kit.opvar(kind, f"x{tag}", kit.OPVARS[q]), path)
                found["cgd"] = kit.CGD_SIGN * found["cgd"]
                for q in ("gm", "gds", "cgg", "vth"):
                    found[q] = np.abs(found[q])
                for q in QUANTITIES:
                    values[kind, j, k][q][m, offset:offset + count] = found[q].reshape(count, len(vgs))
            offset += count
    return values


def _ac(folder, chosen):
    """Gate-to-gate and gate-to-drain capacitance (F) of each instance on the
    AC grid (VDS, VGS) at VSB 0, from its gate current."""
    ac_vgs = axis(*AC_VGS)
    omega = 2 * math.pi * AC_FREQ_HZ
    found = {(kind, j, k): {"cgg": np.zeros((len(AC_VDS), len(ac_vgs))),
                            "cgd": np.zeros((len(AC_VDS), len(ac_vgs)))}
             for kind, j, k, _, _ in chosen}
    point = 0
    for a in range(len(AC_VDS)):
        for b in range(len(ac_vgs)):
            for drive in ("g", "d"):
                path = Path(folder) / f"ac_{point}_{drive}.raw"
                vectors = read_raw(path)
                for kind, j, k, _, _ in chosen:
                    current = _vector(vectors, f"i(vg{_tag(kind, j, k)})", path)
                    if current.size != 1 or not np.iscomplexobj(current):
                        raise FiglioError(f"raw file {path} holds no single AC point")
                    # the PMOS gate and drain follow the mirrored bias, so their drive is -1
                    sign = 1.0 if kind == "nfet" else -1.0
                    charge = sign * float(np.imag(current[0])) / omega
                    if drive == "g":
                        found[kind, j, k]["cgg"][a, b] = charge
                    else:
                        found[kind, j, k]["cgd"][a, b] = -charge
            point += 1
    return found


def collect(kit, folder, chosen=None):
    """Arrays (L, VSB, VDS, VGS) of each quantity, by (kind, width index), from
    one run. The operating-point capacitances of the DC sweep leave out the
    overlap terms, so what the AC points show beyond them at VSB 0 is carried
    to the whole grid by interpolation and added at every VSB."""
    chosen = chosen or geometries(kit)
    dc = _dc(kit, folder, chosen)
    ac = _ac(folder, chosen)
    vgs, vds, ac_vgs = axis(*VGS), vds_axis(), axis(*AC_VGS)
    across_vgs = _lagrange(ac_vgs, vgs)
    across_vds = _lagrange(AC_VDS, vds)
    at_ac_vgs = _lagrange(vgs, ac_vgs)
    at_ac_vds = _lagrange(vds, AC_VDS)

    for key in dc:
        for q in ("cgg", "cgd"):
            intrinsic = at_ac_vds @ dc[key][q][0] @ at_ac_vgs.T
            extrinsic = across_vds @ (ac[key][q] - intrinsic) @ across_vgs.T
            dc[key][q] = dc[key][q] + extrinsic[None, :, :]

    tables = {}
    for kind, j, k, w, l in chosen:
        entry = tables.setdefault((kind, j), {"w": w, "l": [], **{q: [] for q in QUANTITIES}})
        entry["l"].append(l)
        for q in QUANTITIES:
            entry[q].append(dc[kind, j, k][q])
    for entry in tables.values():
        entry["l"] = np.array(entry["l"])
        for q in QUANTITIES:
            entry[q] = np.stack(entry[q])
    return tables


def save_table(path, kit, corner, process, temp, tables, seconds, widths=FINGER_WIDTHS_UM):
    arrays = {"kit": np.array(kit.NAME), "corner": np.array(corner), "process": np.array(process),
              "temp": np.array(float(temp)), "seconds": np.array(seconds),
              "widths": np.array(widths, dtype=float),
              "vsb": np.array(VSB), "vds": vds_axis(), "vgs": axis(*VGS)}
    for (kind, j), entry in tables.items():
        prefix = f"{kind}_w{j}"
        arrays[f"{prefix}_l"] = entry["l"]
        arrays[f"{prefix}_bins"] = np.array(length_nodes(kit, kind, widths[j])[1], dtype=float)
        for q in QUANTITIES:
            arrays[f"{prefix}_{q}"] = entry[q].astype(np.float32)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.stem + ".part.npz")
    np.savez_compressed(temporary, **arrays)
    os.replace(temporary, path)


def build(kit, names=None, workers=1):
    """Sweep the named corners (default all nine), one ngspice process each,
    and write build/gmid/KIT/CORNER.npz. Returns (corner, seconds) pairs."""
    available = kit_corners(kit)
    names = names or list(available)
    unknown = [name for name in names if name not in available]
    if unknown:
        raise FiglioError(f"{spec_path(kit)} has no corner {', '.join(unknown)} "
                          f"(corners: {', '.join(available)})")
    root = Path("build") / "gmid" / kit.NAME
    jobs = [job(kit, name, *available[name], root / f"run_{name}") for name in names]
    run_jobs(jobs, workers=workers, label=f"gmid {kit.NAME}")
    timings = []
    for entry in jobs:
        process, temp = available[entry.name]
        tables = collect(kit, entry.folder)
        save_table(table_path(kit, entry.name), kit, entry.name, process, temp, tables, entry.seconds)
        timings.append((entry.name, entry.seconds))
    return timings
