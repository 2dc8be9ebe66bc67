import random
import re

import pytest

from soleak import kit
from soleak.liberty import LibertyError, differences, format_library, parse_text
from soleak.liberty.parse import NUMBER_LIST, reference
from test_liberty_kit import CASES, bare

CORNERS = sorted(kit.SHIPPED_CORNERS)
MUTANTS_A_CORNER = 40
SMALL_MUTANTS = 150
SEED = 20261220
SYNTAX = '{}();:,"\\/*'
ALPHABET = SYNTAX + "\n x1.-"
PLACE = re.compile(r"^mutant:(\d+):(\d+): \S")
# strings and comments; the reader keeps a quoted list of numbers with its items joined by commas
STRINGS = re.compile(r'("[^"\\\n]*(?:\\(?:\r?\n|.)[^"\\\n]*)*")|/\*.*?\*/', re.S)
NUMBERS = re.compile(r'"[-+0-9.eE ,]*"')


KINDS = ("delete", "insert", "replace", "swap", "delete line", "repeat line", "truncate")


def mutate(text, draw, kinds=KINDS, alphabet=ALPHABET):
    """TEXT with one random change of one of KINDS, an inserted or replacing character drawn from
    ALPHABET; half of the changes fall on a syntax character."""
    position = draw.randrange(len(text))
    if draw.random() < 0.5:
        found = [text.find(char, position) for char in SYNTAX]
        found = [p for p in found if p >= 0]
        if found:
            position = min(found)
    kind = draw.choice(kinds)
    start = text.rfind("\n", 0, position) + 1
    end = text.find("\n", position)
    end = len(text) if end < 0 else end + 1
    if kind == "delete":
        return text[:position] + text[position + 1:]
    if kind == "insert":
        return text[:position] + draw.choice(alphabet) + text[position:]
    if kind == "replace":
        return text[:position] + draw.choice(alphabet) + text[position + 1:]
    if kind == "swap":
        return text[:position] + text[position + 1:position + 2] + text[position] + text[position + 2:]
    if kind == "delete line":
        return text[:start] + text[end:]
    if kind == "repeat line":
        return text[:end] + text[start:end] + text[end:]
    return text[:position]


def outcome(mutant):
    """'read' or 'refused'; anything else raised fails the test."""
    try:
        library = parse_text(mutant, "mutant")
    except LibertyError as error:
        place = PLACE.match(str(error))
        assert place, str(error)
        line, column = int(place[1]), int(place[2])
        assert 1 <= line <= mutant.count("\n") + 1 and column >= 1, str(error)
        return "refused"
    # nothing dropped: the printed library holds every statement of the mutant
    assert bare(format_library(library)).replace(";", "") == bare(STRINGS.sub(_joined, mutant)).replace(";", "")
    return "read"


def _joined(match):
    text = match.group()
    if not NUMBERS.fullmatch(text) or NUMBER_LIST.fullmatch(text[1:-1]):
        return text
    return '"' + ", ".join(item for item in re.split("[ ,]+", text[1:-1]) if item) + '"'


@pytest.mark.parametrize("corner", CORNERS)
def test_mutants_of_a_shipped_corner_read_or_refuse_cleanly(corner):
    text = kit.stdcell_liberty(corner).read_text()
    draw = random.Random(f"{SEED}:{corner}")
    results = [outcome(mutate(text, draw)) for _ in range(MUTANTS_A_CORNER)]
    # a draw that changes nothing would not test the reader
    assert results.count("refused") >= MUTANTS_A_CORNER // 4


@pytest.mark.parametrize("name", ["small.lib", "sg13g2_io_dummy.lib"])
def test_reader_and_grammar_agree_on_mutants(name):
    # the lists of what was expected may differ, since the grammar's parser reads on from
    # where the reader stopped and not from the start of the text
    path = CASES / name if name == "small.lib" else kit.liberty_files("sg13g2_io")[0]
    assert path.name == name
    text = path.read_text()
    draw = random.Random(f"{SEED}:{name}")
    disagreements = []
    for _ in range(SMALL_MUTANTS):
        mutant = mutate(text, draw)
        try:
            fast = parse_text(mutant, "mutant")
        except LibertyError as error:
            fast = str(error).split(", expected")[0]
        try:
            slow = reference(mutant, "mutant")
        except LibertyError as error:
            slow = str(error).split(", expected")[0]
        if isinstance(fast, str) or isinstance(slow, str):
            if fast != slow:
                disagreements.append((mutant, fast, slow))
        elif differences(fast, slow):
            disagreements.append((mutant, "tree", differences(fast, slow)[0]))
    assert disagreements == []


@pytest.mark.parametrize("path", [kit.stdcell_liberty("typ_1p20V_25C"), kit.liberty_files("sg13g2_io")[0],
                                  kit.liberty_files("sg13g2_sram")[0]], ids=lambda p: p.name)
def test_a_missing_brace_is_placed_truly(path):
    text = path.read_text()
    opened = []
    closes = {}
    for found in re.finditer(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', text, re.S):
        if found.group() == "{":
            opened.append(found.start())
        elif found.group() == "}":
            closes[found.start()] = opened.pop()
    draw = random.Random(f"{SEED}:{path.name}")
    for close in draw.sample(sorted(closes), 20):
        line = text.count("\n", 0, close) + 1
        with pytest.raises(LibertyError) as refused:
            parse_text(text[:close] + text[close + 1:], "mutant")
        message = str(refused.value)
        between = re.search(r"opens at line (\d+) inside the \w+ group opened at line (\d+)", message)
        open_group = re.search(r"the \w+ group opened at line (\d+) is not closed", message)
        if between:
            assert int(between.group(2)) <= line <= int(between.group(1)), message
        else:
            # the named group holds the brace that went missing
            start = int(open_group.group(1))
            assert start <= text.count("\n", 0, closes[close]) + 1, message
