# ============================================================================
# gmid/sweep.py   Sweeps of both HV devices, one process per corner
# ============================================================================

import os
from pathlib import Path

import jinja2
import numpy as np

from figlio import FiglioError
from figlio.design.cells import corners, read_spec
from figlio.gmid.raw import read_raw
from figlio.gmid.runner import Job, run_jobs

TEMPLATES = Path(__file__).resolve().parents[3] / "templates"

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

KINDS       = ("nfet", "pfet")
W_UM        = 5.0
L_STEPS = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 3.5, 4.0)
VGS         = (0.0, 3.6, 0.05)
VDS         = (0.05, 3.6, 0.05)
VSB         = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0)
QUANTITIES  = ("id", "gm", "gds", "cgg", "vth")


def axis(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def lengths(kit, kind):
    """Gate lengths of the sweep: the kit's minimum, then fixed steps to 4 um."""
    lmin = kit.device(kind).lmin
    return tuple([lmin] + [l for l in L_STEPS if l > lmin + 1e-9])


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

def _instances(kit, lvalues=None):
    """Ammeter and device line of every swept instance, and what each saves."""
    entries, saves = [], []
    nodes = {"nfet": ("d", "g", "bn"), "pfet": ("dp", "gp", "bp")}
    for kind in KINDS:
        drain, gate, body = nodes[kind]
        for k, l in enumerate(lvalues[kind] if lvalues else lengths(kit, kind)):
            name = f"x{kind}{k}"
            ammeter = f"v{kind}{k}"
            entries.append({
                "ammeter": f"{ammeter} {drain} {drain}_{kind}{k} 0",
                "line":    kit.instance(kind, name, f"{drain}_{kind}{k}", gate, "0", body, W_UM, l),
            })
            saves.append(f"i({ammeter})")
            saves += [kit.opvar(kind, name, kit.OPVARS[q]) for q in QUANTITIES if q != "id"]
    return entries, saves


def deck(kit, corner, process, temp, lvalues=None):
    """The sweep deck of one corner as text."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    entries, saves = _instances(kit, lvalues)
    return environment.get_template("gmid_sweep.sp.j2").render(
        kit=kit.NAME, corner=corner, models=kit.model_lines(process), temp=temp,
        instances=entries, saves=saves, vsb_values=VSB,
        vgs_start=VGS[0], vgs_stop=VGS[1], vgs_step=VGS[2],
        vds_start=VDS[0], vds_stop=VDS[1], vds_step=VDS[2])


def job(kit, corner, process, temp, folder, lvalues=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = kit.prepare(folder)
    (folder / "sweep.sp").write_text(deck(kit, corner, process, temp, lvalues))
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


def collect(kit, folder, lvalues=None):
    """Arrays (L, VSB, VDS, VGS) of each quantity of each device from one run."""
    vgs, vds = axis(*VGS), axis(*VDS)
    shape = (len(vds), len(vgs))
    tables = {}
    for kind in KINDS:
        lset = lvalues[kind] if lvalues else lengths(kit, kind)
        tables[kind] = {q: np.zeros((len(lset), len(VSB)) + shape) for q in QUANTITIES}
        tables[kind]["l"] = np.array(lset)
    for j in range(len(VSB)):
        path = Path(folder) / f"vsb_{j}.raw"
        vectors = read_raw(path)
        for kind in KINDS:
            for k in range(len(tables[kind]["l"])):
                name = f"x{kind}{k}"
                current = _vector(vectors, f"i(v{kind}{k})", path)
                if current.size != shape[0] * shape[1]:
                    raise FiglioError(f"raw file {path} has {current.size} points, not "
                                      f"{shape[0] * shape[1]}")
                tables[kind]["id"][k, j] = np.abs(current).reshape(shape)
                for q in QUANTITIES[1:]:
                    values = _vector(vectors, kit.opvar(kind, name, kit.OPVARS[q]), path)
                    tables[kind][q][k, j] = np.abs(values).reshape(shape)
    return tables


def save_table(path, kit, corner, process, temp, tables, seconds):
    arrays = {"kit": np.array(kit.NAME), "corner": np.array(corner), "process": np.array(process),
              "temp": np.array(float(temp)), "w_um": np.array(W_UM), "seconds": np.array(seconds),
              "vsb": np.array(VSB), "vds": axis(*VDS), "vgs": axis(*VGS)}
    for kind, entry in tables.items():
        arrays[f"{kind}_l"] = entry["l"]
        for q in QUANTITIES:
            arrays[f"{kind}_{q}"] = entry[q].astype(np.float32)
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
