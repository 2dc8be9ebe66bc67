"""The Liberty tree: groups, attributes, define statements, paths and differences."""

import hashlib
import math
import re
from dataclasses import dataclass
from difflib import SequenceMatcher

from soleak import SoleakError

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
# OpenSTA splits a quoted number list at commas and blanks and skips empty items
LIST_SEPARATORS = re.compile("[ ,]+")

# unnamed groups are told apart by these attributes, in this order
LABELS = ("related_pin", "timing_type", "when")
# complex attributes that repeat in a group are told apart by their first value
KEYED_COMPLEX = ("voltage_map", "fanout_length", "wire_load_from_area")
ROOT = "library"
# the path of the comments before the library group, which no Liberty name can spell
NOTICE = "(notice)"
ACTIONS = ("remove", "add", "set")


class LibertyError(SoleakError):
    pass


def unquote(text):
    """TEXT without its quotes and without backslash-newline continuations."""
    if len(text) >= 2 and text[0] == '"' and text[-1] == '"':
        text = text[1:-1]
    if "\\" in text:
        text = CONTINUATION.sub("", text)
    return text


def parse_number(text):
    """The float that TEXT spells, or None."""
    if NUMBER.fullmatch(text):
        return float(text)
    return None


def rounded(x, digits):
    """X rounded to DIGITS significant digits."""
    x = float(x)
    if not math.isfinite(x):
        raise LibertyError(f"non-finite number {x} cannot enter a library")
    x = float(f"{x:.{digits}g}")
    return 0.0 if x == 0 else x


def digits_text(x, digits):
    """The text of X, a number of at most DIGITS significant digits; it reads back to X exactly."""
    return f"{x:.{digits}g}"


def round5(x):
    """X rounded to five significant digits, the precision the project writes."""
    return rounded(x, 5)


def number_text(x):
    """The text of round5(X); reading the text back gives round5(X) exactly."""
    return digits_text(round5(x), 5)


class Attribute:
    """A simple attribute `name : text ;`.

    number is the float the text means. It is read from the text unless the
    project gave it, in which case the writer checks that the text reads back
    to it.
    """

    __slots__ = ("name", "text", "given", "line", "column")

    def __init__(self, name, text, number=None, line=None, column=None):
        self.name = name
        self.text = text
        self.given = None if number is None else float(number)
        self.line = line
        self.column = column

    @classmethod
    def of_number(cls, name, x):
        x = round5(x)
        return cls(name, number_text(x), x)

    @property
    def value(self):
        return unquote(self.text)

    @property
    def number(self):
        if self.given is not None:
            return self.given
        return parse_number(self.value)

    def mismatch(self):
        """The given number where the text does not read back to it, else None."""
        if self.given is None or parse_number(self.value) == self.given:
            return None
        return self.given

    def key(self):
        return ("attribute", self.name, self.text, self.mismatch())

    def clone(self):
        return Attribute(self.name, self.text, self.given, self.line, self.column)

    def __eq__(self, other):
        return isinstance(other, Attribute) and self.key() == other.key()

    __hash__ = None

    def __repr__(self):
        return f"Attribute({self.name!r}, {self.text!r})"


class ComplexAttribute:
    """A complex attribute `name (text, text, ...) ;`."""

    __slots__ = ("name", "texts", "given", "line", "column")

    def __init__(self, name, texts, numbers=None, line=None, column=None):
        self.name = name
        self.texts = list(texts)
        self.given = None if numbers is None else [float(x) for x in numbers]
        self.line = line
        self.column = column

    @property
    def values(self):
        return [unquote(text) for text in self.texts]

    def _read_numbers(self):
        numbers = []
        for value in self.values:
            for item in value.split(","):
                number = parse_number(item.strip())
                if number is None:
                    return None
                numbers.append(number)
        return numbers

    @property
    def numbers(self):
        """Every comma-separated item of every value as a float."""
        if self.given is not None:
            return list(self.given)
        numbers = self._read_numbers()
        if numbers is None:
            raise LibertyError(f"{self.name} ({', '.join(self.texts)}): not a list of numbers")
        return numbers

    def mismatch(self):
        if self.given is None or self._read_numbers() == self.given:
            return None
        return tuple(self.given)

    def key(self):
        return ("complex", self.name, tuple(self.texts), self.mismatch())

    def clone(self):
        given = None if self.given is None else list(self.given)
        return ComplexAttribute(self.name, self.texts, given, self.line, self.column)

    def __eq__(self, other):
        return isinstance(other, ComplexAttribute) and self.key() == other.key()

    __hash__ = None

    def __repr__(self):
        return f"ComplexAttribute({self.name!r}, {self.texts!r})"


