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


def _gmid(args):
    import os

    kit = kits.load(args.kit)
    if args.action == "query":
        from figlio.gmid.lookup import ANSWERS, Lookup

        missing = [name for name in ("corner", "device", "w", "l", "vgs", "vds", "vsb")
                   if getattr(args, name) is None]
        if missing:
            raise FiglioError(f"gmid query needs --{' --'.join(missing)}")
        answers = Lookup.load(kit, args.corner).point(args.device, args.w, args.l, args.vgs, args.vds,
                                                      args.vsb)
        for name in ANSWERS:
            print(f"{name} = {answers[name]:.6g}")
        return

    from figlio.gmid.sweep import build

    names = None if args.corner in (None, "all") else [args.corner]
    workers = args.jobs or len(os.sched_getaffinity(0))
    total = 0.0
    for corner, seconds in build(kit, names, workers=workers):
        print(f"gmid {kit.NAME} {corner}: {seconds:.1f} s")
        total += seconds
    print(f"gmid {kit.NAME}: {total:.1f} s of ngspice in all")


def _hand(args):
    import json
    from pathlib import Path

    from figlio.design import ldo
    from figlio.gmid.lookup import Lookup

    kit = kits.load(args.kit)
    source = args.design or f"designs/{kit.NAME}/hand.toml"
    design, cell = ldo.read_design(source)
    bounds = ldo.limits(kit, Path("signoff") / f"ldo_{kit.NAME}.limits.toml")
    if args.corner is not None and args.corner not in [name for name, *_ in bounds.corners]:
        raise FiglioError(f"corner {args.corner} is not in the specification")
    from figlio.views import read_cells

    # the given devices of the design file, or those of a sizing file
    if args.sizing and args.write:
        raise FiglioError("hand takes --sizing or --write, not both")
    if args.sizing:
        from figlio.ldo_views import read_sizing

        devices = ldo.sizing_devices(read_sizing(kit, args.sizing))
    elif ldo.holds_devices(source) or args.write:
        devices = ldo.read_devices(source)
    else:
        # a design without [devices] has no enhancement loop yet (SG13G2)
        devices = None
    unit, pair, given = 1, None, None
    if devices is not None:
        cells = read_cells(kit)
        unit = int(cells["figlio_pass"]["fingers"])
        pair = ldo.input_pair(cells)
        given = ldo.given_devices(devices, cell)
    tables = {name: Lookup.load(kit, name) for name, *_ in bounds.corners}
    evaluation = ldo.evaluate(kit, tables, design, cell, bounds, unit_fingers=unit, devices=given, pair=pair)
    lines = ldo.report(evaluation, args.corner)
    for line in lines:
        print(line)
    if args.write:
        from figlio.ldo_views import sizing_path
        from figlio.netlist import write

        figures = dict(line.split(" = ", 1) for line in ldo.report(evaluation))
        corner = figures["loop_pm_deg_at"].split()[0]
        sizing = {"generated": f"figlio hand --kit {kit.NAME} --write from {source}",
                  "devices": ldo.device_sizing(kit, design, cell, devices, evaluation, unit),
                  "hand": figures,
                  "hand_at_least_margin": dict(line.split(" = ", 1) for line in ldo.report(evaluation, corner))}
        write(sizing_path(kit), json.dumps(sizing, indent=1) + "\n")
        print(f"wrote {sizing_path(kit)}")


