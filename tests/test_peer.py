"""liberty-parser as a peer: it reads every Liberty file soleak writes and finds the same cells, pins and arcs."""

import os
import re
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from soleak import kit
from soleak.liberty import LibertyError, parse_file, parse_text, subset, write_library

REPO = Path(__file__).resolve().parents[1]
SAMPLES = REPO / "lib"
BUILD = REPO / "build/lib"
CASES = REPO / "tests/cases/liberty"
ANCHOR = "typ_1p20V_25C"
CI_CELLS = ("sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dllrq_1", "sg13g2_dlhq_1", "sg13g2_lgcp_1",
            "sg13g2_sdfrbpq_1")
COUNTED = ("pin", "bus", "bundle", "pg_pin", "timing")
SAMPLE_ROW = re.compile(r"^\| (\S+\.lib) \| (.+?) \|$", re.M)


def tally(group, children, kind):
    """How many groups of each COUNTED type lie anywhere below GROUP."""
    counts = dict.fromkeys(COUNTED, 0)
    pending = list(children(group))
    while pending:
        child = pending.pop()
        if kind(child) in counts:
            counts[kind(child)] += 1
        pending.extend(children(child))
    return counts


def own_counts(library):
    """Each cell of soleak's LIBRARY in file order, with its counts."""
    return [(cell.name, tally(cell, lambda group: group.groups(), lambda group: group.type))
            for cell in library.cells()]


def peer_counts(library):
    """Each cell of liberty-parser's LIBRARY in file order, with its counts."""
    return [(str(cell.args[0]).strip('"') if cell.args else None,
             tally(cell, lambda group: group.groups, lambda group: group.group_name))
            for cell in library.get_groups("cell")]


def read_both(path):
    """The counts of soleak's parser and of liberty-parser on the file at PATH. A file that
    soleak cannot read raises its own error, one that only liberty-parser cannot read an AssertionError."""
    assert path.is_file(), f"{path}: no such Liberty file"
    text = path.read_text(encoding="utf-8")
    own = own_counts(parse_text(text, str(path)))
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise AssertionError(f"{path}: liberty-parser cannot read it: {type(error).__name__}: {error}") from error
    return own, peer_counts(library)


def assert_agree(path):
    own, peer = read_both(path)
    assert own, f"{path}: no cell read"
    assert [name for name, _ in peer] == [name for name, _ in own], f"{path}: the parsers read other cells"
    differ = [(name, mine, theirs) for (name, mine), (_, theirs) in zip(own, peer) if mine != theirs]
    assert not differ, f"{path}: counts differ (cell, soleak, liberty-parser): {differ}"
    return own


def listed_samples(folder=SAMPLES):
    """The sample libraries that FOLDER/README.md lists as written."""
    readme = folder / "README.md"
    if not readme.is_file():
        return []
    return [folder / name for name, source in SAMPLE_ROW.findall(readme.read_text())
            if not source.startswith("not written")]


def written_files():
    """The committed samples, listed or present, and whatever a build left under build/lib."""
    samples = sorted(set(listed_samples()) | set(SAMPLES.glob("*.lib")))
    built = sorted(BUILD.glob("*.lib")) + sorted(BUILD.glob("*/*.lib"))
    return samples + built


# the counting

def test_counts_of_a_library_with_buses_and_a_bundle():
    own = assert_agree(CASES / "bus.lib")
    assert own == [
        ("register2", {"pin": 6, "bus": 2, "bundle": 1, "pg_pin": 2, "timing": 4}),
        ("buffer", {"pin": 2, "bus": 0, "bundle": 0, "pg_pin": 0, "timing": 1}),
    ]


def _one_timing_less(library):
    pin = library.get_groups("cell")[0].get_groups("pin", "CK")[0]
    pin.groups.remove(pin.get_groups("timing")[0])


def _one_cell_less(library):
    library.groups.remove(library.get_groups("cell")[-1])


@pytest.mark.parametrize("change, message", [
    (_one_timing_less, r"counts differ .*'dff_cell', \{[^}]*'timing': 3\}, \{[^}]*'timing': 2\}"),
    (_one_cell_less, "the parsers read other cells"),
], ids=["timing", "cell"])
def test_a_count_that_differs_fails(monkeypatch, change, message):
    import liberty.parser

    def changed(text):
        library = liberty.parser.parse_liberty(text)
        change(library)
        return library

    monkeypatch.setattr(sys.modules[__name__], "parse_liberty", changed)
    with pytest.raises(AssertionError, match=message):
        assert_agree(CASES / "small.lib")


@pytest.mark.parametrize("name", ["garbled_attribute.lib", "missing_brace.lib", "empty.lib"])
def test_a_garbled_file_fails_with_its_place(name):
    with pytest.raises(LibertyError, match=rf"{name}:\d+:\d+: "):
        read_both(CASES / name)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(AssertionError, match="no such Liberty file"):
        read_both(tmp_path / "nothing.lib")


def test_a_file_only_the_peer_cannot_read_is_an_assertion(monkeypatch):
    def refuse(text):
        raise ValueError("made-up refusal")

    monkeypatch.setattr(sys.modules[__name__], "parse_liberty", refuse)
    with pytest.raises(AssertionError, match="small.lib: liberty-parser cannot read it: ValueError: made-up refusal"):
        read_both(CASES / "small.lib")


def test_samples_are_read_from_the_list(tmp_path):
    (tmp_path / "README.md").write_text(
        "| file | copied from |\n|---|---|\n| a.x.lib | build/lib/x/a.lib |\n"
        "| a.y.lib | not written: the cell is left out at y |\n")
    assert listed_samples(tmp_path) == [tmp_path / "a.x.lib"]
    assert listed_samples(tmp_path / "none") == []


# the files soleak writes

def test_committed_samples_are_listed_and_present():
    listed = listed_samples()
    assert listed, f"{SAMPLES / 'README.md'}: lists no written sample"
    missing = [path.name for path in listed if not path.is_file()]
    assert not missing, f"{SAMPLES}: listed in README.md but missing: {missing}"


@pytest.mark.parametrize("path", written_files(), ids=lambda path: str(path.relative_to(REPO)))
def test_peer_reads_written_library(path):
    assert_agree(path)


def test_built_libraries_are_there_when_required():
    # make peer sets SOLEAK_PEER_BUILD after the build, so that its libraries cannot go unread
    if os.environ.get("SOLEAK_PEER_BUILD"):
        built = [path for path in written_files() if BUILD in path.parents]
        assert built, f"{BUILD}: no library to read after the build"


@pytest.fixture(scope="module")
def typical():
    return parse_file(kit.stdcell_liberty(ANCHOR))


@pytest.mark.parametrize("cell", CI_CELLS)
def test_peer_reads_the_writers_cut_of_a_ci_cell(typical, cell, tmp_path):
    library, edits = subset(typical, [cell])
    path = write_library(library, tmp_path / f"{cell}.lib", source=typical, edits=edits)
    assert [name for name, _ in assert_agree(path)] == [cell]


# the kit's corners

@pytest.mark.parametrize("corner", sorted(kit.SHIPPED_CORNERS))
def test_both_parsers_count_the_same_in_a_shipped_corner(corner):
    assert_agree(kit.stdcell_liberty(corner))
