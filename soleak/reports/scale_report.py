"""The scale report of a scaled corner: ratios, t50 beside R_switch C ln 2, sample errors and, at
a validation corner, the validation against the kit's tables and the direct runs."""

from soleak.corners import anchor_corner, load_corner
from soleak.records import commit, read_json, reports_folder, scaled_path, write_json
from soleak.reports import kit_comparison
from soleak.verdicts import direct_errors, judged_sample, kit_errors, kit_median, omission_reasons, worst, write_verdict

VALIDATION_TABLES = {"written_error_pct": "written", "single_error_pct": "single-ratio"}


def table_rows(scaled, sample):
    """One row a table: its ratio and devices, and the worst sample errors of both methods."""
    rows = []
    for number, entry in enumerate(scaled["arcs"]):
        prefix = f"{entry['pin']}.{entry['related_pin']}.{entry['timing_type']}.{number}"
        for kind in entry["tables"]:
            points = [r for r in sample["rows"] if r["arc"] == prefix and r["table"] == kind]
            written = worst(points, "share")
            single = worst(points, "single_share")
            device = entry["devices"][kind]
            rows.append({
                "arc": f"{entry['pin']} from {entry['related_pin']} ({entry['timing_type']})",
                "table": kind,
                "device": device["device"],
                "ratio": entry["ratio"][kind],
                "t50_anchor_ps": device["t50_anchor"] * 1e12,
                "t50_target_ps": device["t50_target"] * 1e12,
                "rc_ln2_anchor_ps": device["rc_ln2_anchor"] * 1e12,
                "rc_ln2_target_ps": device["rc_ln2_target"] * 1e12,
                "transition_anchor_ps": device["transition_anchor"] * 1e12,
                "transition_target_ps": device["transition_target"] * 1e12,
                "written_pct": written["error_pct"],
                "written_point": written["point"],
                "written_pass": all(p["share"] <= 1 for p in points),
                "single_pct": single["single_error_pct"],
                "single_point": single["point"],
            })
    return rows


def validation_rows(corner, cells, library=None):
    """The validation result of CELLS at a validation CORNER: for each cell, reference and table,
    the count, the median of the absolute error and the worst error with its place. LIBRARY is
    the kit's Liberty file, by default the kit's file at the corner's conditions."""
    rows = []
    for cell in cells:
        for reference, found in (("kit", kit_errors(corner, cell, library)),
                                 ("direct", direct_errors(corner, cell, library))):
            for key, name in VALIDATION_TABLES.items():
                rows.append({"cell": cell, "reference": reference, "tables": name, "count": len(found)} |
                            kit_comparison.summary(found, key))
    return rows


def validation_lines(corner, cells, library=None):
    """The lines of the validation table and of the single-ratio gate, and its rows for JSON."""
    rows = validation_rows(corner, cells, library)
    found = kit_median(corner, cells, library)
    lines = [
        f"Validation at {corner.name}: the written and the single-ratio tables against the kit's tables at every point",
        "of the kit's grid, and against the direct runs at the fixed sample. Errors in percent of the reference.",
        f"{'cell':20} {'reference':9} {'tables':13} {'count':>5} {'median':>8} {'worst':>8}  place of the worst",
    ]
    for row in rows:
        lines.append(f"{row['cell']:20} {row['reference']:9} {row['tables']:13} {row['count']:5d} "
                     f"{row['median_pct']:7.2f}% {row['worst_pct']:+7.2f}%  {row['worst_at']}")
    return lines + [kit_comparison.gate_text(found), ""], {"rows": rows, "median": found}


def make(corner_name, cells):
    corner = load_corner(corner_name)
    anchor = anchor_corner()
    lines = [
        f"Scale report, {corner.note()}",
        f"Anchor {anchor.name}. Made by soleak report {corner.name} {' '.join(cells)} at commit {commit()}.",
        "Errors are against direct ngspice runs of the kit's SPICE file at the fixed sample (four grid corners,",
        "the centre and the two slowest-slew midpoints); the bound is 5% or 2 ps, whichever is larger.",
        "",
    ]
    summary = {"corner": corner.name, "anchor": anchor.name, "cells": {}}
    for cell in cells:
        scaled = read_json(scaled_path(corner, cell))
        # the write step's verdict, which refuses a sample that contradicts its rows
        verdict = write_verdict(corner, cell)
        reasons = omission_reasons(verdict)
        _, sample, _ = judged_sample(corner, cell)
        rows = table_rows(scaled, sample)
        best = sample["worst"]
        single = worst(sample["rows"], "single_share")
        summary["cells"][cell] = {
            "tables": rows,
            "worst_written_pct": best["error_pct"],
            "worst_written": f"{best['arc']} {best['table']} at {best['point']}",
            "worst_single_pct": single["single_error_pct"],
            "worst_single": f"{single['arc']} {single['table']} at {single['point']}",
            "capacitance": verdict["capacitance"],
            "written": not reasons,
        }
        lines.append(f"{cell}: " + (f"left out, {' and '.join(reasons)}" if reasons else "written"))
        lines.append(
            f"{'arc':34} {'table':16} {'device':6} {'ratio':>7} {'t50 a':>8} {'RCln2 a':>8} {'tr a':>8} "
            f"{'t50 t':>8} {'RCln2 t':>8} {'tr t':>8} {'written':>8} {'single':>8}"
        )
        for row in rows:
            lines.append(
                f"{row['arc']:34} {row['table']:16} {row['device']:6} {row['ratio']:7.4f} "
                f"{row['t50_anchor_ps']:8.2f} {row['rc_ln2_anchor_ps']:8.2f} {row['transition_anchor_ps']:8.2f} "
                f"{row['t50_target_ps']:8.2f} {row['rc_ln2_target_ps']:8.2f} {row['transition_target_ps']:8.2f} "
                f"{row['written_pct']:+7.2f}% {row['single_pct']:+7.2f}%"
            )
        lines.append(
            f"worst written {best['error_pct']:+.2f}% ({summary['cells'][cell]['worst_written']}); "
            f"worst single-ratio {single['single_error_pct']:+.2f}% ({summary['cells'][cell]['worst_single']})"
        )
        cap = verdict["capacitance"]
        worst_cap = cap["worst"]
        lines.append(
            f"capacitance of {worst_cap['pin']} against the second method, worst figure {worst_cap['figure']}: "
            f"written {worst_cap['written']:.5g}, second method {worst_cap['direct']:.5g} ({worst_cap['error_pct']:+.2f}%)"
        )
        lines.append("")
    if corner.role == "validation":
        validation, summary["validation"] = validation_lines(corner, cells)
        lines += validation
    lines.append(
        "t50, R_switch C ln 2 (RCln2) and the solver's transition between the slew thresholds (tr) in ps at the "
        "table's middle load, a = anchor, t = target. Delay tables take the t50 ratio, transition tables the tr "
        "ratio. Errors are the worst of each table by share of the bound."
    )
    folder = reports_folder()
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join(lines) + "\n"
    (folder / f"scale.{corner.name}.txt").write_text(text)
    write_json(folder / f"scale.{corner.name}.json", summary)
    print(text, end="")
    return folder / f"scale.{corner.name}.txt"
