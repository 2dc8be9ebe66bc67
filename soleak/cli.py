"""The soleak command."""

import argparse
import sys

from soleak import SoleakError


def _jobs(parser):
    parser.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice runs (default: the cores of the CPU affinity)")


def build_parser():
    parser = argparse.ArgumentParser(prog="soleak", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="cut CELL from the kit's SPICE into build/netlists/")
    command.add_argument("cell")
    command = commands.add_parser("skeleton", help="the kit's anchor Liberty cut down to CELL")
    command.add_argument("cell")
    command = commands.add_parser("devices", help="output-device sweeps and the solver check at CORNER")
    command.add_argument("corner")
    command.add_argument("cell")
    _jobs(command)
    command = commands.add_parser("anchor", help="characterise CELL at the anchor corner")
    command.add_argument("cell")
    _jobs(command)
    command = commands.add_parser("scale", help="scale CELL's anchor tables to CORNER")
    command.add_argument("corner")
    command.add_argument("cell")
    _jobs(command)
    command = commands.add_parser("sample", help="the fixed sample of CELL's tables at CORNER against direct runs")
    command.add_argument("corner")
    command.add_argument("cell")
    _jobs(command)
    command = commands.add_parser("write", help="write build/lib/CORNER/CELL.lib, or leave the cell out")
    command.add_argument("corner")
    command.add_argument("cell")
    command = commands.add_parser("merge", help="join build/lib/CORNER/*.lib into one library")
    command.add_argument("corner")
    command.add_argument("-o", "--output", default=None)
    command = commands.add_parser("report", help="the scale report of a target CORNER")
    command.add_argument("corner")
    command.add_argument("cells", nargs="+")
    command = commands.add_parser("samples", help="copy the written libraries to lib/ and list them in lib/README.md")
    command.add_argument("--corners", nargs="+", required=True)
    command.add_argument("--cells", nargs="+", required=True)
    command = commands.add_parser("check", help="the own gates over what the build made")
    command.add_argument("--corners", nargs="+", required=True)
    command.add_argument("--cells", nargs="+", required=True)
    command.add_argument("--pending", default="signoff/pending")
    return parser


def run(arguments):
    from soleak import steps

    name = arguments.command
    if name == "netlist":
        return steps.make_netlist(arguments.cell)
    if name == "skeleton":
        return steps.make_skeleton(arguments.cell)
    if name == "devices":
        return steps.make_devices(arguments.corner, arguments.cell, arguments.jobs)
    if name == "anchor":
        return steps.make_anchor(arguments.cell, arguments.jobs)
    if name == "scale":
        return steps.make_scale(arguments.corner, arguments.cell, arguments.jobs)
    if name == "sample":
        return steps.make_sample(arguments.corner, arguments.cell, arguments.jobs)
    if name == "write":
        return steps.make_write(arguments.corner, arguments.cell)
    if name == "merge":
        return steps.make_merge(arguments.corner, arguments.output)
    if name == "report":
        from soleak.reports import scale_report

        return scale_report.make(arguments.corner, arguments.cells)
    if name == "samples":
        return steps.make_samples(arguments.corners, arguments.cells)
    if name == "check":
        from soleak import gates

        return gates.main(arguments.corners, arguments.cells, arguments.pending)
    raise SoleakError(f"unknown command {name}")


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        result = run(arguments)
    except SoleakError as error:
        print(f"soleak {arguments.command}: {error}", file=sys.stderr)
        return 1
    if result is not None:
        print(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
