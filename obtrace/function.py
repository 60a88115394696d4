"""Liberty boolean functions (the `function` and `when` attributes): parse, evaluate, write as
Verilog.

Grammar, per the Liberty reference: `!x` and postfix `x'` invert; `^` is XOR; `&`, `*` and
juxtaposition are AND; `|` and `+` are OR; constants 0 and 1; parentheses. Precedence, high to
low: inversion, XOR, AND, OR; operators of one level group left to right.
"""
from __future__ import annotations

import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])|(\S))")


OPERATORS = {"and": "&", "or": "|", "xor": "^"}          # as written in Verilog


class FunctionError(ValueError):
    """A Liberty function that can't be read, or a value missing to evaluate it."""


def _tokens(text: str) -> list[tuple[str, str]]:
    out, pos = [], 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            break
        pos = m.end()
        if m.group(1):
            out.append(("id", m.group(1)))
        elif m.group(2):
            out.append(("const", m.group(2)))
        elif m.group(3):
            if m.group(3) not in "!'&*^|+()":
                raise FunctionError(f"Liberty function {text!r}: character {m.group(3)!r} not understood")
            out.append(("op", m.group(3)))
    if text[pos:].strip():
        raise FunctionError(f"Liberty function {text!r}: can't read from {text[pos:]!r}")
    return out


class Function:
    """A parsed Liberty function; call it with a dict of pin values (0/1)."""

    def __init__(self, text: str):
        self.text = text
        self._toks = _tokens(text)
        self._pos = 0
        if not self._toks:
            raise FunctionError(f"empty Liberty function {text!r}")
        self.tree = self._or()
        if self._pos != len(self._toks):
            raise FunctionError(f"Liberty function {text!r}: unexpected {self._toks[self._pos][1]!r}")
        self.inputs = sorted({t[1] for t in self._toks if t[0] == "id"})

    # -- parsing, lowest precedence first ---------------------------------------------------------
    def _peek(self) -> tuple[str, str]:
        return self._toks[self._pos] if self._pos < len(self._toks) else ("end", "")

    def _take(self) -> tuple[str, str]:
        tok = self._peek()
        if tok[0] == "end":
            raise FunctionError(f"Liberty function {self.text!r} ends early")
        self._pos += 1
        return tok

    def _or(self):
        node = self._and()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            tok = self._peek()
            if tok in (("op", "&"), ("op", "*")):
                self._take()
            elif not (tok[0] in ("id", "const") or tok in (("op", "!"), ("op", "("))):
                break                                   # juxtaposition only before an operand
            node = ("and", node, self._xor())
        return node

    def _xor(self):
        node = self._unary()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._unary())
        return node

    def _unary(self):
        if self._peek() == ("op", "!"):
            self._take()
            return ("not", self._unary())
        kind, tok = self._take()
        if (kind, tok) == ("op", "("):
            node = ("paren", self._or())
            if self._take() != ("op", ")"):
                raise FunctionError(f"Liberty function {self.text!r}: unbalanced parentheses")
        elif kind == "const":
            node = ("const", int(tok))
        elif kind == "id":
            node = ("var", tok)
        else:
            raise FunctionError(f"Liberty function {self.text!r}: unexpected {tok!r}")
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    # -- use ----------------------------------------------------------------------------------------
    def __call__(self, values: dict[str, int]) -> int:
        def ev(node):
            op = node[0]
            if op == "const":
                return node[1]
            if op == "var":
                if node[1] not in values:
                    raise FunctionError(f"Liberty function {self.text!r}: no value for {node[1]}")
                return int(values[node[1]])
            if op == "not":
                return 1 - ev(node[1])
            if op == "paren":
                return ev(node[1])
            a, b = ev(node[1]), ev(node[2])
            return {"and": a & b, "or": a | b, "xor": a ^ b}[op]

        return ev(self.tree)

    def verilog(self, names: dict[str, str] | None = None) -> str:
        """The function as a fully parenthesised Verilog expression; names renames its pins (a pin
        not in names keeps its own name)."""
        names = names or {}

        def vl(node):
            op = node[0]
            if op == "const":
                return f"1'b{node[1]}"
            if op == "var":
                return names.get(node[1], node[1])
            if op == "not":
                return f"(~{vl(node[1])})"
            if op == "paren":
                return f"({vl(node[1])})"
            return f"({vl(node[1])} {OPERATORS[op]} {vl(node[2])})"

        return vl(self.tree)
