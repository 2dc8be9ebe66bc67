"""The soleak command."""

import argparse
import os
import sys

from soleak import SoleakError, __version__

CORNER = ("a corner: NAME for corners/NAME.toml of the current folder, else the corner NAME shipped with soleak, "
          "or a path to a corner file (one that ends in .toml or holds a /)")
NAMES = "blank-separated or comma lists; a list ends at the next option or at the name of an existing file"


class Names(argparse.Action):
    """A list of names, given blank-separated, in comma lists or both."""

    def __call__(self, parser, namespace, values, option_string=None):
        names = [name.strip() for value in values for name in value.split(",")]
        if names == [""]:
            parser.error(f"argument {option_string}: expected one or more names")
        if "" in names:
            parser.error(f"argument {option_string}: an empty name in {','.join(values)!r}")
        setattr(namespace, self.dest, (getattr(namespace, self.dest) or []) + names)


class Parser(argparse.ArgumentParser):
    """An argument parser whose lists of names end at an option or at the name of an existing file, which
    then serves as the positional input."""

    def parse_known_args(self, args=None, namespace=None):
        if args is None:
            args = sys.argv[1:]
        return super().parse_known_args(self._bounded(list(args)), namespace)

    def _option(self, text):
        """The long option that TEXT names, in full or by a prefix of one option only, or None."""
        options = [option for action in self._actions for option in action.option_strings
                   if option.startswith("--")]
        if text in options:
            return text
        found = [option for option in options if text.startswith("--") and option.startswith(text)]
        return found[0] if len(found) == 1 else None

    def _bounded(self, args):
        """ARGS with each list of names joined into one --option=name,name argument."""
        lists = {option for action in self._actions if isinstance(action, Names) for option in action.option_strings}
        bounded = []
        position = 0
        while position < len(args):
            text = args[position]
            position += 1
            if text == "--":
                bounded.extend(args[position - 1:])
                break
            option = self._option(text)
            if option not in lists:
                bounded.append(text)
                continue
            names = []
            while (position < len(args) and not args[position].startswith("-")
                   and not os.path.isfile(args[position])):
                names.append(args[position])
                position += 1
            bounded.append(f"{option}={','.join(names)}")
        return bounded


def _jobs(parser):
    parser.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice runs (default: the cores of the CPU affinity)")


def _names(command, option, help, required=False, metavar=None):
    command.add_argument(option, nargs="+", action=Names, required=required, default=None, metavar=metavar,
                         help=f"{help}; {NAMES}")


def build_parser():
    parser = Parser(prog="soleak", description=__doc__)
    parser.add_argument("--version", action="version", version=f"soleak {__version__}",
                        help="print soleak's version and stop")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND",
                                     help="a build step or a Liberty edit; soleak COMMAND --help tells more")

    cell = "a cell of the kit's sg13g2_stdcell library, such as sg13g2_dfrbp_2"
    corner = "a corner, such as sensor_standby, from corners/ of the current folder or those shipped with soleak"
    command = commands.add_parser("netlist", help="cut CELL from the kit's SPICE into build/netlists/")
    command.add_argument("cell", help=cell)
    command = commands.add_parser("skeleton", help="the kit's anchor Liberty cut down to CELL")
    command.add_argument("cell", help=cell)
    command = commands.add_parser(
        "devices", help="with CELL, its output devices and their solver checks at CORNER; without, the device report")
    command.add_argument("corner", help=corner)
    command.add_argument("cell", nargs="?", default=None, help=f"{cell}; without it, the device report of CORNER")
    _jobs(command)
    command = commands.add_parser("anchor", help="characterise CELL at the anchor corner")
    command.add_argument("cell", help=cell)
    _jobs(command)
    command = commands.add_parser("rescale", help="rescale CELL's anchor tables to CORNER")
    command.add_argument("corner", help=f"{corner}, a target")
    command.add_argument("cell", help=cell)
    _jobs(command)
    command = commands.add_parser("sample", help="the fixed sample of CELL's tables at CORNER against direct runs")
    command.add_argument("corner", help=corner)
    command.add_argument("cell", help=cell)
    _jobs(command)
    command = commands.add_parser("write", help="write build/lib/CORNER/CELL.lib, or leave the cell out")
    command.add_argument("corner", help=corner)
    command.add_argument("cell", help=cell)
    command = commands.add_parser("report", help="the scale report and the kit comparison of a scaled CORNER, "
                                                 "or the anchor's comparison with its direct runs")
    command.add_argument("corner", help=f"{corner}, a target, validation or the anchor corner")
    command.add_argument("cells", nargs="+", metavar="cell", help="the cells of the report")
    command = commands.add_parser("samples", help="copy the written libraries to lib/ and list them in lib/README.md")
    _names(command, "--corners", "the corners", required=True)
    _names(command, "--cells", "the cells", required=True)
    command = commands.add_parser("check", help="the own gates over what the build made")
    _names(command, "--corners", "the corners to check", required=True)
    _names(command, "--cells", "the cells to check", required=True)
    command.add_argument("--pending", default="signoff/pending", help="the pending list (default: signoff/pending)")
    command = commands.add_parser("cost", help="the cost account of the build and the projection of the CI set "
                                               "at four corners on two cores")
    command.add_argument("-o", "--output", default=None, help="a file to write the account to as well")
    _edits(commands)
    return parser


