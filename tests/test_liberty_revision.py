import importlib.metadata
import re
import tomllib
from pathlib import Path

import pytest

import soleak
from soleak import kit
from soleak.cli import main
from soleak.corners import load_corner
from soleak.liberty import (
    ComplexAttribute, LibertyError, parse_file, read_revision, set_revision, subset, undeclared, write_library,
)
from soleak.steps.skeleton import make_skeleton
from soleak.steps.write import written_header

REPO = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "liberty"
KIT_DATE = "$Date: Tue Nov  4 21:19:14 2025 $"
KIT_REVISION = "$Revision: 0.1.4 $"


@pytest.fixture(scope="module")
def typ():
    return parse_file(kit.stdcell_liberty("typ_1p20V_25C"))


@pytest.fixture
def small():
    library = parse_file(CASES / "small.lib")
    library.set("date", f'"{KIT_DATE}"')
    library.set("revision", f'"{KIT_REVISION}"')
    return library


# the version and its date

def test_the_package_is_the_one_source_of_the_version():
    project = tomllib.loads((REPO / "pyproject.toml").read_text())
    assert "version" not in project["project"]
    assert project["project"]["dynamic"] == ["version"]
    assert project["tool"]["setuptools"]["dynamic"]["version"] == {"attr": "soleak.__version__"}
    assert importlib.metadata.version("soleak") == soleak.__version__


def test_the_version_date_is_a_calendar_date(small):
    assert re.fullmatch(r"\d{4}-\d{2}-\d{2}", soleak.__date__)
    set_revision(small, "soleak", "small", soleak.__date__)


# read_revision

def test_read_revision_strips_the_wrappers(small):
    assert read_revision(small) == ("Tue Nov  4 21:19:14 2025", "0.1.4")


def test_read_revision_of_the_kit(typ):
    assert read_revision(typ) == ("Tue Nov  4 21:19:14 2025", "0.1.4")


def test_read_revision_takes_bare_values(small):
    small.set("date", '"2025-11-04"')
    small.set("revision", "0.1.4")
    assert read_revision(small) == ("2025-11-04", "0.1.4")


@pytest.mark.parametrize("name", ["date", "revision"])
def test_a_library_without_date_or_revision_fails(small, name):
    small.remove(small.attribute(name))
    with pytest.raises(LibertyError, match=f"library small .*: no {name}, so"):
        read_revision(small)
    with pytest.raises(LibertyError, match=f"no {name}"):
        set_revision(small, "soleak 0.1.0", "small", "2026-12-20")


@pytest.mark.parametrize("name, text, reason", [
    ("date", '"$Date: $"', "is empty"),
    ("date", '"$Date$"', r"is not of the form \$Date: \.\.\. \$"),
    ("date", '"$Revision: 0.1.4 $"', r"is not of the form \$Date:"),
    ("revision", '"$Revision: 0.1.4"', r"is not of the form \$Revision:"),
    ("revision", '" "', "is empty"),
])
def test_a_garbled_date_or_revision_fails(small, name, text, reason):
    small.set(name, text)
    with pytest.raises(LibertyError, match=f"{name} .*{reason}"):
        read_revision(small)


def test_a_complex_date_fails(small):
    position = small.statements.index(small.attribute("date"))
    small.statements[position] = ComplexAttribute("date", ['"2025"'])
    with pytest.raises(LibertyError, match="date is a complex attribute"):
        read_revision(small)


# set_revision

def test_set_revision_names_the_writer_and_the_revision_read(small, tmp_path):
    result, edits = set_revision(small, "soleak 0.1.0", "small", "2026-12-20")
    assert result.get("revision") == "soleak 0.1.0 from small 0.1.4"
    assert result.get("date") == "2026-12-20"
    assert sorted(e.path for e in edits) == ["date", "revision"]
    reason = "written by soleak 0.1.0 from small revision 0.1.4 of Tue Nov  4 21:19:14 2025"
    assert {e.reason for e in edits} == {reason}
    assert undeclared(small, result, edits) == []
    assert small.get("date") == KIT_DATE
    written = parse_file(write_library(result, tmp_path / "small.lib", source=small, edits=edits))
    assert read_revision(written) == ("2026-12-20", "soleak 0.1.0 from small 0.1.4")


