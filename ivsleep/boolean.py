# ------------------------------------------------------------------
# boolean.py    Liberty boolean functions, parsed and evaluated
# ------------------------------------------------------------------
"""Parses Liberty function strings and evaluates them on pin values."""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


class Function:
    """A Liberty function such as "(D&RETN)|(IQ&!RETN)"."""

    def __init__(self, text):
        self.text = text
        self.tokens = self._tokenise(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise FunctionError(f"'{text}': unexpected '{self.tokens[self.position][1]}'")
        self.names = sorted(self._names(self.tree))

    # ---- parser ----------------------------------------------------
    @staticmethod
    def _tokenise(text):
        tokens = []
        for name, constant, other in TOKEN.findall(text.strip()):
            if name:
                tokens.append(("name", name))
            elif constant:
                tokens.append(("const", int(constant)))
            elif other in "!&|^()'*+":
                tokens.append(("op", other))
            elif other.strip():
                raise FunctionError(f"'{text}': unknown operator '{other}'")
        if not tokens:
            raise FunctionError("empty function")
        return tokens

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self._take()
            elif kind not in ("name", "const") and (kind, value) not in (("op", "!"), ("op", "(")):
                return node
            node = ("and", node, self._not())

    def _not(self):
        if self._peek() == ("op", "!"):
            self._take()
            return ("not", self._not())
        node = self._atom()
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        kind, value = self._take()
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                raise FunctionError(f"'{self.text}': unbalanced parenthesis")
            return node
        raise FunctionError(f"'{self.text}': expected a name, found '{value}'")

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
