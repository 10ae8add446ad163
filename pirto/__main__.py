"""Pirto command line"""

import argparse
import sys

from pirto.layout import write_rfb_parameters
from pirto.netlist import write_rfb
from pirto.sizing import SizingError, load_sizing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pirto")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="render the schematic netlists from a sizing")
    netlist.add_argument("sizing")
    netlist.add_argument("-o", "--out", default="build/netlist")

    layout = commands.add_parser("layout-params", help="write the layout generator's parameters")
    layout.add_argument("sizing")
    layout.add_argument("-o", "--out", default="build/layout")

    arguments = parser.parse_args(argv)
    try:
        sizing = load_sizing(arguments.sizing)
    except SizingError as error:
        print(f"pirto: {error}", file=sys.stderr)
        return 1

    if arguments.command == "netlist":
        path = write_rfb(sizing, arguments.out)
    else:
        path = write_rfb_parameters(sizing, arguments.out)
    print(f"pirto: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
