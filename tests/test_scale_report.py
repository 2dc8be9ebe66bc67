"""The scale report says whether a cell is written by the write step's verdict, with the fixed
sample's rows judged again from their figures."""

import json

import pytest

from soleak.corners import load_corner
from soleak.records import StepError
from soleak.reports import kit_comparison, scale_report
from soleak.verdicts import ComparisonError, direct_errors, kit_errors, kit_median

from test_gate_check import (
    CELL, LOAD, TARGET, bound_row, build, capacitance_record, ratio_checks, sample_errors, sample_record, solver_check,
    write,
)
from test_kit_comparison import CASE, VALIDATION, records, sample_rows

DEVICE = {"device": "XP16", "load": LOAD, "position": 1, "t50_anchor": 40e-12, "t50_target": 80e-12,
          "rc_ln2_anchor": 41e-12, "rc_ln2_target": 82e-12, "transition_anchor": 50e-12, "transition_target": 99e-12}


def scaled(build, checks):
    """Scaled tables of one arc with CHECKS at its ratio's load."""
    arc = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "tables": {"cell_rise": [[0.1]]},
           "ratio": {"cell_rise": 2.0}, "devices": {"cell_rise": DEVICE}}
    write(build.root / "build/scaled" / TARGET / f"{CELL}.json", {"anchor": "typ_1p20V_25C", "arcs": [arc],
                                                                  "solver": checks})


def single(record):
    """The sample with a single-ratio figure in each row, as the sample step writes it at a target."""
    for row in record["rows"]:
        row |= {"single": row["written"], "single_error_pct": row["error_pct"], "single_share": row["share"]}
    return record | {"misses": [row for row in record["rows"] if row["share"] > 1],
                     "worst": record["rows"][record["rows"].index(record["worst"])]}


def report(build, capsys):
    scale_report.make(TARGET, [CELL])
    capsys.readouterr()
    text = (build.root / "build/reports" / f"scale.{TARGET}.txt").read_text()
    summary = json.loads((build.root / "build/reports" / f"scale.{TARGET}.json").read_text())
    return text, summary["cells"][CELL]


@pytest.mark.parametrize("case, line", [
    ("passes", "written"),
    ("sample misses", "left out, the fixed sample misses"),
    ("capacitance misses", "left out, the capacitance misses"),
    ("ratio misses", "left out, the solver misses at a ratio's load"),
])
def test_written_or_left_out(build, capsys, case, line):
    rows = sample_errors([]) + [bound_row(1.0, 0.05, 1, 1 + 1e-6 if case == "sample misses" else 1 - 1e-6)]
    capacitance = capacitance_record(5.5 if case == "capacitance misses" else 0.5)
    build.sample_file(TARGET, single(sample_record(rows, capacitance)))
    checks = ratio_checks(1, 1 + 1e-6, 1) if case == "ratio misses" else [solver_check(c, 0.0) for c in
                                                                         ("typ_1p20V_25C", TARGET)]
    scaled(build, checks)
    text, cell = report(build, capsys)
    assert f"{CELL}: {line}\n" in text
    assert cell["written"] is (case == "passes")
    assert cell["worst_written"] == "Q.CLK.rising_edge.0 cell_rise at centre"


def test_sample_that_contradicts_its_rows_stops_the_report(build, capsys):
    record = single(sample_record(sample_errors([]) + [bound_row(0.01, 0.002, -1, 1 + 1e-6)]))
    record["misses"] = []
    build.sample_file(TARGET, record)
    scaled(build, [solver_check(c, 0.0) for c in ("typ_1p20V_25C", TARGET)])
    with pytest.raises(StepError, match="the fixed sample gives a misses other than"):
        scale_report.make(TARGET, [CELL])
    assert not (build.root / "build/reports" / f"scale.{TARGET}.txt").exists()


# the validation table of a validation corner

def test_validation_table_of_the_made_up_kit(records):
    records.sample("made_ff", sample_rows())
    corner = load_corner(VALIDATION)
    lines, found = scale_report.validation_lines(corner, ["made_ff"], CASE)
    against = {"kit": kit_errors(corner, "made_ff", CASE), "direct": direct_errors(corner, "made_ff", CASE)}
    assert [(row["reference"], row["tables"], row["count"]) for row in found["rows"]] == [
        ("kit", "written", 72), ("kit", "single-ratio", 72), ("direct", "written", 2), ("direct", "single-ratio", 2)]
    for row in found["rows"]:
        key = "written_error_pct" if row["tables"] == "written" else "single_error_pct"
        assert row["worst_pct"] == max((other[key] for other in against[row["reference"]]), key=abs)
        line = (f"made_ff              {row['reference']:9} {row['tables']:13} {row['count']:5d} "
                f"{row['median_pct']:7.2f}% {row['worst_pct']:+7.2f}%  {row['worst_at']}")
        assert line in lines
    assert found["median"] == kit_median(corner, ["made_ff"], CASE)
    assert kit_comparison.gate_text(found["median"]) in lines


def test_validation_corner_without_kit_tables_stops_the_report(build, capsys):
    path = build.root / "corners" / f"{TARGET}.toml"
    path.write_text(path.read_text().replace('role = "target"', 'role = "validation"'))
    build.sample_file(TARGET, single(sample_record(sample_errors([]))))
    scaled(build, [solver_check(c, 0.0) for c in ("typ_1p20V_25C", TARGET)])
    with pytest.raises(ComparisonError, match=f"the kit ships no Liberty at corner {TARGET}"):
        scale_report.make(TARGET, [CELL])
    assert not (build.root / "build/reports" / f"scale.{TARGET}.txt").exists()