def _input(command):
    command.add_argument("input", help="the Liberty file to read")


def _output(command):
    command.add_argument("-o", "--output", required=True,
                         help="the Liberty file to write; it must not be an input, and is left as it was on a refusal")


def _edits(commands):
    """The Liberty edit commands."""
    command = commands.add_parser("subset", help="keep the named cells of a library")
    _input(command)
    _output(command)
    _names(command, "--cells", "the cells to keep", required=True, metavar="CELL")
    command = commands.add_parser("merge", help="join libraries of equal headers, in the order given")
    _output(command)
    command.add_argument("inputs", nargs="*", metavar="INPUT", help="the Liberty files to join, in this order")
    command.add_argument("--header", metavar="CORNER", default=None,
                         help=f"without inputs: the written header of CORNER alone, from the first skeleton; {CORNER}")
    command = commands.add_parser("rename-corner", help="give a library the name and conditions of a corner")
    _input(command)
    _output(command)
    command.add_argument("--corner", required=True, help=CORNER)
    command.add_argument("--library", default=None,
                         help="the library name (default: the input's name with its corner replaced)")
    command = commands.add_parser("scale", help="multiply the values of chosen tables by a factor")
    _input(command)
    _output(command)
    for choice, help in (("cell", "the cells whose tables are chosen"), ("pin", "the pins whose tables are chosen"),
                         ("related-pin", "the related pins of the timing groups chosen"),
                         ("timing-type", "the timing types chosen; a timing group without one is combinational"),
                         ("table", "the tables chosen, such as cell_rise or rise_transition")):
        _names(command, f"--{choice}", f"{help} (default: all)", metavar=choice.upper().replace("-", "_"))
    factor = command.add_mutually_exclusive_group(required=True)
    factor.add_argument("--factor", type=float, default=None,
                        help="the factor, finite and positive, that multiplies each value of the chosen tables; "
                             "each product must be a float that OpenSTA reads")
    factor.add_argument("--factors", metavar="FILE", default=None,
                        help="a factor table, TOML with index_1, index_2 and values, applied point by point")


def run(arguments):
    from soleak import edit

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
        from soleak.steps.netlist import make_netlist

        return make_netlist(arguments.cell)
    if name == "skeleton":
        from soleak.steps.skeleton import make_skeleton

        return make_skeleton(arguments.cell)
    if name == "devices":
        from soleak.steps.devices import make_devices, make_flavours

        if arguments.cell is None:
            return make_flavours(arguments.corner, arguments.jobs)
        return make_devices(arguments.corner, arguments.cell, arguments.jobs)
    if name == "anchor":
        from soleak.steps.anchor import make_anchor

        return make_anchor(arguments.cell, arguments.jobs)
    if name == "rescale":
        from soleak.steps.rescale import make_rescale

        return make_rescale(arguments.corner, arguments.cell, arguments.jobs)
    if name == "sample":
        from soleak.steps.sample import make_sample

        return make_sample(arguments.corner, arguments.cell, arguments.jobs)
    if name == "write":
        from soleak.steps.write import make_write

        return make_write(arguments.corner, arguments.cell)
    if name == "report":
        from soleak.corners import anchor_corner, load_corner
        from soleak.reports import kit_comparison, scale_report

        # the anchor is characterised, not scaled, so it has no scale report
        if load_corner(arguments.corner).name != anchor_corner().name:
            scale_report.make(arguments.corner, arguments.cells)
        return kit_comparison.make(arguments.corner, arguments.cells)
    if name == "samples":
        from soleak.steps.samples import make_samples

        return make_samples(arguments.corners, arguments.cells)
    if name == "check":
        from soleak import gates

        return gates.main(arguments.corners, arguments.cells, arguments.pending)
    if name == "cost":
        from soleak.reports import cost

        return cost.make(arguments.output)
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
