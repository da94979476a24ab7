"""Liberty function and when expressions, evaluated in three values (0, 1, unknown)."""

from __future__ import annotations

import re
from collections.abc import Mapping
from dataclasses import dataclass
from functools import lru_cache

from basalt_arrival.errors import TimingError

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])\b|(\S))")


@dataclass(frozen=True)
class Expression:
    operator: str
    operands: tuple = ()
    name: str | None = None

    def pins(self) -> frozenset[str]:
        if self.operator == "pin":
            return frozenset({self.name})
        names: frozenset[str] = frozenset()
        for operand in self.operands:
            names |= operand.pins()
        return names

    def evaluate(self, values: Mapping[str, int | None]) -> int | None:
        operator = self.operator
        if operator == "const":
            return int(self.name)
        if operator == "pin":
            return values.get(self.name)
        results = [operand.evaluate(values) for operand in self.operands]
        if operator == "not":
            return None if results[0] is None else 1 - results[0]
        if operator == "and":
            if 0 in results:
                return 0
            return None if None in results else 1
        if operator == "or":
            if 1 in results:
                return 1
            return None if None in results else 0
        if operator == "xor":
            if None in results:
                return None
            return results[0] ^ results[1]
        raise TimingError(f"unknown operator {operator}")


class _Parser:
    # precedence: inversion, then xor, then and, then or
    def __init__(self, text: str):
        self.text = text
        self.tokens = []
        position = 0
        stripped = text.strip()
        while position < len(stripped):
            match = _TOKEN.match(stripped, position)
            if match is None or match.end() == position:
                break
            name, constant, symbol = match.groups()
            if name is not None:
                self.tokens.append(("pin", name))
            elif constant is not None:
                self.tokens.append(("const", constant))
            else:
                self.tokens.append(("symbol", symbol))
            position = match.end()
        self.position = 0

    def fail(self, message: str) -> TimingError:
        return TimingError(f"function {self.text!r}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self) -> Expression:
        if not self.tokens:
            raise self.fail("is empty")
        expression = self.parse_or()
        if self.peek() is not None:
            raise self.fail(f"unexpected {self.peek()[1]!r}")
        return expression

    def parse_or(self) -> Expression:
        operands = [self.parse_and()]
        while self.peek() in (("symbol", "|"), ("symbol", "+")):
            self.take()
            operands.append(self.parse_and())
        return operands[0] if len(operands) == 1 else Expression("or", tuple(operands))

    def parse_and(self) -> Expression:
        operands = [self.parse_xor()]
        while True:
            token = self.peek()
            if token in (("symbol", "&"), ("symbol", "*")):
                self.take()
                operands.append(self.parse_xor())
            elif token is not None and (token[0] in ("pin", "const") or token in (("symbol", "("), ("symbol", "!"))):
                # juxtaposition is and
                operands.append(self.parse_xor())
            else:
                break
        return operands[0] if len(operands) == 1 else Expression("and", tuple(operands))

    def parse_xor(self) -> Expression:
        expression = self.parse_not()
        while self.peek() == ("symbol", "^"):
            self.take()
            expression = Expression("xor", (expression, self.parse_not()))
        return expression

    def parse_not(self) -> Expression:
        if self.peek() == ("symbol", "!"):
            self.take()
            return Expression("not", (self.parse_not(),))
        expression = self.parse_atom()
        while self.peek() == ("symbol", "'"):
            self.take()
            expression = Expression("not", (expression,))
        return expression

    def parse_atom(self) -> Expression:
        token = self.take()
        if token is None:
            raise self.fail("ends early")
        kind, value = token
        if kind == "pin":
            return Expression("pin", name=value)
        if kind == "const":
            return Expression("const", name=value)
        if token == ("symbol", "("):
            expression = self.parse_or()
            if self.take() != ("symbol", ")"):
                raise self.fail("has an unclosed parenthesis")
            return expression
        raise self.fail(f"unexpected {value!r}")


@lru_cache(maxsize=None)
def parse_function(text: str) -> Expression:
    return _Parser(text).parse()
