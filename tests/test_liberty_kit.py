import itertools
import re
from pathlib import Path

import pytest

from soleak import kit
from soleak.liberty import Attribute, differences, format_library, parse_expression, parse_file, parse_text
from soleak.liberty.parse import reference

CASES = Path(__file__).parent / "cases" / "liberty"
CORNERS = sorted(kit.SHIPPED_CORNERS)
LIBRARIES = ("sg13g2_io", "sg13g2_sram")
EXPRESSIONS = ("function", "when", "next_state", "clear", "preset", "enable", "data_in", "state_function")
# strings are kept whole, comments, continuations and whitespace go
PIECES = re.compile(r'("[^"\\\n]*(?:\\(?:\r?\n|.)[^"\\\n]*)*")|/\*.*?\*/|\\[ \t]*\r?\n|\s+', re.S)


def bare(text):
    return PIECES.sub(lambda match: match.group(1) or "", text)


def notice(text):
    """The comments before the library group, found without soleak's reader, joined as the writer prints them."""
    return "\n".join(re.findall(r"/\*.*?\*/", text[:text.index("library")], re.S))


def kit_files():
    files = [kit.stdcell_liberty(corner) for corner in CORNERS]
    for library in LIBRARIES:
        files += kit.liberty_files(library)
    return files


FILES = kit_files()


def test_every_kit_library_is_found():
    assert len(FILES) == 6 + 7 + 84
    assert ["sg13g2_io" in path.name for path in FILES[:14]] == [False] * 6 + [True] * 7 + [False]
    assert len({path.name for path in FILES}) == len(FILES)


@pytest.mark.parametrize("corner", CORNERS)
def test_stdcell_corner_round_trip(corner):
    path = kit.stdcell_liberty(corner)
    text = path.read_text()
    library = parse_text(text, str(path))
    printed = format_library(library)
    again = parse_text(printed, "printed")
    assert differences(library, again) == []
    assert bare(printed) == bare(text)
    assert len(library.cells()) == 84
    assert "Apache License" in notice(text) and printed.startswith(notice(text) + "\n\nlibrary (")


@pytest.mark.parametrize("path", [p for p in FILES if "sg13g2_stdcell" not in p.name], ids=lambda p: p.name)
def test_io_and_sram_round_trip(path):
    text = path.read_text()
    library = parse_text(text, str(path))
    printed = format_library(library)
    assert differences(library, parse_text(printed, "printed")) == []
    # these files leave out some semicolons, which the writer puts back
    assert bare(printed).replace(";", "") == bare(text).replace(";", "")
    assert library.cells()
    assert "Apache License" in notice(text) and printed.startswith(notice(text) + "\n\nlibrary (")


@pytest.mark.parametrize("path", FILES[:13] + [p for p in FILES if "typ_1p20V" in p.name and "RM_" in p.name][:3],
                         ids=lambda p: p.name)
def test_reader_agrees_with_the_grammar(path):
    text = path.read_text()
    assert differences(reference(text, str(path)), parse_text(text, str(path))) == []


def test_statetable_and_test_cell_are_read():
    library = parse_file(kit.stdcell_liberty("typ_1p20V_25C"))
    statetable = library.cell("sg13g2_lgcp_1").group("statetable")
    assert statetable.names == ['"CLK GATE"', '"int_GATE"']
    table = statetable.attribute("table")
    assert "\\\n" in table.text and table.value.count(",") == 2
    test_cell = library.cell("sg13g2_sdfbbp_1").group("test_cell")
    assert test_cell.group("ff", "IQ,IQN").get("next_state") == "D"
    assert [pin.name for pin in test_cell.pins() if pin.get("signal_type")] == ["Q", "Q_N", "SCD", "SCE"]


def test_bus_pins_of_the_sram_are_read():
    path = next(p for p in FILES if p.name.startswith("RM_IHPSG13_1P_256x16_c2_bm_bist_typ"))
    library = parse_file(path)
    names = [statement.names[0] for _, statement in library.walk() if getattr(statement, "type", None) == "pin"]
    assert "A_ADDR[7:0]" in names and "A_ADDR[0]" in names


def _assignments(names):
    for values in itertools.product((False, True), repeat=len(names)):
        yield dict(zip(names, values))


def test_kit_expressions_parse_evaluate_and_print():
    texts = {}
    for path in FILES:
        if "RM_" in path.name and "typ_1p20V" not in path.name:
            continue
        for _, statement in parse_file(path).walk():
            if isinstance(statement, Attribute) and statement.name in EXPRESSIONS:
                texts.setdefault(statement.value, set()).add(statement.name)
    assert set().union(*texts.values()) == set(EXPRESSIONS)
    for text in texts:
        expression = parse_expression(text)
        printed = parse_expression(str(expression))
        assert printed == expression, text
        variables = sorted(expression.names())
        assert len(variables) <= 10, text
        for assignment in _assignments(variables):
            assert printed.evaluate(assignment) == expression.evaluate(assignment), (text, assignment)
