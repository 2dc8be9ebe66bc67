"""The skeleton step: the kit's anchor-corner library cut down to one cell, the structure that
every later step reads."""

from soleak import kit
from soleak.characterise import arcs as arcsmod
from soleak.corners import anchor_corner
from soleak.liberty.operations import subset
from soleak.liberty.parse import parse_file
from soleak.liberty.write import write_library
from soleak.records import StepError, kit_findings_path, skeleton_path
from soleak.reports import kit_findings


def make_skeleton(cell):
    """The kit's anchor-corner library cut down to CELL: the structure every step reads.
    The kit findings are written first, and an anchor library that follows no leakage
    convention stops the build."""
    anchor = anchor_corner()
    library = parse_file(kit.stdcell_liberty(anchor.name))
    kit_findings.write(kit_findings_path(), anchor.name, library)
    result, edits = subset(library, [cell])
    path = skeleton_path(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_library(result, path, source=library, edits=edits)


def output_pins(cell_group):
    return [pin.name for pin in cell_group.pins() if pin.get("direction") == "output"]


def max_load(cell_group, pin):
    """The pin's max_capacitance, or the largest load of its tables."""
    value = cell_group.pin(pin).get("max_capacitance")
    if value is not None:
        return float(value)
    loads = [max(arc.index_2) for arc in arcsmod.arcs_of(cell_group) if arc.pin == pin]
    if not loads:
        raise StepError(f"{cell_group.name}: output {pin} has no max_capacitance and no table")
    return max(loads)