class Define(ComplexAttribute):
    """A define statement `define (attribute, group, type) ;`."""

    __slots__ = ()

    def __init__(self, texts, line=None, column=None):
        super().__init__("define", texts, None, line, column)

    def key(self):
        return ("define", tuple(self.texts))

    def clone(self):
        return Define(self.texts, self.line, self.column)

    def __repr__(self):
        return f"Define({self.texts!r})"


class Group:
    """A group `type (names) { statements }`; names keep their source text.

    notice holds the comments that stand before a library group in its source,
    each exactly as written, such as a licence notice.
    """

    __slots__ = ("type", "names", "statements", "line", "column", "source", "notice")

    def __init__(self, type, names=(), statements=(), line=None, column=None, source=None, notice=()):
        self.type = type
        self.names = list(names)
        self.statements = list(statements)
        self.line = line
        self.column = column
        self.source = source
        self.notice = tuple(notice)

    @property
    def name(self):
        """The first name without quotes, or None for an unnamed group."""
        return unquote(self.names[0]) if self.names else None

    def clone(self):
        return Group(self.type, self.names, [s.clone() for s in self.statements],
                     self.line, self.column, self.source, self.notice)

    def __eq__(self, other):
        return isinstance(other, Group) and not differences(self, other)

    __hash__ = None

    def __repr__(self):
        return f"Group({self.type!r}, {self.names!r}, <{len(self.statements)} statements>)"

    def label(self):
        return f"{self.type} ({', '.join(self.names)})"

    # children

    def groups(self, type=None):
        return [s for s in self.statements if isinstance(s, Group) and (type is None or s.type == type)]

    def group(self, type, name=None):
        """The one child group of TYPE called NAME; an error when there is none or more."""
        found = [g for g in self.groups(type) if _named(g, name)]
        if len(found) != 1:
            wanted = type if name is None else f"{type} ({name})"
            count = "no" if not found else f"{len(found)}"
            raise LibertyError(f"{self.label()}: {count} groups {wanted}, expected one")
        return found[0]

    def attributes(self, name):
        return [s for s in self.statements if isinstance(s, (Attribute, ComplexAttribute)) and s.name == name]

    def attribute(self, name):
        """The attribute NAME (simple or complex), None when absent, an error when repeated."""
        found = self.attributes(name)
        if len(found) > 1:
            raise LibertyError(f"{self.label()}: attribute {name} appears {len(found)} times")
        return found[0] if found else None

    def get(self, name):
        """The value of the simple attribute NAME without quotes, or None."""
        found = self.attribute(name)
        if found is None:
            return None
        if not isinstance(found, Attribute):
            raise LibertyError(f"{self.label()}: {name} is a complex attribute")
        return found.value

    def set(self, name, text, number=None):
        """Set the simple attribute NAME to TEXT in place, or add it after the last attribute."""
        found = self.attribute(name)
        if found is not None and not isinstance(found, Attribute):
            raise LibertyError(f"{self.label()}: {name} is a complex attribute")
        if found is not None:
            found.text = text
            found.given = None if number is None else float(number)
            return found
        attribute = Attribute(name, text, number)
        self.add(attribute)
        return attribute

    def add(self, statement, index=None):
        """Insert STATEMENT at INDEX; by default attributes go after the last attribute, groups at the end."""
        if index is None:
            if isinstance(statement, Group):
                index = len(self.statements)
            else:
                index = 0
                for position, existing in enumerate(self.statements):
                    if not isinstance(existing, Group):
                        index = position + 1
        self.statements.insert(index, statement)
        return statement

    def remove(self, statement):
        for position, existing in enumerate(self.statements):
            if existing is statement:
                del self.statements[position]
                return
        raise LibertyError(f"{self.label()}: {statement!r} is not a statement of this group")

    # library, cell and pin views

    def cells(self):
        return self.groups("cell")

    def cell(self, name):
        return self.group("cell", name)

    def pins(self):
        return self.groups("pin")

    def pin(self, name):
        return self.group("pin", name)

    def timings(self):
        return self.groups("timing")

    # paths

    def walk(self, prefix=""):
        """Every statement below this group with its path, in document order."""
        for segment, statement in zip(segments(self.statements), self.statements):
            path = f"{prefix}/{segment}" if prefix else segment
            yield path, statement
            if isinstance(statement, Group):
                yield from statement.walk(path)

    def path(self, target):
        """The path of TARGET below this group."""
        for path, statement in self.walk():
            if statement is target:
                return path
        raise LibertyError(f"{self.label()}: {target!r} is not below this group")

    def find(self, path):
        """The statement at PATH below this group; ROOT or an empty path is the group itself."""
        if path in ("", ROOT):
            return self
        node = self
        done = []
        for part in path.split("/"):
            if not isinstance(node, Group):
                raise LibertyError(f"no path {path}: {'/'.join(done)} is not a group")
            found = [s for seg, s in zip(segments(node.statements), node.statements) if seg == part]
            if not found:
                raise LibertyError(f"no path {path}: nothing called {part} in {'/'.join(done) or ROOT}")
            node = found[0]
            done.append(part)
        return node


