# ------------------------------------------------------------------
# boolean.py    Liberty boolean functions, parsed and evaluated
# ------------------------------------------------------------------
"""Parses Liberty function strings and evaluates them on pin values."""

import itertools
import re

TOKEN    = re.compile(r"\s+|[A-Za-z_][A-Za-z0-9_]*|[0-9][A-Za-z0-9_]*|.")
NAME     = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
OPERAND  = re.compile(r"^([A-Za-z_(!]|[01]$)")


class FunctionError(ValueError):
    pass


class Function:
    """A Liberty function such as "(D&RETN)|(IQ&!RETN)".

    Precedence runs as in Liberty: ' and ! first, then ^, then & (also *
    or a space), then | (also +). The tree is (name, X), (const, 0 or 1),
    (not, a) or (and|or|xor, a, b).
    """

    def __init__(self, text):
        self.text = text
        self.tokens = [token for token in TOKEN.findall(text or "") if not token.isspace()]
        if not self.tokens:
            raise FunctionError("is empty")
        for token in self.tokens:
            if token.isdigit() and token not in ("0", "1"):
                raise FunctionError(f"{text!r}: the constant {token} is not 0 or 1")
            if not (token[0].isalnum() or token[0] == "_" or token in "!'&*|+^()"):
                raise FunctionError(f"{text!r}: unknown operator {token!r}")
        self.position = 0
        self.tree = self._either()
        if self.position < len(self.tokens):
            raise FunctionError(f"{text!r}: unexpected {self.tokens[self.position]!r}")
        self.names = sorted(self._names(self.tree))

    # ---- parser ----------------------------------------------------
    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else ""

    def _take(self):
        self.position += 1
        return self.tokens[self.position - 1]

    def _atom(self):
        token = self._take() if self._peek() else ""
        if token == "!":
            return ("not", self._atom())
        if token == "(":
            tree = self._either()
            if self._peek() != ")":
                raise FunctionError(f"{self.text!r}: a ( is never closed")
            self._take()
        elif token in ("0", "1"):
            tree = ("const", int(token))
        elif token and NAME.match(token):
            tree = ("name", token)
        else:
            raise FunctionError(f"{self.text!r}: expected a pin, 0, 1, ! or (, "
                                f"found {token or 'the end'!r}")
        while self._peek() == "'":
            self._take()
            tree = ("not", tree)
        return tree

    def _unequal(self):
        tree = self._atom()
        while self._peek() == "^":
            self._take()
            tree = ("xor", tree, self._atom())
        return tree

    def _both(self):
        tree = self._unequal()
        while self._peek() in ("&", "*") or OPERAND.match(self._peek()):
            if self._peek() in ("&", "*"):
                self._take()
            tree = ("and", tree, self._unequal())
        return tree

    def _either(self):
        tree = self._both()
        while self._peek() in ("|", "+"):
            self._take()
            tree = ("or", tree, self._both())
        return tree

    def _names(self, node):
        if node[0] == "name":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    # ---- evaluation ------------------------------------------------
    def __call__(self, values):
        return self._evaluate(self.tree, values)

    def _evaluate(self, node, values):
        kind = node[0]
        if kind == "name":
            if node[1] not in values:
                raise FunctionError(f"'{self.text}': no value for {node[1]}")
            return int(bool(values[node[1]]))
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self._evaluate(node[1], values)
        left = self._evaluate(node[1], values)
        right = self._evaluate(node[2], values)
        if kind == "and":
            return left & right
        if kind == "or":
            return left | right
        return left ^ right


def assignments(names):
    """Every assignment of 0 and 1 to the names, in counting order."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))
