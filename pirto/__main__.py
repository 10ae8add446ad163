"""Pirto command line"""

import argparse
import sys

from pirto import compare, corners, predict, prediction, sweep, switch_noise, tables
from pirto.kit import KitError
from pirto.layout import write_rfb_parameters
from pirto.netlist import CELLS, write_cell
from pirto.sizing import SizingError, load_sizing


def _lengths(text):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of lengths: {text}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pirto")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="render the schematic netlists from a sizing")
    netlist.add_argument("sizing")
    netlist.add_argument("-o", "--out", default="build/netlist")
    netlist.add_argument("--cell", action="append", choices=CELLS, help="one cell (repeatable)")

    layout = commands.add_parser("layout-params", help="write the layout generator's parameters")
    layout.add_argument("sizing")
    layout.add_argument("-o", "--out", default="build/layout")

    sweeps = commands.add_parser("tables", help="sweep the 5 V devices into device tables")
    sweeps.add_argument("-o", "--out", default="tables")
    sweeps.add_argument("--runs", default="build/tables/runs", help="folder of the ngspice runs")
    sweeps.add_argument("--jobs", type=int, help="parallel ngspice runs (default: every core)")
    sweeps.add_argument("--device", action="append", help="one device (repeatable)")
    sweeps.add_argument("--corner", action="append", help="one process corner (repeatable)")
    sweeps.add_argument("--temp", action="append", type=int, help="one temperature in C")
    sweeps.add_argument("--lengths", type=_lengths, help="comma-separated lengths in um")
    sweeps.add_argument("--no-mismatch", action="store_true", help="skip the mismatch samples")

    summary = commands.add_parser("tables-summary", help="print mismatch fits and noise figures")
    summary.add_argument("--tables", default=str(tables.TABLES), help="folder of the tables")

    comparison = commands.add_parser("compare", help="print a comparison that gates nothing")
    comparison.add_argument("case", choices=sorted([*compare.CASES, "offset", "prediction"]))
    comparison.add_argument("sizing", nargs="?", default=str(prediction.SIZING))
    comparison.add_argument("--config", default=str(prediction.CONFIG),
                            help="configuration that holds the gm and offset_static benches")
    comparison.add_argument("--report", help="report.json of a whole sign-off run; "
                                             "without it, stb runs at each corner")
    comparison.add_argument("--samples", type=int, default=prediction.OFFSET_SAMPLES)

    switches = commands.add_parser("switch-noise", help="screen the chopper switch noise")
    switches.add_argument("sizing", nargs="?", default=switch_noise.SIZING)
    switches.add_argument("--limits", default=str(corners.LIMITS), help="corner table")
    switches.add_argument("--runs", default="build/switch_noise", help="folder of the ngspice runs")
    switches.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs")

    figures = commands.add_parser("predict", help="print the predicted figures at each corner")
    figures.add_argument("sizing", nargs="?", default=str(predict.SIZING))

    sizer = commands.add_parser("size", help="search the design variables of chopamp_ota")
    sizer.add_argument("sizing", nargs="?", default=str(predict.SIZING))
    sizer.add_argument("--seed", type=int, default=1)
    sizer.add_argument("--evaluations", type=int, default=2000)
    sizer.add_argument("-o", "--out", default=str(predict.SIZING))
    sizer.add_argument("--workers", type=int, default=1, help="processes that score candidates")

    starts = commands.add_parser("nodeset",
                                 help="write the bench start points from the tt and cold-corner operating points")
    starts.add_argument("--netlists", default="build/netlist", help="folder of the rendered netlists")
    starts.add_argument("-o", "--out", default="build/nodeset")
    starts.add_argument("--runs", default="build/nodeset/run", help="folder of the ngspice run")

    window = commands.add_parser("cm1-window",
                                 help="check the stage-1 output common mode of the offset samples")
    window.add_argument("sizing", nargs="?", help="sizing (default designs/chopamp/sizing.toml)")
    window.add_argument("--runs", help="offset runs of a whole sign-off "
                                       "(default build/signoff/chopamp/spec/offset)")
    window.add_argument("--corner", default="tt", help="corner of the mismatch samples")
    window.add_argument("--samples", type=int, default=30, help="least number of samples")

    arguments = parser.parse_args(argv)
    if arguments.command == "cm1-window":
        from pirto import cm1_window
        return cm1_window.main(arguments)
    if arguments.command == "nodeset":
        from pirto import nodeset
        try:
            nodeset.run(arguments.netlists, arguments.out, arguments.runs)
        except (nodeset.NodesetError, KitError) as error:
            print(f"pirto nodeset: {error}", file=sys.stderr)
            return 1
        return 0
    if arguments.command == "size":
        from pirto import size
        return size.main(arguments)
    if arguments.command == "predict":
        return predict.main(arguments)
    if arguments.command == "compare" and arguments.case == "prediction":
        return prediction.main(arguments)
    if arguments.command == "compare" and arguments.case == "offset":
        return prediction.offset_main(arguments)
    if arguments.command == "compare":
        return compare.main(arguments)
    if arguments.command == "switch-noise":
        return switch_noise.main(arguments)
    if arguments.command == "tables-summary":
        try:
            for line in tables.summary(arguments.tables):
                print(line)
        except tables.TableError as error:
            print(f"pirto tables-summary: {error}", file=sys.stderr)
            return 1
        return 0
    if arguments.command == "tables":
        try:
            return sweep.main(arguments)
        except KitError as error:
            print(f"pirto tables: {error}", file=sys.stderr)
            return 1

    try:
        sizing = load_sizing(arguments.sizing)
    except SizingError as error:
        print(f"pirto: {error}", file=sys.stderr)
        return 1

    if arguments.command == "netlist":
        for cell in arguments.cell or CELLS:
            print(f"pirto: wrote {write_cell(sizing, arguments.out, cell)}")
        return 0
    path = write_rfb_parameters(sizing, arguments.out)
    print(f"pirto: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
