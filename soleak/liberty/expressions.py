"""Boolean expressions of Liberty: function, when, next_state, clear, preset, enable, data_in.

Operators from tightest to loosest: postfix ' and prefix ! (not), ^ (xor),
& and * (and), | and + (or). Binary operators group from the left. Two
operands side by side without an operator are Liberty's space for and, which
binds as & does and prints as &.
"""

import re
from dataclasses import dataclass

from soleak.liberty.model import LibertyError

# OpenSTA's expression lexer takes blanks and tabs between tokens, and no other space
BLANKS = " \t"
TOKEN = re.compile(r"[ \t]*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*(?:\[\d+\])?)|(?P<const>[01])(?![0-9A-Za-z_])|(?P<op>[!'&*|+^()]))")
BINARY = {"&": "and", "*": "and", "|": "or", "+": "or", "^": "xor"}
PRECEDENCE = {"or": 1, "and": 2, "xor": 3}
SYMBOL = {"or": "|", "and": "&", "xor": "^"}
CLEAR_PRESET = {"L": False, "H": True}


class ExpressionError(LibertyError):
    pass


class Expr:
    def names(self):
        found = set()
        self._names(found)
        return found

    def evaluate(self, assignment):
        raise NotImplementedError


@dataclass(frozen=True)
class Const(Expr):
    value: bool

    def evaluate(self, assignment):
        return self.value

    def _names(self, found):
        pass

    def __str__(self):
        return "1" if self.value else "0"


@dataclass(frozen=True)
class Name(Expr):
    name: str

    def evaluate(self, assignment):
        if self.name not in assignment:
            raise ExpressionError(f"no value for {self.name} in the assignment")
        return bool(assignment[self.name])

    def _names(self, found):
        found.add(self.name)

    def __str__(self):
        return self.name


@dataclass(frozen=True)
class Not(Expr):
    operand: Expr

    def evaluate(self, assignment):
        return not self.operand.evaluate(assignment)

    def _names(self, found):
        self.operand._names(found)

    def __str__(self):
        if isinstance(self.operand, Binary):
            return f"!({self.operand})"
        return f"!{self.operand}"


@dataclass(frozen=True)
class Binary(Expr):
    operator: str
    left: Expr
    right: Expr

    def evaluate(self, assignment):
        left = self.left.evaluate(assignment)
        right = self.right.evaluate(assignment)
        if self.operator == "and":
            return left and right
        if self.operator == "or":
            return left or right
        return left != right

    def _names(self, found):
        self.left._names(found)
        self.right._names(found)

    def __str__(self):
        rank = PRECEDENCE[self.operator]
        left = str(self.left)
        if isinstance(self.left, Binary) and PRECEDENCE[self.left.operator] < rank:
            left = f"({left})"
        right = str(self.right)
        # binary operators group from the left, so an equal operator on the right needs parentheses
        if isinstance(self.right, Binary) and PRECEDENCE[self.right.operator] <= rank:
            right = f"({right})"
        return f"{left}{SYMBOL[self.operator]}{right}"


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = []
        position = 0
        while True:
            while position < len(text) and text[position] in BLANKS:
                position += 1
            if position == len(text):
                break
            match = TOKEN.match(text, position)
            if not match:
                self.fail(position, f"unexpected character {text[position]!r}")
            kind = match.lastgroup
            self.tokens.append((kind, match.group(kind), match.start(kind)))
            position = match.end()
        self.index = 0

    def fail(self, position, reason):
        raise ExpressionError(f"expression {self.text!r}, column {position + 1}: {reason}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None, len(self.text))

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def parse(self):
        if not self.tokens:
            self.fail(0, "empty expression")
        expr = self.binary(1)
        kind, text, position = self.peek()
        if kind is not None:
            self.fail(position, f"unexpected {text!r}")
        return expr

    def binary(self, rank):
        if rank > 3:
            return self.unary()
        left = self.binary(rank + 1)
        while True:
            kind, text, position = self.peek()
            if kind == "op" and text in BINARY and PRECEDENCE[BINARY[text]] == rank:
                self.take()
                operator = BINARY[text]
            elif rank == PRECEDENCE["and"] and (kind in ("name", "const") or text in ("!", "(")):
                # an operand right after an operand is and
                operator = "and"
            else:
                return left
            left = Binary(operator, left, self.binary(rank + 1))

    def unary(self):
        kind, text, position = self.take()
        if kind is None:
            self.fail(position, "expression ends where an operand is expected")
        if text == "!":
            expr = Not(self.unary())
        elif text == "(":
            expr = self.binary(1)
            kind, closing, where = self.take()
            if closing != ")":
                self.fail(where, "missing ')'")
        elif kind == "name":
            expr = Name(text)
        elif kind == "const":
            expr = Const(text == "1")
        else:
            self.fail(position, f"unexpected {text!r} where an operand is expected")
        while self.peek()[1] == "'":
            self.take()
            expr = Not(expr)
        return expr


def parse_expression(text):
    """The expression tree of TEXT (quotes allowed around it)."""
    if not isinstance(text, str):
        raise ExpressionError(f"expression {text!r} is not text")
    stripped = text.strip(BLANKS)
    if len(stripped) >= 2 and stripped[0] == stripped[-1] == '"':
        stripped = stripped[1:-1]
    return _Parser(stripped).parse()


def clear_preset_value(text):
    """The level of a clear_preset_var (L or H); N, T and X hold no fixed level and are refused."""
    value = text.strip().strip('"')
    if value not in CLEAR_PRESET:
        raise ExpressionError(f"clear_preset_var {text!r} is not L or H")
    return CLEAR_PRESET[value]