def _named(group, name):
    if name is None:
        return True
    values = [unquote(n) for n in group.names]
    return (values and values[0] == name) or ",".join(values) == name


def segment(statement):
    """The path segment of STATEMENT before siblings are told apart by position."""
    if isinstance(statement, Group):
        if any(isinstance(s, ComplexAttribute) and s.name == "values" for s in statement.statements):
            return statement.type
        if statement.names:
            return f"{statement.type}({','.join(unquote(n) for n in statement.names)})"
        labels = []
        for name in LABELS:
            for s in statement.statements:
                if isinstance(s, Attribute) and s.name == name:
                    labels.append(s.value)
                    break
        return f"{statement.type}({','.join(labels)})" if labels else statement.type
    if isinstance(statement, Define):
        return f"define({','.join(statement.values[:2])})"
    if isinstance(statement, ComplexAttribute) and statement.name in KEYED_COMPLEX and statement.texts:
        return f"{statement.name}({unquote(statement.texts[0])})"
    return statement.name


def segments(statements):
    """Path segments of sibling STATEMENTS; a repeated segment takes its position, as in pin(A)#2."""
    bases = [segment(s) for s in statements]
    counts = {}
    for base in bases:
        counts[base] = counts.get(base, 0) + 1
    seen = {}
    result = []
    for base in bases:
        if counts[base] == 1:
            result.append(base)
        else:
            seen[base] = seen.get(base, 0) + 1
            result.append(f"{base}#{seen[base]}")
    return result


def join(prefix, segment):
    return f"{prefix}/{segment}" if prefix else segment


@dataclass(frozen=True)
class Difference:
    path: str
    kind: str
    detail: str

    def __str__(self):
        return f"{self.path}: {self.detail}"


@dataclass(frozen=True)
class Edit:
    """A change that an operation declares: everything under PATH may differ from the source."""

    action: str
    path: str
    reason: str

    def __post_init__(self):
        if self.action not in ACTIONS:
            raise LibertyError(f"edit action {self.action!r} is not one of {', '.join(ACTIONS)}")
        if not self.path:
            raise LibertyError("an edit needs a path")
        if not self.reason:
            raise LibertyError(f"edit {self.action} {self.path} gives no reason")

    def covers(self, path):
        return path == self.path or path.startswith(self.path + "/")

    def __str__(self):
        return f"{self.action} {self.path}: {self.reason}"


def _describe(statement):
    if isinstance(statement, Group):
        return statement.label()
    if isinstance(statement, Attribute):
        return f"{statement.name} : {statement.text}"
    return f"{statement.name} ({', '.join(statement.texts)})"


