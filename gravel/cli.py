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

    args = parser.parse_args(argv)
    return args.handler(args)


if __name__ == "__main__":
    raise SystemExit(main())
