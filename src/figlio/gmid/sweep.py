# ============================================================================
# gmid/sweep.py   Sweeps of the tabled devices, one process per corner
# ============================================================================

import math
import os
from dataclasses import dataclass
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

def axis(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


@dataclass(frozen=True)
class Grid:
    """The bias axes of one group of devices, swept in a circuit of its own.
    The AC points for cgg and for cgd each lie at some of its VSB values."""
    name:    str
    vgs:     tuple      # (start, stop, step) in V
    vds:     tuple      # segments of (start, stop, step) in V
    vsb:     tuple
    ac_vgs:  tuple
    ac_vds:  tuple
    cgg_vsb: tuple
    cgd_vsb: tuple

    def ac_sets(self):
        """Each VSB of the AC points with the terminals driven there."""
        return [(vsb, tuple(drive for drive, held in (("g", self.cgg_vsb), ("d", self.cgd_vsb))
                            if vsb in held))
                for vsb in sorted(set(self.cgg_vsb) | set(self.cgd_vsb))]


HV = Grid("hv",
          vgs     = (0.0, 3.6, 0.05),
          vds     = ((0.05, 0.5, 0.05), (0.6, 3.6, 0.1)),
          vsb     = (0.0, 0.25, 0.5, 1.0, 1.5, 2.0),
          ac_vgs  = tuple(axis(0.0, 3.6, 0.2)),
          ac_vds  = (0.05, 0.2, 0.4, 0.7, 1.0, 1.5, 2.0, 2.6, 3.1, 3.6),
          cgg_vsb = (0.0,),
          cgd_vsb = (0.0,))

# The 1.8 V core devices see at most 1.95 V, and little body bias. What the AC
# points of a pfet_01v8_lvt in triode show beyond its operating point falls by
# 14 % in Cgd from VSB 0 to 0.5 V, and hardly at all in cgg, so the core
# devices take a second set of AC points for Cgd alone. Their AC points lie
# closer below 0.5 V, where the saturation edge of a low overdrive gives the
# same difference a bump.
CORE = Grid("core",
            vgs     = (0.0, 1.95, 0.05),
            vds     = ((0.05, 0.5, 0.05), (0.55, 1.95, 0.1)),
            vsb     = (0.0, 0.25, 0.5),
            ac_vgs  = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 1.95),
            ac_vds  = (0.05, 0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 1.95),
            cgg_vsb = (0.0,),
            cgd_vsb = (0.0, 0.5))

# Every finger width that the layout draws for an HV device, and each that the
# fast OTAs take for a core device. The lookup refuses any other, because the
# kit's current per um changes with width.
SWEPT = {
    "nfet":          (HV,   (5.0, 10.0, 26.5)),
    "pfet":          (HV,   (5.0, 10.0, 26.5)),
    "nfet_01v8":     (CORE, (1.0, 2.0)),
    "pfet_01v8":     (CORE, (1.0, 2.0)),
    "pfet_01v8_lvt": (CORE, (2.0, 4.0)),
}
KINDS            = tuple(SWEPT)
GRIDS            = {kind: grid for kind, (grid, _) in SWEPT.items()}
FINGER_WIDTHS_UM = {kind: widths for kind, (_, widths) in SWEPT.items()}

# Lengths fill each model bin from the shortest L up to L_TOP_UM, with at
# least L_PER_BIN nodes a bin. Neighbours lie at most INV_L_STEP (1/um) apart
# in 1/L, where short-channel effects change fastest, and at most L_RATIO
# apart in L, where long devices change slowly.
L_TOP_UM    = 8.0
L_PER_BIN   = 4
INV_L_STEP  = 0.25
L_RATIO     = 1.6

QUANTITIES  = ("id", "gm", "gds", "cgg", "cgd", "vth")

AC_FREQ_HZ  = 1e6


def vds_axis(grid):
    return np.concatenate([axis(*segment) for segment in grid.vds])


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


def kinds(kit):
    """The tabled kinds that a kit has."""
    return tuple(kind for kind in KINDS if kind in kit.DEVICES)


def geometries(kit):
    """Every swept instance as (kind, width index, length index, w, l)."""
    found = []
    for kind in kinds(kit):
        for j, w in enumerate(FINGER_WIDTHS_UM[kind]):
            for k, l in enumerate(length_nodes(kit, kind, w)[0]):
                found.append((kind, j, k, w, l))
    return found


