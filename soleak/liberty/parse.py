"""Reading Liberty text into the model."""

import functools
from pathlib import Path

from lark import Lark, Transformer
from lark.exceptions import UnexpectedCharacters, UnexpectedEOF, UnexpectedInput, UnexpectedToken

from soleak.liberty.model import Attribute, ComplexAttribute, Define, Group, LibertyError, ROOT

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
    "WORD": "a value",
    "$END": "the end of the input",
}


class _Builder(Transformer):
    """Builds the model while the parser reduces, so no parse tree is kept."""

    def start(self, children):
        return children

    def values(self, children):
        return children

    def group(self, children):
        name, values, *statements = children
        return Group(str(name), [str(v) for v in values or ()], statements, name.line, name.column)

    def simple(self, children):
        name, value = children
        return Attribute(str(name), str(value), None, name.line, name.column)

    def complex(self, children):
        name, values = children
        texts = [str(v) for v in values or ()]
        if name == "define":
            return Define(texts, name.line, name.column)
        return ComplexAttribute(str(name), texts, None, name.line, name.column)


@functools.cache
def _parser():
    if not GRAMMAR.is_file():
        raise LibertyError(f"Liberty grammar missing: {GRAMMAR}")
    return Lark(GRAMMAR.read_text(), parser="lalr", lexer="contextual", transformer=_Builder(),
                maybe_placeholders=True)


def parse_file(path):
    """The library group of the Liberty file at PATH."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read: {error}") from error
    return parse_text(text, str(path))


def parse_text(text, source="<text>"):
    """The library group of Liberty TEXT; SOURCE names it in error messages."""
    try:
        statements = _parser().parse(text)
    except UnexpectedInput as error:
        raise LibertyError(_message(error, text, source)) from None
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
    return first


def _end(text):
    lines = text.split("\n")
    return len(lines), len(lines[-1]) + 1


def _expected(names):
    shown = sorted(SYMBOLS.get(name, name) for name in names)
    return " or ".join(shown)


def _message(error, text, source):
    if isinstance(error, UnexpectedCharacters):
        where = f"{source}:{error.line}:{error.column}"
        char = text[error.pos_in_stream] if error.pos_in_stream < len(text) else ""
        if char == '"':
            return f"{where}: unterminated string"
        if text.startswith("/*", error.pos_in_stream):
            return f"{where}: unterminated comment"
        return f"{where}: unexpected character {char!r}"
    if isinstance(error, UnexpectedToken) and error.token.type != "$END":
        token = error.token
        return f"{source}:{token.line}:{token.column}: unexpected {str(token)!r}, expected {_expected(error.expected)}"
    if isinstance(error, (UnexpectedToken, UnexpectedEOF)):
        line, column = _end(text)
        message = f"{source}:{line}:{column}: unexpected end of input, expected {_expected(error.expected)}"
        hint = _unclosed(text)
        return f"{message}; {hint}" if hint else message
    return f"{source}: {error}"


def _unclosed(text):
    """Where a closing brace is likely missing: the first group closed at another indentation."""
    stack = []
    position = 0
    length = len(text)
    while position < length:
        char = text[position]
        if char == '"':
            end = text.find('"', position + 1)
            while end > 0 and text[end - 1] == "\\":
                end = text.find('"', end + 1)
            position = length if end < 0 else end + 1
            continue
        if text.startswith("/*", position):
            end = text.find("*/", position + 2)
            position = length if end < 0 else end + 2
            continue
        if char == "{":
            stack.append(position)
        elif char == "}" and stack:
            opened = stack.pop()
            if _indent(text, opened) != _indent(text, position):
                return f"the group opened at line {text.count(chr(10), 0, opened) + 1} is closed at another indentation"
        position += 1
    if stack:
        return f"the group opened at line {text.count(chr(10), 0, stack[-1]) + 1} is not closed"
    return ""


def _indent(text, position):
    start = text.rfind("\n", 0, position) + 1
    line = text[start:position]
    return len(line) - len(line.lstrip(" \t"))
