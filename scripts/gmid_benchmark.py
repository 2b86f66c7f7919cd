# ============================================================================
# scripts/gmid_benchmark.py   One process per corner against one per L
# ============================================================================

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from figlio import FiglioError, kits
from figlio.gmid.runner import Job, run_jobs
from figlio.gmid.sweep import QUANTITIES, collect, geometries, job, kit_corners, model_lines

# Each run lies within the simulator's relative tolerance of 1e-3 of the true
# solution, so two runs may differ by twice that. Its absolute current
# tolerance of 1 pA covers the leakage of a device that is off, and 1e-18 F
# covers capacitances that are ten orders below the gate's.
RELATIVE = 2e-3
ABSOLUTE = {"id": 1e-12, "gm": 0.0, "gds": 0.0, "cgg": 1e-18, "cgd": 1e-18, "vth": 0.0}


def model_load(kit, process, folder):
    """A job that loads the corner's models and solves one operating point."""
    folder.mkdir(parents=True, exist_ok=True)
    env = kit.prepare(folder)
    lines = ["* model load alone", *model_lines(kit, process), "vd d 0 1",
             kit.instance("nfet", "xn", "d", "d", "0", "0", 5.0, 1.0),
             ".control", "set num_threads=1", "op", ".endc", ".end", ""]
    (folder / "load.sp").write_text("\n".join(lines))
    return Job("load", folder, "load.sp", env)


def main():
    options = argparse.ArgumentParser(description="gm/ID sweep in one process against one per L")
    options.add_argument("--kit", default="sky130")
    options.add_argument("--corner", default="tt")
    args = options.parse_args()

    kit = kits.load(args.kit)
    process, temp = kit_corners(kit)[args.corner]
    root = Path("build") / "gmid_benchmark" / kit.NAME / args.corner
    chosen = geometries(kit)

    # one model load alone
    load, = run_jobs([model_load(kit, process, root / "load")], label="model load")

    # one process for the corner
    start = time.monotonic()
    whole_job, = run_jobs([job(kit, args.corner, process, temp, root / "whole")], label="one process")
    whole = collect(kit, root / "whole")
    one_s = time.monotonic() - start

    # one process per swept length and width, run one after another on one core
    start = time.monotonic()
    jobs = [job(kit, args.corner, process, temp, root / f"{kind}{j}_{k}", [(kind, j, k, w, l)])
            for kind, j, k, w, l in chosen]
    run_jobs(jobs, label="one per L")
    split = {}
    for (kind, j, k, w, l), entry in zip(chosen, jobs):
        part = collect(kit, entry.folder, [(kind, j, k, w, l)])
        split[kind, j, k] = {q: part[kind, j][q][0] for q in QUANTITIES}
    per_l_s = time.monotonic() - start

    worst, outside = 0.0, 0
    for kind, j, k, _, _ in chosen:
        for q in QUANTITIES:
            a, b = whole[kind, j][q][k], split[kind, j, k][q]
            difference = np.abs(a - b)
            outside += int(np.sum(difference > RELATIVE * np.abs(a) + ABSOLUTE[q]))
            above = np.abs(a) > 1e3 * ABSOLUTE[q]
            if np.any(above):
                worst = max(worst, float(np.max(difference[above] / np.abs(a[above]))))
    print(f"kit = {kit.NAME}")
    print(f"corner = {args.corner}")
    print(f"instances = {len(chosen)}")
    print(f"model_load_s = {load.seconds:.1f}")
    print(f"one_process_ngspice_s = {whole_job.seconds:.1f}")
    print(f"one_process_s = {one_s:.1f}")
    print(f"one_per_l_s = {per_l_s:.1f}")
    print(f"ratio = {per_l_s / one_s:.2f}")
    print(f"largest_relative_difference = {worst:.2e}")
    print(f"values_outside_tolerance = {outside}")
    if outside:
        print(f"{outside} values of the two tables differ by more than {RELATIVE:g} "
              f"relative plus the absolute tolerance", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FiglioError as error:
        print(f"gmid_benchmark: error: {error}", file=sys.stderr)
        sys.exit(1)
