# ============================================================================
# scripts/gmid_benchmark.py   One process per corner against one per L
# ============================================================================

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from figlio import FiglioError, kits
from figlio.gmid.runner import run_jobs
from figlio.gmid.sweep import KINDS, QUANTITIES, collect, job, kit_corners, lengths

# Each run lies within the simulator's relative tolerance of 1e-3 of the true
# solution, so two runs may differ by twice that. Its absolute current
# tolerance of 1 pA covers the leakage of a device that is off.
RELATIVE = 2e-3
ABSOLUTE = {"id": 1e-12, "gm": 0.0, "gds": 0.0, "cgg": 0.0, "vth": 0.0}


def main():
    options = argparse.ArgumentParser(description="gm/ID sweep in one process against one per L")
    options.add_argument("--kit", default="sky130")
    options.add_argument("--corner", default="tt")
    args = options.parse_args()

    kit = kits.load(args.kit)
    process, temp = kit_corners(kit)[args.corner]
    root = Path("build") / "gmid_benchmark" / kit.NAME / args.corner
    grid = {kind: lengths(kit, kind) for kind in KINDS}
    count = len(grid["nfet"])
    if len(grid["pfet"]) != count:
        raise FiglioError("both devices need the same number of lengths for a run per L")

    # one process for the corner
    start = time.monotonic()
    run_jobs([job(kit, args.corner, process, temp, root / "whole")], label="one process")
    whole = collect(kit, root / "whole")
    one_s = time.monotonic() - start

    # one process per L, run one after another on one core
    start = time.monotonic()
    split = {kind: {q: [] for q in QUANTITIES} for kind in KINDS}
    singles = [{kind: (grid[kind][k],) for kind in KINDS} for k in range(count)]
    jobs = [job(kit, args.corner, process, temp, root / f"l{k}", singles[k]) for k in range(count)]
    run_jobs(jobs, label="one per L")
    for k, entry in enumerate(jobs):
        part = collect(kit, entry.folder, singles[k])
        for kind in KINDS:
            for q in QUANTITIES:
                split[kind][q].append(part[kind][q][0])
    per_l_s = time.monotonic() - start

    worst, outside = 0.0, 0
    for kind in KINDS:
        for q in QUANTITIES:
            a, b = whole[kind][q], np.stack(split[kind][q])
            difference = np.abs(a - b)
            outside += int(np.sum(difference > RELATIVE * np.abs(a) + ABSOLUTE[q]))
            above = np.abs(a) > 1e3 * ABSOLUTE[q]
            worst = max(worst, float(np.max(difference[above] / np.abs(a[above]))))
    print(f"kit = {kit.NAME}")
    print(f"corner = {args.corner}")
    print(f"lengths = {count}")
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