def test_set_revision_keeps_the_place_of_the_attributes(small):
    names = [getattr(s, "name", None) for s in small.statements]
    result, _ = set_revision(small, "soleak 0.1.0", "small", "2026-12-20")
    assert [getattr(s, "name", None) for s in result.statements] == names


def test_set_revision_is_reproduced(typ):
    first, _ = set_revision(typ, "soleak 0.1.0", "sg13g2_stdcell", "2026-12-20")
    second, _ = set_revision(typ, "soleak 0.1.0", "sg13g2_stdcell", "2026-12-20")
    assert (first.get("date"), first.get("revision")) == (second.get("date"), second.get("revision"))
    assert first.get("revision") == "soleak 0.1.0 from sg13g2_stdcell 0.1.4"


@pytest.mark.parametrize("date, reason", [
    ("2026-13-01", "month must be in 1..12"),
    ("2026-02-30", "day is out of range"),
    ("20261220", "not of the form YYYY-MM-DD"),
    ("2026-12-20 ", "not of the form YYYY-MM-DD"),
    ("", "not of the form YYYY-MM-DD"),
    (None, "not of the form YYYY-MM-DD"),
])
def test_set_revision_refuses_a_garbled_date(small, date, reason):
    with pytest.raises(LibertyError, match=reason):
        set_revision(small, "soleak 0.1.0", "small", date)


def test_set_revision_refuses_a_quote_in_the_writer(small):
    with pytest.raises(LibertyError, match="cannot be written as a quoted Liberty value"):
        set_revision(small, 'soleak "0.1.0"', "small", "2026-12-20")


# the write step's header

@pytest.fixture
def in_repository(monkeypatch, tmp_path):
    from soleak import records

    monkeypatch.chdir(REPO)
    monkeypatch.setattr(records, "BUILD", tmp_path / "build")
    return records


def test_written_header_names_the_kit_date_and_revision(in_repository, typ):
    records = in_repository
    skeleton, _ = subset(typ, ["sg13g2_dfrbp_2"])
    library, edits = written_header(skeleton, load_corner("sensor_standby"))
    assert library.get("date") == soleak.__date__
    assert library.get("revision") == f"soleak {soleak.__version__} from sg13g2_stdcell 0.1.4"
    comment = library.get("comment")
    assert comment.startswith(f"Written by soleak {soleak.__version__}: corner sensor_standby")
    assert "sg13g2_stdcell typ_1p20V_25C Liberty, revision 0.1.4 of Tue Nov  4 21:19:14 2025;" in comment
    assert undeclared(skeleton, library, edits) == []


def test_written_header_refuses_a_skeleton_without_a_date(in_repository, typ):
    records = in_repository
    skeleton, _ = subset(typ, ["sg13g2_dfrbp_2"])
    skeleton.remove(skeleton.attribute("date"))
    with pytest.raises(LibertyError, match="no date"):
        written_header(skeleton, load_corner("sensor_standby"))


def test_the_header_alone_is_the_written_header(in_repository):
    records = in_repository
    make_skeleton("sg13g2_dfrbp_2")
    path = records.BUILD / "sensor_standby.lib"
    assert main(["merge", "-o", str(path), "--header", "sensor_standby"]) == 0
    library = parse_file(path)
    assert library.cells() == []
    assert read_revision(library) == (soleak.__date__, f"soleak {soleak.__version__} from sg13g2_stdcell 0.1.4")
    assert "revision 0.1.4 of Tue Nov  4 21:19:14 2025" in library.get("comment")


def test_the_header_alone_refuses_a_skeleton_without_a_revision(in_repository, capsys):
    records = in_repository
    make_skeleton("sg13g2_dfrbp_2")
    path = records.skeleton_path("sg13g2_dfrbp_2")
    path.write_text(re.sub(r"\n  revision : [^\n]*", "", path.read_text()))
    output = records.BUILD / "sensor_standby.lib"
    assert main(["merge", "-o", str(output), "--header", "sensor_standby"]) == 1
    assert "no revision" in capsys.readouterr().err
    assert not output.exists()


def test_the_header_alone_needs_a_skeleton(in_repository, capsys):
    records = in_repository
    records.BUILD.mkdir()
    output = records.BUILD / "sensor_standby.lib"
    assert main(["merge", "-o", str(output), "--header", "sensor_standby"]) == 1
    assert "skeleton: no skeleton to take a header from" in capsys.readouterr().err
    assert not output.exists()
