# ============================================================================
# cli.py   Command line of the figlio tool
# ============================================================================

import argparse
import sys

from figlio import FiglioError
from figlio import kits


def _cells(args):
    from figlio.design.cells import size_cells
    from figlio.views import write_cells

    kit = kits.load(args.kit)
    sizing = size_cells(kit, args.spec)
    path = write_cells(kit, sizing)
    for cell, entry in sizing.items():
        values = " ".join(f"{key}={value}" for key, value in entry.items())
        print(f"{cell}: {values}")
    print(f"wrote {path}")


def _views(args):
    from figlio.views import build

    kit = kits.load(args.kit)
    for path in build(kit, netlists=True):
        print(f"wrote {path}")


def _layout(args):
    from figlio.views import build

    kit = kits.load(args.kit)
    for path in build(kit, netlists=False):
        print(f"wrote {path}")


def parser():
    top = argparse.ArgumentParser(prog="figlio", description="Figlio LDO and pad clamp generator")
    commands = top.add_subparsers(dest="command", required=True)

    cells = commands.add_parser("cells", help="hand sizing of the pass device and input pair")
    cells.add_argument("--kit", required=True)
    cells.add_argument("--spec", default="signoff/cells_sky130.limits.toml")
    cells.set_defaults(run=_cells)

    views = commands.add_parser("views", help="netlists and layouts from the committed sizing")
    views.add_argument("--kit", required=True)
    views.set_defaults(run=_views)

    layout = commands.add_parser("layout", help="layouts only, from the committed sizing")
    layout.add_argument("--kit", required=True)
    layout.set_defaults(run=_layout)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except FiglioError as error:
        print(f"figlio: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
