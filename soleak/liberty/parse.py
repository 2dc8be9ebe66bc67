"""Reading Liberty text into the model.

The reader takes one statement a regular-expression match, with patterns built from the
grammar's terminals, and keeps the open groups on a stack. The grammar's LALR parser runs
only where the reader stops, to place the error; reference() runs it on a whole text.
"""

import functools
import re
from pathlib import Path

from lark import Lark, Transformer
from lark.exceptions import UnexpectedCharacters, UnexpectedEOF, UnexpectedInput, UnexpectedToken

from soleak.liberty import conformance
from soleak.liberty.model import (
    LIST_SEPARATORS, NUMBER, Attribute, ComplexAttribute, Define, Group, LibertyError, ROOT, unquote,
)

GRAMMAR = Path(__file__).with_name("liberty.lark")
SYMBOLS = {
    "LPAR": "'('",
    "RPAR": "')'",
    "LBRACE": "'{'",
    "RBRACE": "'}'",
    "COLON": "':'",
    "SEMICOLON": "';'",
    "COMMA": "','",
    "NAME": "a name",
    "STRING": "a quoted string",
    "BUS": "a bus range",
    "WORD": "a value",
    "$END": "the end of the input",
}
# simple attributes whose Liberty type is a number
NUMERIC = frozenset((
    "area", "capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "min_capacitance",
    "max_transition", "min_transition", "max_fanout", "fanout_load", "cell_leakage_power", "value",
    "nom_process", "nom_temperature", "nom_voltage", "process", "temperature", "voltage",
    "slew_derate_from_library", "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "default_cell_leakage_power", "default_leakage_power_density", "default_fanout_load",
    "default_max_transition", "default_max_fanout", "default_input_pin_cap", "default_output_pin_cap",
    "default_inout_pin_cap", "default_wire_load_area", "default_wire_load_capacitance",
    "default_wire_load_resistance", "default_max_capacitance", "resistance", "slope", "drive_strength",
    "vih", "vil", "voh", "vol", "vimax", "vimin", "vomax", "vomin", "drive_current",
))
# and the scaling factors, such as k_volt_cell_rise
NUMERIC_PREFIX = re.compile(r"k_(?:process|temp|volt)_\w+")
# complex attributes whose every item is a number
# braces outside strings and comments; an unterminated string or comment runs to the end
BRACES = re.compile(r'"(?:[^"\\]|\\.)*(?:"|\Z)|/\*(?s:.*?)(?:\*/|\Z)|[{}]', re.S)
# a control character or a byte that is not UTF-8, which only comments and strings may hold
NOT_TEXT = re.compile(r"[\x00-\x08\x0b\x0c\x0e-\x1f\x7f\udc80-\udcff]")
# text up to the first such character outside comments and strings, or to an unterminated one
TEXT = re.compile(r'(?:"(?:[^"\\]|\\.)*"|/\*.*?\*/|[^"/\x00-\x08\x0b\x0c\x0e-\x1f\x7f\udc80-\udcff]|/(?!\*))*+', re.S)
NUMBER_LISTS = frozenset(("index_1", "index_2", "index_3", "values"))
# OpenSTA splits a quoted list at commas and blanks, skips empty items and reads each
# item as a float without a plus sign; a tab is no separator
LIST_NUMBER = re.compile(r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NUMBER_LIST = re.compile(rf" *{LIST_NUMBER.pattern}(?: *, *{LIST_NUMBER.pattern})* *")


class _Builder(Transformer):
    """Builds the model while the parser reduces, so no parse tree is kept."""

    def start(self, children):
        return children

    body = start

    def values(self, children):
        return children

    def group(self, children):
        name, values, *statements = children
        return Group(str(name), [str(v) for v in values or ()], statements, name.line, name.column)

    def simple(self, children):
        name, value = children[:2]
        return _simple(str(name), str(value), name.line, name.column)

    def complex(self, children):
        name, values = children
        return _complex(str(name), [str(v) for v in values or ()], name.line, name.column)


def _simple(name, text, line, column):
    if (name in NUMERIC or NUMERIC_PREFIX.fullmatch(name)) and not NUMBER.fullmatch(unquote(text)):
        raise _Misread(line, column, f"{name} : {text} is not a number")
    return Attribute(name, text, None, line, column)


def _complex(name, texts, line, column):
    if name == "define":
        return Define(texts, line, column)
    if name in NUMBER_LISTS:
        texts = [_number_list(name, text, line, column) for text in texts]
    return ComplexAttribute(name, texts, None, line, column)


def _number_list(name, text, line, column):
    """TEXT, one value of a number list; a quoted list that OpenSTA reads with blanks or empty
    items apart becomes its items joined by commas, so that every reader takes the same numbers."""
    if not text.startswith('"'):
        if not NUMBER.fullmatch(text):
            raise _Misread(line, column, f"{name}: {text!r} is not a number", text)
        return text
    items = unquote(text)
    if NUMBER_LIST.fullmatch(items):
        return text
    found = [item for item in LIST_SEPARATORS.split(items) if item]
    if not found:
        raise _Misread(line, column, f"{name}: {text} holds no number")
    for item in found:
        if not LIST_NUMBER.fullmatch(item):
            raise _Misread(line, column, f"{name}: {item!r} is not a number", item)
    return '"' + ", ".join(found) + '"'


class _Misread(Exception):
    """A value that the grammar reads and the model refuses, at its place."""

    def __init__(self, line, column, message, item=""):
        super().__init__(message)
        self.line = line
        self.column = column
        self.message = message
        self.item = item

    def place(self, text):
        """Line and column of the item in TEXT where it is found in its statement, else of the statement."""
        if not self.item:
            return self.line, self.column
        lines = text.split("\n", self.line)
        start = sum(len(line) + 1 for line in lines[:self.line - 1]) + self.column - 1
        found = _patterns()[0].match(text, start)
        end = found.end() if found else len(text)
        position = text.find(self.item, start, end)
        if position < 0:
            return self.line, self.column
        return text.count("\n", 0, position) + 1, position - text.rfind("\n", 0, position)


@functools.cache
def _parser():
    if not GRAMMAR.is_file():
        raise LibertyError(f"Liberty grammar missing: {GRAMMAR}")
    return Lark(GRAMMAR.read_text(), parser="lalr", lexer="contextual", transformer=_Builder(),
                maybe_placeholders=True, start=["start", "body"])


@functools.cache
def _patterns():
    """The statement pattern and the value pattern, from the grammar's terminals."""
    parser = _parser()

    def terminal(name):
        return parser.get_terminal(name).pattern.to_regexp()

    gap = f"(?:{terminal('SPACE')}|{terminal('CONTINUATION')}|{terminal('COMMENT')})*+"
    value = f"(?>{terminal('STRING')}|{terminal('BUS')}|{terminal('WORD')})"
    simple_value = f"(?>{terminal('STRING')}|{terminal('WORD')})"
    values = f"{value}(?:{gap},{gap}{value})*+"
    # groups: 1 name, 2 values, 3 '{' or none, 4 simple value, 5 '}', 6 the end
    statement = (f"{gap}(?:({terminal('NAME')}){gap}"
                 f"(?:\\({gap}({values})?{gap}\\)(?:{gap}(\\{{)|(?:{gap};)*)|:{gap}({simple_value})(?:{gap};)*)"
                 f"|(\\}})(?:{gap};)*|(\\Z))")
    # the type of the group whose brace ends the search
    opening = re.compile(f"({terminal('NAME')}){gap}\\([^{{]*\\{{$")
    return re.compile(statement), re.compile(f"{gap}({value}){gap}(?:,|\\Z)"), re.compile(gap), opening


def parse_file(path):
    """The library group of the Liberty file at PATH.

    Bytes that are not UTF-8 are kept as surrogates, as errors="surrogateescape"
    reads them, and the writer prints them back as the same bytes. The reader
    takes them in comments and quoted strings only.
    """
    path = Path(path)
    if path.is_dir():
        raise LibertyError(f"{path}: is a folder, not a Liberty file")
    if not path.exists():
        raise LibertyError(f"{path}: no such Liberty file")
    if not path.is_file():
        # a pipe or a device might never end
        raise LibertyError(f"{path}: is no regular file, not a Liberty file")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read: {error}") from error
    return parse_text(data.decode("utf-8", errors="surrogateescape"), str(path))


def parse_text(text, source="<text>"):
    """The library group of Liberty TEXT; SOURCE names it in error messages."""
    _refuse_binary(text, source)
    return _library(_read(text, source), text, source)


def reference(text, source="<text>"):
    """The library group of TEXT read by the grammar's LALR parser alone; slow, for tests."""
    _refuse_binary(text, source)
    try:
        statements = _parser().parse(text, start="start")
    except UnexpectedInput as error:
        raise LibertyError(_message(error, text, source)) from None
    except _Misread as error:
        line, column = error.place(text)
        raise LibertyError(f"{source}:{line}:{column}: {error.message}") from None
    return _library(statements, text, source)


def _library(statements, text, source):
    if not statements:
        line, column = _end(text)
        raise LibertyError(f"{source}:{line}:{column}: empty input, no library group")
    first = statements[0]
    if not isinstance(first, Group) or first.type != ROOT:
        raise LibertyError(f"{source}:{first.line}:{first.column}: the input must hold one library group, "
                           f"found {first.type if isinstance(first, Group) else first.name} first")
    if len(statements) > 1:
        extra = statements[1]
        raise LibertyError(f"{source}:{extra.line}:{extra.column}: a statement follows the library group")
    first.source = source
    first.notice = _notice(text)
    conformance.require(first)
    return first


def _notice(text):
    """The comments before the library group, each as written."""
    _, _, gap, _ = _patterns()
    return tuple(_comment().findall(text, 0, gap.match(text).end()))


@functools.cache
def _comment():
    return re.compile(_parser().get_terminal("COMMENT").pattern.to_regexp())


def _refuse_binary(text, source):
    """Refuse TEXT at its first NUL, or at a byte before it that is not text outside comments and strings."""
    nul = text.find("\0")
    if nul < 0:
        return
    end = TEXT.match(text, 0, nul).end()
    position = end if end < nul and NOT_TEXT.match(text, end) else nul
    line = text.count("\n", 0, position) + 1
    column = position - text.rfind("\n", 0, position)
    raise LibertyError(f"{source}:{line}:{column}: {_not_text(text[position])}")


def _not_text(char):
    """The reason that refuses CHAR, a control character or a byte that is not UTF-8 kept as a surrogate."""
    code = ord(char)
    return f"not Liberty text: byte 0x{code - 0xDC00 if code >= 0xDC80 else code:02x}"


def _read(text, source):
    """The top-level statements of TEXT."""
    statement, value, gap, _ = _patterns()
    match = statement.match
    split = value.findall
    top = []
    current = top
    open_groups = []
    position = 0
    line = 1
    counted = 0
    try:
        while True:
            found = match(text, position)
            if found is None:
                start = gap.match(text, position).end()
                raise LibertyError(_diagnose(text, source, start, bool(open_groups)))
            name, values, end, simple, close, finished = found.groups()
            if finished is not None:
                break
            start = found.start(1 if name is not None else 5)
            line += text.count("\n", counted, start)
            counted = start
            column = start - text.rfind("\n", 0, start)
            if name is None:
                if not open_groups:
                    raise LibertyError(_diagnose(text, source, start, False))
                current = open_groups.pop()
            elif simple is not None:
                current.append(_simple(name, simple, line, column))
            else:
                texts = split(values) if values is not None else []
                if end == "{":
                    group = Group(name, texts, (), line, column)
                    current.append(group)
                    open_groups.append(current)
                    current = group.statements
                else:
                    current.append(_complex(name, texts, line, column))
            position = found.end()
    except _Misread as error:
        line, column = error.place(text)
        raise LibertyError(f"{source}:{line}:{column}: {error.message}") from None
    if open_groups:
        line, column = _end(text)
        message = f"{source}:{line}:{column}: unexpected end of input, expected {_expected(['RBRACE', 'NAME'])}"
        hint = _unclosed(text)
        raise LibertyError(f"{message}; {hint}" if hint else message)
    return top


def _diagnose(text, source, start, inside):
    """The grammar parser's message for the statement at START, where the reader stopped.

    INSIDE says whether the statement lies in a group. The parser then reads a group body,
    which ends at the brace that closes the group.
    """
    base_line = text.count("\n", 0, start) + 1
    base_column = start - text.rfind("\n", 0, start)
    fragment = text[start:]
    try:
        _parser().parse(fragment, start="body" if inside else "start")
    except UnexpectedInput as error:
        if _at_end(error):
            return _message(error, text, source)
        if not _closes_body(error):
            if inside and isinstance(error, UnexpectedToken) and "NAME" in error.expected:
                # where a statement may start, the enclosing group may close
                error.expected = (set(error.expected) - {"$END"}) | {"RBRACE"}
            line, column, reason = _reason(error, fragment)
            line, column = _shift(line, column, base_line, base_column)
            return f"{source}:{line}:{column}: {reason}"
    except _Misread as error:
        line, column = _shift(*error.place(fragment), base_line, base_column)
        return f"{source}:{line}:{column}: {error.message}"
    # the grammar reads what the reader refused
    return f"{source}:{base_line}:{base_column}: cannot read the statement here"


def _at_end(error):
    return isinstance(error, UnexpectedEOF) or (isinstance(error, UnexpectedToken) and error.token.type == "$END")


def _closes_body(error):
    return isinstance(error, UnexpectedToken) and error.token.type == "RBRACE" and "$END" in error.expected


def _shift(line, column, base_line, base_column):
    if line == 1:
        return base_line, base_column + column - 1
    return base_line + line - 1, column


def _end(text):
    lines = text.split("\n")
    return len(lines), len(lines[-1]) + 1


def _expected(names):
    shown = sorted(SYMBOLS.get(name, name) for name in names)
    return " or ".join(shown)


def _message(error, text, source):
    line, column, reason = _reason(error, text)
    return f"{source}:{line}:{column}: {reason}"


def _reason(error, text):
    """Line, column and reason of a parse ERROR in TEXT."""
    if isinstance(error, UnexpectedCharacters):
        char = text[error.pos_in_stream] if error.pos_in_stream < len(text) else ""
        if char == '"':
            return error.line, error.column, "unterminated string"
        if text.startswith("/*", error.pos_in_stream):
            return error.line, error.column, "unterminated comment"
        if NOT_TEXT.match(char):
            return error.line, error.column, _not_text(char)
        return error.line, error.column, f"unexpected character {char!r}"
    if isinstance(error, UnexpectedToken) and error.token.type != "$END":
        token = error.token
        return token.line, token.column, f"unexpected {str(token)!r}, expected {_expected(error.expected)}"
    line, column = _end(text)
    reason = f"unexpected end of input, expected {_expected(getattr(error, 'expected', ()))}"
    hint = _unclosed(text)
    return line, column, f"{reason}; {hint}" if hint else reason


def _unclosed(text):
    """Where a closing brace is missing: the first group that opens inside an open group of
    its own type, where the brace is missing between the two, else the innermost open group
    and the first group closed at another indentation, tabs counted as eight columns."""
    stack = []
    misplaced = None
    opening = _patterns()[3]
    counted = 0
    line = 1
    for found in BRACES.finditer(text):
        char = found.group()
        position = found.start()
        if char == "{":
            line += text.count("\n", counted, position)
            counted = position
            header = opening.search(text, text.rfind("\n", 0, position) + 1, position + 1)
            kind = header.group(1) if header else "?"
            same = [entry for entry in stack if entry[0] == kind]
            if same:
                return (f"a {kind} group opens at line {line} inside the {kind} group opened at line "
                        f"{same[-1][1]}, so a closing brace is missing between the two lines")
            stack.append((kind, line, _indent(text, position)))
        elif char == "}" and stack:
            kind, opened, indent = stack.pop()
            if misplaced is None and indent != _indent(text, position):
                misplaced = f"; the first group closed at another indentation is the {kind} group opened at line {opened}"
    if stack:
        kind, opened, _ = stack[-1]
        return f"the {kind} group opened at line {opened} is not closed{misplaced or ''}"
    return ""


def _indent(text, position):
    start = text.rfind("\n", 0, position) + 1
    line = text[start:position].expandtabs(8)
    return len(line) - len(line.lstrip(" "))
