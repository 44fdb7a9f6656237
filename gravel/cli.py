"""gravel command line"""

import argparse
import sys
from pathlib import Path


def _layout(args):
    from .layout import bandgap

    if args.block != "bandgap":
        print(f"gravel layout: no layout generator for block {args.block!r}", file=sys.stderr)
        return 2
    return bandgap.run(kit=args.kit, out=Path(args.out), check_cells=args.command == "layout")


def _layout_check(args):
    from .layout import check

    return check.main(args.items)


def _csv(text):
    return tuple(item.strip() for item in text.split(",") if item.strip())


def _lut_build(args):
    from .lut import build, common

    only = set(_csv(args.only)) if args.only else None
    config = common.Config(devices=_csv(args.devices), corners=_csv(args.corners),
                           temps=tuple(float(t) for t in _csv(args.temps)), out=Path(args.out), kit=args.kit)
    build.build(config, count=args.workers, only=only)
    return 0


def _lut_lookup(args):
    from . import lut

    bias = dict(l=args.l, vgs=args.vgs, vds=args.vds, vsb=args.vsb)
    found = lut.table(args.device, args.corner, args.temp, root=args.root)
    print(f"{args.device} {args.corner} {args.temp:g} C  l={args.l:g} vgs={args.vgs:g} vds={args.vds:g} vsb={args.vsb:g}")
    for quantity in lut.QUANTITIES:
        print(f"{quantity:8s} {found.lookup(quantity, **bias):.6g} {found.meta['units'][quantity]}")
    return 0


def _study(args):
    from .bandgap import study

    if args.name != "bandgap-model":
        print(f"gravel study: no study named {args.name!r}, use bandgap-model", file=sys.stderr)
        return 2
    _, results = study.run(spec_path=args.spec, out=args.out, root=args.root,
                           views=_csv(args.views) if args.views else None, doc=args.doc, count=args.workers,
                           kit=args.kit, pending=args.pending)
    return 1 if results["failures"] else 0


def _emit(args):
    from .bandgap import emit

    if args.block != "bandgap":
        print(f"gravel emit: no templates for block {args.block!r}", file=sys.stderr)
        return 2
    netlist, benches = args.netlist, args.benches
    if not (netlist or benches):
        netlist = benches = True
    for path in emit.emit(args.design, args.out, netlist=netlist, benches=benches, kit=args.kit):
        print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gravel", description="SKY130 analog blocks from equations to sign-off")
    commands = parser.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout", help="draw a block's cells and run the layout check")
    layout.add_argument("block", help="block name (bandgap)")
    layout.add_argument("--kit", default="sky130A", help="process kit under PDK_ROOT")
    layout.add_argument("--out", default="build", help="build folder")
    layout.set_defaults(handler=_layout)

    draw = commands.add_parser("draw", help="draw a block's cells without the layout check")
    draw.add_argument("block", help="block name (bandgap)")
    draw.add_argument("--kit", default="sky130A", help="process kit under PDK_ROOT")
    draw.add_argument("--out", default="build", help="build folder")
    draw.set_defaults(handler=_layout)

    check = commands.add_parser("check-layout", help="run the layout check on GDS files")
    check.add_argument("items", nargs="+", help="pairs of CELL GDS")
    check.set_defaults(handler=_layout_check)

    lut = commands.add_parser("lut", help="gm/ID tables and device characterisation")
    lut_commands = lut.add_subparsers(dest="lut_command", required=True)
    build = lut_commands.add_parser("build", help="sweep the devices in ngspice and write build/lut/")
    build.add_argument("--devices", default="nfet_g5v0d10v5,pfet_g5v0d10v5", help="MOS devices, comma separated")
    build.add_argument("--corners", default="tt,ss,ff,sf,fs", help="process corners, comma separated")
    build.add_argument("--temps", default="-40,27,125", help="temperatures in °C, comma separated")
    build.add_argument("--out", default="build/lut", help="table folder")
    build.add_argument("--kit", default="sky130A", help="process kit under PDK_ROOT")
    build.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: the cores)")
    build.add_argument("--only", default=None, help="parts to build: mos,npn,res,mismatch")
    build.set_defaults(handler=_lut_build)

    show = lut_commands.add_parser("lookup", help="print every quantity of a table at one bias point")
    show.add_argument("device")
    show.add_argument("--corner", required=True)
    show.add_argument("--temp", type=float, required=True)
    for axis in ("l", "vgs", "vds", "vsb"):
        show.add_argument(f"--{axis}", type=float, required=True)
    show.add_argument("--root", default="build/lut", help="table folder")
    show.set_defaults(handler=_lut_lookup)

    emit = commands.add_parser("emit", help="render a block's netlist and testbenches from its design point")
    emit.add_argument("block", help="block name (bandgap)")
    emit.add_argument("--netlist", action="store_true", help="the cells (default: cells and benches)")
    emit.add_argument("--benches", action="store_true", help="the sign-off benches (default: cells and benches)")
    emit.add_argument("--design", default="designs/bandgap.toml", help="design point")
    emit.add_argument("--out", default=".", help="folder that receives cells/ and benches/")
    emit.add_argument("--kit", default="sky130A", help="process kit under PDK_ROOT")
    emit.set_defaults(handler=_emit)

    model = commands.add_parser("study", help="run a study that holds the sympy model against ngspice")
    model.add_argument("name", help="study name (bandgap-model)")
    model.add_argument("--spec", default="specs/bandgap.toml", help="specification with the tolerances")
    model.add_argument("--out", default="build/studies/bandgap_model", help="output folder")
    model.add_argument("--root", default="build/lut", help="table folder")
    model.add_argument("--views", default=None, help="resistor views, comma separated (default: the specification's)")
    model.add_argument("--doc", default=None, help="write the study page to this file")
    model.add_argument("--pending", default="signoff/pending", help="pending list with the gravel:model:* rows")
    model.add_argument("--kit", default="sky130A", help="process kit under PDK_ROOT")
    model.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: the cores)")
    model.set_defaults(handler=_study)

    # Join "--temps -40,27,125", which argparse would take for an option, into one argument.
    argv = list(sys.argv[1:] if argv is None else argv)
    joined = []
    index = 0
    while index < len(argv):
        if argv[index] == "--temps" and index + 1 < len(argv):
            joined.append(f"--temps={argv[index + 1]}")
            index += 2
        else:
            joined.append(argv[index])
            index += 1
    args = parser.parse_args(joined)
    try:
        return args.handler(args)
    except (ValueError, RuntimeError) as error:
        print(f"gravel: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    raise SystemExit(main())
