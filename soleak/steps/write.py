"""The write step: a cell's library at a corner, from its skeleton with own tables and
capacitance and every edit declared, or the cell left out where its write verdict finds a miss."""

from soleak import __date__, __version__
from soleak import records
from soleak.characterise import arcs as arcsmod
from soleak.characterise import capacitance
from soleak.corners import anchor_corner, load_corner
from soleak.liberty import operations as ops
from soleak.liberty.parse import parse_file
from soleak.liberty.write import write_library
from soleak.records import (
    StepError, lib_path, load_skeleton, netlist_path, omitted_path, read_json, tables_path, write_json,
)
from soleak.spice import netlist
from soleak.verdicts import omission_reasons, write_verdict

LIBRARY_NAME = "soleak_sg13g2_stdcell_{corner}"
KIT_LIBRARY = "sg13g2_stdcell"
SIZE_LIMIT = 50 * 1024
REMOVED_ATTRIBUTES = ("cell_leakage_power",)
HEADER_LEAKAGE = ("default_cell_leakage_power", "default_leakage_power_density")


def library_comment(corner, kit_date, kit_revision):
    anchor = anchor_corner()
    return (
        f'"Written by soleak {__version__}: {corner.note()}. Structure and header from the kit\'s '
        f'{KIT_LIBRARY} {anchor.name} Liberty, revision {kit_revision} of {kit_date}; tables and capacitance '
        f'from soleak\'s ngspice runs. No constraint, internal power or leakage is written yet, so STA checks '
        f'no setup or hold on these cells."'
    )


def written_header(skeleton, corner):
    """The skeleton renamed for CORNER, with soleak's comment, revision and date, and the edits."""
    kit_date, kit_revision = ops.read_revision(skeleton)
    library, edits = ops.rename_corner(skeleton, corner, LIBRARY_NAME.format(corner=corner.name))
    library, more = ops.set_attribute(library, "", "comment", library_comment(corner, kit_date, kit_revision),
                                      "the corner and the origin of its figures")
    edits += more
    library, more = ops.set_revision(library, f"soleak {__version__}", KIT_LIBRARY, __date__)
    edits += more
    # the kit's defaults would give every cell a leakage of 0
    library, more = ops.remove_attributes(library, None, HEADER_LEAKAGE, "leakage is not measured in this release")
    return library, edits + more


def liberty_edits(corner, cell, data):
    """The cell's skeleton with own tables and capacitance, with every edit it declares."""
    skeleton, cell_group, _ = load_skeleton(cell)
    measured = set(arcsmod.MEASURED_TYPES)
    library, edits = written_header(skeleton, corner)
    steps = [
        lambda lib: ops.remove_groups(
            lib, cell, lambda g: g.type == "timing" and (g.get("timing_type") or "combinational") not in measured,
            "constraints are not measured in this release",
        ),
        lambda lib: ops.remove_groups(lib, cell, lambda g: g.type == "internal_power", "internal power is not measured in this release"),
        lambda lib: ops.remove_groups(lib, cell, lambda g: g.type == "leakage_power", "leakage is not measured in this release"),
        lambda lib: ops.remove_attributes(lib, cell, REMOVED_ATTRIBUTES, "the kit's figures, not measured here"),
    ]
    for step in steps:
        library, more = step(library)
        edits += more
    origin = (f"scaled from {data['anchor']} with light columns measured at {corner.name}"
              if "anchor" in data else f"measured at {corner.name}")
    for entry in data["arcs"]:
        def matches(group, entry=entry):
            return (
                group.get("related_pin") == entry["related_pin"]
                and (group.get("timing_type") or "combinational") == entry["timing_type"]
                and group.get("when") == entry["when"]
            )

        for kind, values in entry["tables"].items():
            library, more = ops.set_table(
                library, cell, entry["pin"], matches, kind, entry["index_1"], entry["index_2"], values, origin
            )
            edits += more
    library, more = ops.size_templates(library)
    edits += more
    cell_path = library.path(library.cell(cell))
    reason = f"charge over swing at {corner.name}"
    for pin, figures in data["capacitance"].items():
        pin_path = f"{cell_path}/{library.cell(cell).path(library.cell(cell).pin(pin))}"
        for name in capacitance.CAPACITANCES:
            library, more = ops.set_attribute(library, pin_path, name, figures[name], reason)
            edits += more
        for name in capacitance.CAPACITANCE_RANGES:
            library, more = ops.set_complex(library, pin_path, name, figures[name], reason)
            edits += more
    supplies = netlist.read(netlist_path(cell)).supplies
    library, more = ops.add_power_pins(library, cell, supplies, corner.vdd)
    edits += more
    return skeleton, library, edits


def make_write(corner_name, cell):
    """Write the cell's library at CORNER, or leave it out when its write verdict, recomputed
    from the measured figures of its records, finds a miss."""
    corner = load_corner(corner_name)
    data = read_json(tables_path(corner, cell))
    path, omitted = lib_path(corner, cell), omitted_path(corner, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    for stale in (path, omitted):
        stale.unlink(missing_ok=True)
    verdict = write_verdict(corner, cell)
    if omission_reasons(verdict):
        write_json(omitted, {"cell": cell, "corner": corner.name} | verdict)
        return omitted
    skeleton, library, edits = liberty_edits(corner, cell, data)
    write_library(library, path, source=skeleton, edits=edits)
    size = path.stat().st_size
    if size >= SIZE_LIMIT:
        path.unlink()
        raise StepError(f"{path}: {size} bytes, the limit is under {SIZE_LIMIT}")
    return path


def header_only(corner_name):
    """The corner's written header without a cell, from the first skeleton, as (skeleton, library,
    edits): the library of a corner whose every cell is left out."""
    corner = load_corner(corner_name)
    skeletons = sorted((records.BUILD / "skeleton").glob("*.lib"))
    if not skeletons:
        raise StepError(f"{records.BUILD / 'skeleton'}: no skeleton to take a header from")
    skeleton = parse_file(skeletons[0])
    library, edits = written_header(skeleton, corner)
    library, more = ops.subset(library, [])
    return skeleton, library, edits + more
