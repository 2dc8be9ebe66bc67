"""The kit comparison of a scaled corner: the written and the single-ratio tables against the
kit's tables and against the direct runs, by class and column, and the histograms of their
errors."""

import math
import textwrap

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from soleak.corners import anchor_corner, load_corner
from soleak.records import commit, load_skeleton, reports_folder, write_json
from soleak.verdicts import direct_errors, histogram, kit_errors, kit_median, median, median_text, worst

# one percent wide bins from -10% to +10%, and one bin beyond each end
EDGES = tuple(range(-10, 11))
FIGURE_SIZE = (8.0, 3.4)
DPI = 80
ARC_CLASSES = ("edge", "clear_preset", "latch", "gate")
KIND_CLASSES = ("delay", "transition")
COLUMNS = ("all", "measured", "scaled")
TABLES = {"written_error_pct": "written", "single_error_pct": "single-ratio", "kit_error_pct": "kit"}
REFERENCES = {"kit": "the kit's tables", "direct": "the direct runs"}
UNITS = (("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("", 1.0))
WIDTH = 110


def unit_name(value, base):
    """The name of a unit of VALUE times BASE, such as ns for 1e-9 s."""
    for prefix, factor in UNITS:
        if math.isclose(value, factor, rel_tol=1e-9):
            return f"{prefix}{base}"
    return f"{value:g} {base}"


def place(row):
    """Where a row lies: its arc, table, fixed sample point where it has one, slew and load."""
    point = f" ({row['point']})" if "point" in row else ""
    return f"{row['arc']} {row['kind']}{point}, slew {row['slew']:g}, load {row['load']:g}"


def summary(rows, key):
    """The median of the absolute KEY over ROWS, and the worst row by magnitude, signed, with its
    place; the first of equal rows."""
    largest = worst(rows, key)
    return {"median_pct": median(abs(row[key]) for row in rows), "worst_pct": largest[key], "worst_at": place(largest)}


def classes(rows):
    """The classes of ROWS as (name, rows): each arc class and kind class that holds a row, in a
    fixed order, then all of them."""
    found = []
    for arc_class in ARC_CLASSES:
        for kind_class in KIND_CLASSES:
            members = [row for row in rows if (row["arc_class"], row["kind_class"]) == (arc_class, kind_class)]
            if members:
                found.append((f"{arc_class} {kind_class}", members))
    return found + [("all", list(rows))]


def grouped(rows, keys):
    """The summary of each error of KEYS by class and by column, all columns first, the measured
    and the scaled ones apart after them; a column of no row, or of every row of the class, is
    left out."""
    found = []
    for name, members in classes(rows):
        for column in COLUMNS:
            chosen = [row for row in members if column in ("all", row["column"])]
            # a column that holds every row of the class, as at the anchor, repeats the line of all
            if chosen and (column == "all" or len(chosen) < len(members)):
                found.append({"class": name, "columns": column, "count": len(chosen)} |
                             {TABLES[key]: summary(chosen, key) for key in keys})
    return found


def table_lines(groups):
    """The lines of one comparison, one a class, column and table."""
    lines = [f"{'class':24} {'columns':9} {'tables':13} {'count':>5} {'median':>8} {'worst':>8}  place of the worst"]
    for group in groups:
        for name in TABLES.values():
            if name in group:
                figures = group[name]
                lines.append(f"{group['class']:24} {group['columns']:9} {name:13} {group['count']:5d} "
                             f"{figures['median_pct']:7.2f}% {figures['worst_pct']:+7.2f}%  {figures['worst_at']}")
    return lines


def gate_text(found):
    """The line of the single-ratio gate, as soleak check prints it."""
    return f"{'PASS' if found['pass'] else 'FAIL'}  {median_text(found)}"


def write_histograms(path, rows, title, keys=("written_error_pct", "single_error_pct")):
    """A panel for each error of KEYS side by side, by default the written and the single-ratio
    tables, of the signed error of ROWS in percent, in one-percent bins from -10% to +10% and one
    bin beyond each end. The file is a PNG of fixed size and resolution without software or date
    in its metadata."""
    figure = Figure(figsize=FIGURE_SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.subplots(1, 2, sharey=True)
    centres = [EDGES[0] - 0.5] + [edge + 0.5 for edge in EDGES[:-1]] + [EDGES[-1] + 0.5]
    for panel in axes[len(keys):]:
        panel.set_axis_off()
    for panel, key in zip(axes, keys):
        values = [row[key] for row in rows]
        counts = histogram(values, EDGES)
        heights = [counts["below"], *counts["counts"], counts["above"]]
        colours = ["#b03a2e"] + ["#2e6da4"] * len(counts["counts"]) + ["#b03a2e"]
        panel.bar(centres, heights, width=0.9, color=colours)
        panel.set_xlim(EDGES[0] - 1.5, EDGES[-1] + 1.5)
        panel.set_xticks([centres[0], -5, 0, 5, centres[-1]], ["< -10", "-5", "0", "+5", ">= +10"])
        panel.set_title(f"{TABLES[key]}: {len(values)} points, median |error| {median(map(abs, values)):.2f}%",
                        fontsize=8)
        panel.set_xlabel("error (%)", fontsize=8)
        panel.tick_params(labelsize=7)
    axes[0].set_ylabel("points", fontsize=8)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="png", dpi=DPI, metadata={"Software": None})
    return path


def make(corner_name, cells, library=None):
    """The kit comparison of CELLS at a corner: build/reports/kit_comparison.CORNER.txt and
    .json, and the histograms build/reports/histograms.CORNER.REFERENCE.png, REFERENCE kit at a
    validation corner and direct at every corner. At the anchor, whose tables take no ratio, the
    written tables alone are compared. LIBRARY is the kit's Liberty file, by default the kit's
    file at the corner's conditions."""
    corner = load_corner(corner_name)
    validation = corner.role == "validation"
    anchor = corner.name == anchor_corner().name
    errors = ("written_error_pct",) if anchor else ("written_error_pct", "single_error_pct")
    made = f"soleak report {corner.name} {' '.join(cells)} at commit {commit()}"
    header = load_skeleton(cells[0])[2]
    units = f"slews in {unit_name(header.time_unit, 's')} and loads in {unit_name(header.capacitance_unit, 'F')}"
    against = {"kit": {cell: kit_errors(corner, cell, library) for cell in cells} if validation else {},
               "direct": {cell: direct_errors(corner, cell, library) for cell in cells}}
    prose = [
        "Errors in percent, signed, the table less its reference, over the reference's value. Against the kit's "
        "tables, every point of the kit's grid of every arc and kind, where a point off the written grid takes the "
        "bilinear interpolation of the written tables. Against the direct runs, the seven points of every table of "
        "the fixed sample. The measured columns are the loads up to the second lightest of the written grid, whose "
        "two columns are measured at the target, and the scaled columns the heavier ones. Median of the absolute error, worst by magnitude with its "
        f"place, {units}.",
    ]
    if not validation:
        prose.append(f"{corner.name} is a corner of role {corner.role}, so no table is compared with the kit's.")
    if anchor:
        prose.append("The anchor's tables are measured in every column and take no ratio, so the written tables "
                     "alone are compared, and every column counts as measured.")
    lines = [f"Kit comparison, {corner.note()}", f"Made by {made}.", ""]
    lines += [text for paragraph in prose for text in textwrap.wrap(paragraph, WIDTH)] + [""]
    summary_data = {"corner": corner.name, "role": corner.role, "made": made, "cells": {}}
    if validation:
        found = kit_median(corner, cells, library)
        summary_data["median"] = found
        lines += [gate_text(found), ""]
    for cell in cells:
        entry = summary_data["cells"][cell] = {}
        comparisons = []
        if validation:
            comparisons.append(("kit", "against the kit's tables", against["kit"][cell],
                                ("written_error_pct", "single_error_pct")))
        direct = against["direct"][cell]
        comparisons.append(("direct", "against the direct runs", direct, errors))
        if "kit_error_pct" in direct[0]:
            comparisons.append(("kit_finding", "the kit's tables against the direct runs, a finding of the kit",
                                direct, ("kit_error_pct",)))
        for name, title, rows, keys in comparisons:
            groups = grouped(rows, keys)
            entry[name] = groups
            lines += [f"{cell}, {title}"] + table_lines(groups) + [""]
    folder = reports_folder()
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for reference, by_cell in against.items():
        rows = [row for cell in cells for row in by_cell.get(cell, [])]
        if rows:
            path = folder / f"histograms.{corner.name}.{reference}.png"
            title = f"{corner.name}, {' '.join(cells)}: signed error against {REFERENCES[reference]}\n{made}"
            written.append(write_histograms(path, rows, title, errors if reference == "direct" else
                                            ("written_error_pct", "single_error_pct")))
    lines.append("Histograms: " + ", ".join(str(path) for path in written) + ".")
    text = "\n".join(lines) + "\n"
    report = folder / f"kit_comparison.{corner.name}.txt"
    report.write_text(text)
    write_json(folder / f"kit_comparison.{corner.name}.json", summary_data | {"histograms": [str(p) for p in written]})
    print(text, end="")
    return report