class _Digests:
    """Content digests of statements, cached by identity for one comparison."""

    def __init__(self):
        self.cache = {}

    def __call__(self, statement):
        found = self.cache.get(id(statement))
        if found is not None:
            return found[1]
        digest = hashlib.blake2b(digest_size=16)
        if isinstance(statement, Group):
            digest.update(repr((statement.type, statement.names)).encode())
            for child in statement.statements:
                digest.update(self(child))
        else:
            digest.update(repr(statement.key()).encode())
        value = digest.digest()
        # the statement is kept so that its id is not reused during the comparison
        self.cache[id(statement)] = (statement, value)
        return value


def differences(old, new, prefix=ROOT):
    """Differences between two groups in document order: removed, added and changed paths.

    Children are aligned by content, so that a removed or added statement does
    not show as a change of its siblings. A removed statement takes its path in
    OLD, an added one its path in NEW.
    """
    found = []
    digest = _Digests()
    if prefix == ROOT:
        _notice(old.notice, new.notice, found)
    if old.type != new.type or old.names != new.names:
        found.append(Difference(prefix, "changed", f"{old.label()} became {new.label()}"))
    _children(old, new, "" if prefix == ROOT else prefix, found, digest)
    return found


def excerpt(comment):
    """The first words of COMMENT, to name it in a message."""
    words = " ".join(comment.split()).strip("/* ")
    return f"/* {words[:60]}{' ...' if len(words) > 60 else ''} */"


def holds_notice(notice, block):
    """Whether the comments of BLOCK, a source's notice, stand in NOTICE in a row and in their order."""
    notice, block = tuple(notice), tuple(block)
    size = len(block)
    return any(notice[start:start + size] == block for start in range(len(notice) - size + 1))


def _notice(old, new, found):
    """Differences of the comments before the library group."""
    removed = [Difference(NOTICE, "removed", f"comment {excerpt(c)} removed") for c in old if c not in new]
    added = [Difference(NOTICE, "added", f"comment {excerpt(c)} added") for c in new if c not in old]
    found += removed + added
    if old != new and not (removed or added):
        found.append(Difference(NOTICE, "changed", "the comments before the library group are repeated or "
                                                   "in another order"))


def _children(old, new, prefix, found, digest):
    old_segments = segments(old.statements)
    new_segments = segments(new.statements)
    old_keys = [(segment(s), digest(s)) for s in old.statements]
    new_keys = [(segment(s), digest(s)) for s in new.statements]
    matcher = SequenceMatcher(None, old_keys, new_keys, autojunk=False)
    for tag, i1, i2, j1, j2 in matcher.get_opcodes():
        if tag == "equal":
            continue
        free = list(range(j1, j2))
        for i in range(i1, i2):
            partner = next((j for j in free if new_keys[j][0] == old_keys[i][0]
                            and type(new.statements[j]) is type(old.statements[i])), None)
            path = join(prefix, old_segments[i])
            if partner is None:
                found.append(Difference(path, "removed", f"{_describe(old.statements[i])} removed"))
                continue
            free.remove(partner)
            _compare(old.statements[i], new.statements[partner], path, found, digest)
        for j in free:
            path = join(prefix, new_segments[j])
            found.append(Difference(path, "added", f"{_describe(new.statements[j])} added"))


def _compare(old, new, path, found, digest):
    if isinstance(old, Group):
        if old.names != new.names:
            found.append(Difference(path, "changed", f"{old.label()} became {new.label()}"))
        _children(old, new, path, found, digest)
        return
    if old.key() == new.key():
        return
    if isinstance(old, Attribute) and old.text == new.text:
        detail = f"{old.name} : {old.text} means {old.number!r} in one and {new.number!r} in the other"
    elif isinstance(old, ComplexAttribute) and old.texts == new.texts:
        detail = f"{old.name} ({', '.join(old.texts)}) means different numbers in the two"
    else:
        detail = f"{_describe(old)} became {_describe(new)}"
    found.append(Difference(path, "changed", detail))
