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
    command = commands.add_parser(
        "devices", help="with CELL, its output devices and their solver checks at CORNER; without, the device report")
    command.add_argument("corner")
    command.add_argument("cell", nargs="?", default=None)
    _jobs(command)
    command = commands.add_parser("anchor", help="characterise CELL at the anchor corner")
    command.add_argument("cell")
    _jobs(command)
    command = commands.add_parser("rescale", help="rescale CELL's anchor tables to CORNER")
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
    _edits(commands)
    return parser


def _output(command):
    command.add_argument("-o", "--output", required=True, help="the Liberty file to write")


def _edits(commands):
    """The Liberty edit commands."""
    command = commands.add_parser("subset", help="keep the named cells of a library")
    command.add_argument("input")
    _output(command)
    command.add_argument("--cells", nargs="+", required=True)
    command = commands.add_parser("merge", help="join libraries of equal headers, in the order given")
    _output(command)
    command.add_argument("inputs", nargs="*", metavar="INPUT")
    command.add_argument("--header", metavar="CORNER", default=None,
                         help="without inputs: the written header of CORNER alone, from the first skeleton")
    command = commands.add_parser("rename-corner", help="give a library the name and conditions of a corner")
    command.add_argument("input")
    _output(command)
    command.add_argument("--corner", required=True, help="a corner of corners/CORNER.toml")
    command.add_argument("--library", default=None,
                         help="the library name (default: the input's name with its corner replaced)")
    command = commands.add_parser("scale", help="multiply the values of chosen tables by a factor")
    command.add_argument("input")
    _output(command)
    for choice in ("cell", "pin", "related-pin", "timing-type", "table"):
        command.add_argument(f"--{choice}", nargs="+", default=None, metavar=choice.upper().replace("-", "_"))
    factor = command.add_mutually_exclusive_group(required=True)
    factor.add_argument("--factor", type=float, default=None)
    factor.add_argument("--factors", metavar="FILE", default=None, help="a factor table, TOML")


def run(arguments):
    from soleak import edit, steps

    name = arguments.command
    if name == "subset":
        return edit.subset(arguments.input, arguments.output, arguments.cells)
    if name == "merge":
        if bool(arguments.inputs) == (arguments.header is not None):
            raise SoleakError("give input libraries or --header CORNER, one of the two")
        if arguments.header is not None:
            return edit.header(arguments.header, arguments.output)
        return edit.merge(arguments.inputs, arguments.output)
    if name == "rename-corner":
        return edit.rename_corner(arguments.input, arguments.output, arguments.corner, arguments.library)
    if name == "scale":
        return edit.scale(arguments.input, arguments.output, arguments.factor, arguments.factors,
                          cell=arguments.cell, pin=arguments.pin, related_pin=arguments.related_pin,
                          timing_type=arguments.timing_type, table=arguments.table)
    if name == "netlist":
        return steps.make_netlist(arguments.cell)
    if name == "skeleton":
        return steps.make_skeleton(arguments.cell)
    if name == "devices":
        if arguments.cell is None:
            from soleak.reports import devices_report

            return devices_report.make(arguments.corner, arguments.jobs)
        return steps.make_devices(arguments.corner, arguments.cell, arguments.jobs)
    if name == "anchor":
        return steps.make_anchor(arguments.cell, arguments.jobs)
    if name == "rescale":
        return steps.make_rescale(arguments.corner, arguments.cell, arguments.jobs)
    if name == "sample":
        return steps.make_sample(arguments.corner, arguments.cell, arguments.jobs)
    if name == "write":
        return steps.make_write(arguments.corner, arguments.cell)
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
        # an operation's message may already name the command
        message = str(error).removeprefix(f"{arguments.command}: ")
        print(f"soleak {arguments.command}: {message}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"soleak {arguments.command}: {_reason(error)}", file=sys.stderr)
        return 1
    if result is not None:
        print(result)
    return 0


def _reason(error):
    """The path and reason of the file-system ERROR in one line."""
    if error.filename is None:
        return str(error)
    path = str(error.filename) if error.filename2 is None else f"{error.filename} to {error.filename2}"
    return f"{path}: {error.strerror or error}"


if __name__ == "__main__":
    sys.exit(main())