def _fom(args):
    from figlio.fom import LETTER, LETTER_FOM_FS, fom_fs

    if args.run_folder is not None:
        from figlio.fom import design_fom
        from pathlib import Path

        if args.kit is None:
            raise FiglioError("fom --run needs --kit")
        kit = kits.load(args.kit)
        for entry in design_fom(args.run_folder, Path("benches") / kit.NAME / "load_step.sp",
                                Path("designs") / kit.NAME / "figlio_ldo.spice", kit, args.corner):
            print(f"{args.corner} C_L {entry['cload_pf']:g} pF: c_tot_pf = {entry['c_tot_pf']:.2f}, "
                  f"dv_mv = {entry['dv_mv']:.1f}, iq_ua = {entry['iq_ua']:.2f}, fom_fs = {entry['fom_fs']:.4g}")
        print(f"letter_fom_fs = {LETTER_FOM_FS:g}")
        return
    if args.letter:
        value = fom_fs(**LETTER)
        print(f"letter_fom_fs = {LETTER_FOM_FS:g}")
        print(f"recomputed_fom_fs = {value:.2f}")
        return
    missing = [name for name in ("c_tot_pf", "dv_mv", "iq_ua", "iload_ma") if getattr(args, name) is None]
    if missing:
        raise FiglioError(f"fom needs --{' --'.join(name.replace('_', '-') for name in missing)} "
                          f"or --letter")
    value = fom_fs(args.c_tot_pf, args.dv_mv, args.iq_ua, args.iload_ma, args.k)
    print(f"fom_fs = {value:.4g}")


def _size(args):
    from figlio.design.size import run

    run(kits.load(args.kit), args.budget, args.seed, args.values, check_best=args.check_best)


def _mcplot(args):
    from figlio.mcplot import svg
    from figlio.netlist import write

    text = svg(args.values, f"figlio mcplot --values {args.values} --out {args.out}")
    write(args.out, text)
    print(f"wrote {args.out}")


def _number(text):
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None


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

    gmid = commands.add_parser("gmid", help="gm/ID tables of the HV and core devices, or a query of one")
    gmid.add_argument("action", nargs="?", choices=["query"])
    gmid.add_argument("--kit", required=True)
    gmid.add_argument("--corner")
    gmid.add_argument("--jobs", type=int)
    gmid.add_argument("--device")
    for name in ("w", "l", "vgs", "vds", "vsb"):
        gmid.add_argument(f"--{name}", type=_number)
    gmid.set_defaults(run=_gmid)

    hand = commands.add_parser("hand", help="hand model of figlio_ldo, one design at every corner")
    hand.add_argument("--kit", required=True)
    hand.add_argument("--corner", help="print every figure of this corner instead of the worst values")
    hand.add_argument("--design")
    hand.add_argument("--write", action="store_true", help="write designs/KIT/sizing.json for the views")
    hand.add_argument("--sizing", help="take the given devices from this sizing file, and write nothing")
    hand.set_defaults(run=_hand)

    fom = commands.add_parser("fom", help="transient figure of merit of the letter")
    fom.add_argument("--c-tot-pf", type=_number)
    fom.add_argument("--dv-mv", type=_number)
    fom.add_argument("--iq-ua", type=_number)
    fom.add_argument("--iload-ma", type=_number)
    fom.add_argument("--k", type=_number, default=1.0)
    fom.add_argument("--letter", action="store_true")
    fom.add_argument("--run", dest="run_folder", help="a signoff run folder, build/signoff/NAME: the design's figure at --corner")
    fom.add_argument("--kit")
    fom.add_argument("--corner", default="tt")
    fom.set_defaults(run=_fom)

    size = commands.add_parser("size", help="optimise figlio_ldo's sizing over the hand model, checked by signoff sim")
    size.add_argument("--kit", required=True)
    size.add_argument("--budget", type=int, default=40, help="hand-model evaluations, by count")
    size.add_argument("--seed", type=int, default=1)
    size.add_argument("--values", default="spec/values.csv", help="signoff's figures, for the hand-to-simulation ratios")
    size.add_argument("--check-best", action="store_true",
                      help="run signoff sim on the best candidate even when it is infeasible; nothing is replaced")
    size.set_defaults(run=_size)

    mcplot = commands.add_parser("mcplot", help="histograms of the mismatch samples of a signoff run, as SVG")
    mcplot.add_argument("--values", required=True, help="signoff's values.csv, spec/values.csv")
    mcplot.add_argument("--out", required=True)
    mcplot.set_defaults(run=_mcplot)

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