def groups(chosen):
    """The chosen instances by grid, each grid where its first instance comes."""
    found = {}
    for entry in chosen:
        found.setdefault(GRIDS[entry[0]], []).append(entry)
    return found


def spec_path(kit):
    return Path("signoff") / f"ldo_{kit.NAME}.limits.toml"


def kit_corners(kit):
    """The nine corners of the locked specification: name -> (process, temp)."""
    path = spec_path(kit)
    return {name: (process, temp) for name, process, temp in corners(read_spec(path), path)}


def table_path(kit, corner):
    return Path("build") / "gmid" / kit.NAME / f"{corner}.npz"


def model_lines(kit, process):
    """The lines that load one corner for the sweep. SKY130 loads its
    continuous models alone: its whole library takes about 4 s to load, and a
    second load in the same process about 10 s."""
    continuous = getattr(kit, "continuous_model_lines", None)
    return continuous(process) if continuous else kit.model_lines(process)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _tag(kind, j, k):
    return f"{kind}{j}_{k}"


def _instances(kit, chosen):
    """Ammeters and device line of every swept instance, and what each saves."""
    entries, dc_saves, ac_saves = [], [], []
    nodes = {"n": ("d", "g", "bn"), "p": ("dp", "gp", "bp")}
    for kind, j, k, w, l in chosen:
        drain, gate, body = nodes[kit.device(kind).polarity]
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
    """The sweep deck of one corner, and the circuit of each further grid that
    it sources, as file name -> text."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    template = environment.get_template("gmid_sweep.sp.j2")
    parts = []
    for grid, members in groups(chosen or geometries(kit)).items():
        entries, dc_saves, ac_saves = _instances(kit, members)
        parts.append({
            "name": grid.name, "file": f"{grid.name}.sp", "instances": entries,
            "dc_saves": dc_saves, "ac_saves": ac_saves, "vsb_values": grid.vsb,
            "vgs": grid.vgs, "vds_segments": grid.vds,
            "ac_sets": grid.ac_sets(),
            "ac_points": [(float(vds), float(vgs)) for vds in grid.ac_vds for vgs in grid.ac_vgs],
        })
    common = {"kit": kit.NAME, "corner": corner, "models": model_lines(kit, process), "temp": temp,
              "groups": parts, "ac_freq": AC_FREQ_HZ}
    files = {"sweep.sp": template.render(part="deck", group=parts[0], **common)}
    for part in parts[1:]:
        files[part["file"]] = template.render(part="circuit", group=part, **common)
    return files


def job(kit, corner, process, temp, folder, chosen=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = kit.prepare(folder)
    for name, text in deck(kit, corner, process, temp, chosen).items():
        (folder / name).write_text(text)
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
    through the four nearest nodes, as the lookup interpolates, or through
    every node of a shorter axis."""
    nodes = np.asarray(nodes, dtype=float)
    count = min(4, len(nodes))
    matrix = np.zeros((len(targets), len(nodes)))
    for row, x in enumerate(targets):
        i = int(np.searchsorted(nodes, x, side="right")) - 1
        start = min(max(i - (count - 1) // 2, 0), len(nodes) - count)
        span = nodes[start:start + count]
        for a in range(count):
            weight = 1.0
            for b in range(count):
                if b != a:
                    weight *= (x - span[b]) / (span[a] - span[b])
            matrix[row, start + a] = weight
    return matrix


def _dc(kit, folder, grid, chosen):
    """DC arrays (VSB, VDS, VGS) of each quantity of each instance of one grid."""
    vgs, vds = axis(*grid.vgs), vds_axis(grid)
    values = {(kind, j, k): {q: np.zeros((len(grid.vsb), len(vds), len(vgs))) for q in QUANTITIES}
              for kind, j, k, _, _ in chosen}
    for m in range(len(grid.vsb)):
        offset = 0
        for n, segment in enumerate(grid.vds):
            count = len(axis(*segment))
            path = Path(folder) / f"{grid.name}_vsb_{m}_{n}.raw"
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


def _ac(kit, folder, grid, chosen):
    """Gate-to-gate and gate-to-drain capacitance (F) of each instance of one
    grid on its AC points (VSB, VDS, VGS), from its gate current."""
    omega = 2 * math.pi * AC_FREQ_HZ
    planes = (len(grid.ac_vds), len(grid.ac_vgs))
    found = {(kind, j, k): {"cgg": np.zeros((len(grid.cgg_vsb), *planes)),
                            "cgd": np.zeros((len(grid.cgd_vsb), *planes))}
             for kind, j, k, _, _ in chosen}
    for m, (vsb, drives) in enumerate(grid.ac_sets()):
        point = 0
        for a in range(len(grid.ac_vds)):
            for b in range(len(grid.ac_vgs)):
                for drive in drives:
                    path = Path(folder) / f"{grid.name}_ac_{m}_{point}_{drive}.raw"
                    vectors = read_raw(path)
                    for kind, j, k, _, _ in chosen:
                        current = _vector(vectors, f"i(vg{_tag(kind, j, k)})", path)
                        if current.size != 1 or not np.iscomplexobj(current):
                            raise FiglioError(f"raw file {path} holds no single AC point")
                        # the PMOS gate and drain follow the mirrored bias, so their drive is -1
                        sign = 1.0 if kit.device(kind).polarity == "n" else -1.0
                        charge = sign * float(np.imag(current[0])) / omega
                        if drive == "g":
                            found[kind, j, k]["cgg"][grid.cgg_vsb.index(vsb), a, b] = charge
                        else:
                            found[kind, j, k]["cgd"][grid.cgd_vsb.index(vsb), a, b] = -charge
                point += 1
    return found


def collect(kit, folder, chosen=None):
    """Arrays (L, VSB, VDS, VGS) of each quantity, by (kind, width index), from
    one run. The operating-point capacitances of the DC sweep leave out the
    overlap terms, so what the AC points show beyond them is carried to the
    whole grid by interpolation and added."""
    chosen = chosen or geometries(kit)
    dc = {}
    for grid, members in groups(chosen).items():
        found = _dc(kit, folder, grid, members)
        ac = _ac(kit, folder, grid, members)
        vgs, vds = axis(*grid.vgs), vds_axis(grid)
        across_vgs = _lagrange(grid.ac_vgs, vgs)
        across_vds = _lagrange(grid.ac_vds, vds)
        at_ac_vgs = _lagrange(vgs, grid.ac_vgs)
        at_ac_vds = _lagrange(vds, grid.ac_vds)
        for q, held in (("cgg", grid.cgg_vsb), ("cgd", grid.cgd_vsb)):
            # a single AC VSB holds at every VSB, more are interpolated between
            rows = [grid.vsb.index(vsb) for vsb in held]
            across_vsb = np.ones((len(grid.vsb), 1)) if len(rows) == 1 else _lagrange(held, grid.vsb)
            for key in found:
                beyond = [ac[key][q][n] - at_ac_vds @ found[key][q][m] @ at_ac_vgs.T
                          for n, m in enumerate(rows)]
                extrinsic = np.stack([across_vds @ part @ across_vgs.T for part in beyond])
                found[key][q] = found[key][q] + np.tensordot(across_vsb, extrinsic, axes=1)
        dc.update(found)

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


def save_table(path, kit, corner, process, temp, tables, seconds):
    """One corner's table: each kind with its finger widths and bias axes, and
    at each width its lengths, model bins and value planes."""
    held = [kind for kind in KINDS if any(key[0] == kind for key in tables)]
    arrays = {"kit": np.array(kit.NAME), "corner": np.array(corner), "process": np.array(process),
              "temp": np.array(float(temp)), "seconds": np.array(seconds), "kinds": np.array(held)}
    for kind in held:
        grid, widths = SWEPT[kind]
        arrays[f"{kind}_widths"] = np.array(widths, dtype=float)
        arrays[f"{kind}_vsb"] = np.array(grid.vsb, dtype=float)
        arrays[f"{kind}_vds"] = vds_axis(grid)
        arrays[f"{kind}_vgs"] = axis(*grid.vgs)
    for (kind, j), entry in tables.items():
        prefix = f"{kind}_w{j}"
        arrays[f"{prefix}_l"] = entry["l"]
        arrays[f"{prefix}_bins"] = np.array(length_nodes(kit, kind, entry["w"])[1], dtype=float)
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
