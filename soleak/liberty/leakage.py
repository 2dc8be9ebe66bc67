"""The kit's leakage convention: how cell_leakage_power follows from a cell's leakage_power values."""

import math
from dataclasses import dataclass

from soleak.liberty.model import Attribute, Group, LibertyError, ROOT

# the kit prints six significant digits, so a printed mean may differ from the printed
# cell_leakage_power by up to 5e-6 relative, as sg13g2_buf_1 gives 110.317 for a mean of 110.3175
TOLERANCE = 1e-5
CONVENTIONS = ("mean", "max")


class NoConvention(LibertyError):
    """No convention fits every compared cell, or no cell can be compared."""


@dataclass(frozen=True)
class LeakageConvention:
    """What cell_leakage_power is in a library, with the cells that take no part.

    fits holds every convention that all compared cells follow: one of them, or
    both where each compared cell's states agree within the tolerance. largest
    gives, for each convention that fits, the cell farthest from it and its
    relative difference.
    """

    library: str
    fits: tuple
    compared: int
    without_states: tuple
    without_total: tuple
    largest: dict

    @property
    def findings(self):
        return self.without_states + self.without_total

    def describe(self):
        if len(self.fits) == 2:
            return "mean and max both fit, every compared cell's states agree"
        return self.fits[0]


def _place(library, statement, cell):
    source = library.source or f"library {library.name}"
    if statement.line is None:
        return f"{source}: cell {cell}"
    return f"{source}:{statement.line}:{statement.column}: cell {cell}"


def _number(library, group, name, cell):
    """The number of the one simple attribute NAME of GROUP, None when absent."""
    found = group.attributes(name)
    if not found:
        return None
    if len(found) > 1:
        raise LibertyError(f"{_place(library, found[1], cell)}: {group.type} holds {name} {len(found)} times")
    attribute = found[0]
    if not isinstance(attribute, Attribute):
        raise LibertyError(f"{_place(library, attribute, cell)}: {name} is a complex attribute, expected {name} : value")
    if attribute.number is None or not math.isfinite(attribute.number):
        raise LibertyError(f"{_place(library, attribute, cell)}: {name} : {attribute.text} is not a number")
    return attribute.number


def difference(total, reference):
    """TOTAL less REFERENCE, relative to REFERENCE."""
    if reference == 0:
        return 0.0 if total == 0 else math.copysign(math.inf, total)
    return (total - reference) / abs(reference)


def fits(total, reference):
    """Whether TOTAL lies within TOLERANCE of REFERENCE, relative to REFERENCE."""
    return abs(total - reference) <= TOLERANCE * abs(reference)


def _miss(name, total, mean, largest):
    return (f"cell {name}: cell_leakage_power {total:.10g} against mean {mean:.10g} "
            f"({difference(total, mean):+.3g} relative) and max {largest:.10g} "
            f"({difference(total, largest):+.3g} relative), tolerance {TOLERANCE:g} relative")


def leakage_convention(library):
    """The convention that cell_leakage_power follows in LIBRARY, read cell by cell.

    Cells with two or more leakage_power groups are compared. A cell with
    cell_leakage_power and fewer than two groups, or with groups and no
    cell_leakage_power, is a finding. Where no convention fits every compared
    cell, the error names the first cell that fits neither, or the first cell
    against each convention where every cell fits one.
    """
    if not isinstance(library, Group) or library.type != ROOT:
        raise LibertyError(f"{library!r} is not a library group")
    where = f"library {library.name}" + (f" ({library.source})" if library.source else "")
    without_states = []
    without_total = []
    compared = 0
    first_miss = {convention: None for convention in CONVENTIONS}
    farthest = {convention: (None, 0.0) for convention in CONVENTIONS}
    neither = None
    for cell in library.cells():
        total = _number(library, cell, "cell_leakage_power", cell.name)
        values = []
        for group in cell.groups("leakage_power"):
            value = _number(library, group, "value", cell.name)
            if value is None:
                raise LibertyError(f"{_place(library, group, cell.name)}: leakage_power group without a value")
            values.append(value)
        if total is None:
            if values:
                without_total.append(cell.name)
            continue
        if len(values) < 2:
            without_states.append(cell.name)
            continue
        compared += 1
        mean = math.fsum(values) / len(values)
        largest = max(values)
        missed = []
        for convention, reference in zip(CONVENTIONS, (mean, largest)):
            if not fits(total, reference):
                missed.append(convention)
            relative = difference(total, reference)
            if farthest[convention][0] is None or abs(relative) > abs(farthest[convention][1]):
                farthest[convention] = (cell.name, relative)
        for convention in missed:
            if first_miss[convention] is None:
                first_miss[convention] = _miss(cell.name, total, mean, largest)
        if len(missed) == len(CONVENTIONS) and neither is None:
            neither = _miss(cell.name, total, mean, largest)
    if not compared:
        raise NoConvention(f"{where}: no cell has cell_leakage_power and two or more leakage_power groups, "
                           "so the leakage convention cannot be read")
    found = tuple(c for c in CONVENTIONS if first_miss[c] is None)
    if not found:
        if neither is not None:
            raise NoConvention(f"{where}: no leakage convention fits, {neither}")
        raise NoConvention(f"{where}: no leakage convention fits every cell, "
                           f"the mean misses at {first_miss['mean']}; the max misses at {first_miss['max']}")
    return LeakageConvention(library.name, found, compared, tuple(without_states), tuple(without_total),
                             {convention: farthest[convention] for convention in found})
