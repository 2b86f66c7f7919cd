# ============================================================================
# scripts/gmid_accuracy.py   Largest lookup errors at the test points
# ============================================================================

import argparse
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "src"), str(ROOT / "tests")]

from figlio import FiglioError, kits                           # noqa: E402
from figlio.gmid.lookup import Lookup                           # noqa: E402
from figlio.gmid.sweep import table_path                        # noqa: E402
from gmid_direct import direct                                  # noqa: E402
from test_gmid import MISSES, corner_of, points_of              # noqa: E402

FIGURES = ("id", "gm", "gds", "cgg", "cgd")


def main():
    options = argparse.ArgumentParser(description="largest gm/ID lookup errors at the test points")
    options.add_argument("--kit", default="sky130")
    options.add_argument("--corner", default="tt")
    options.add_argument("--device", action="append", help="only this kind (repeatable); default every kind")
    args = options.parse_args()

    kit = kits.load(args.kit)
    table = Lookup(table_path(kit, args.corner))
    devices = tuple(args.device or table.kinds)
    listed = [point for point in MISSES.get((args.kit, args.corner), []) if point[0] in devices]
    points = [point for point in points_of(args.kit, devices) if point not in listed]
    with tempfile.TemporaryDirectory() as folder:
        figures = direct(kit, *corner_of(args.kit, args.corner), points + listed, Path(folder) / "direct")

    worst = {name: (0.0, None) for name in FIGURES + ("vth",)}
    for point, found in zip(points, figures):
        raw = table.raw(*point)
        for name in FIGURES:
            error = raw[name] / found[name] - 1
            if abs(error) > abs(worst[name][0]):
                worst[name] = (error, point)
        error = (raw["vth"] - found["vth"]) * 1e3
        if abs(error) > abs(worst["vth"][0]):
            worst["vth"] = (error, point)

    print(f"kit = {args.kit}")
    print(f"corner = {args.corner}")
    print(f"devices = {', '.join(devices)}")
    print(f"points = {len(points)}")
    for name in FIGURES:
        error, point = worst[name]
        print(f"{name}_largest_error_pct = {error * 100:+.2f} at {point}")
    print(f"vth_largest_error_mv = {worst['vth'][0]:+.2f} at {worst['vth'][1]}")
    for point, found in zip(listed, figures[len(points):]):
        raw = table.raw(*point)
        errors = " ".join(f"{name} {(raw[name] / found[name] - 1) * 100:+.2f} %" for name in FIGURES)
        print(f"listed_miss = {point}: {errors}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FiglioError as error:
        print(f"gmid_accuracy: error: {error}", file=sys.stderr)
        sys.exit(1)
