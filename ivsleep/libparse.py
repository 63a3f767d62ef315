# ------------------------------------------------------------------
# libparse.py    small reader of Liberty text
# ------------------------------------------------------------------
"""Reads Liberty groups and attributes into a tree of Group objects."""

import re
from pathlib import Path

PUNCTUATION = "(){}:;,"


class LibertyError(ValueError):
    pass


class Group:
    """One Liberty group: kind (args) { attrs and groups }."""

    def __init__(self, kind, args, line):
        self.kind   = kind
        self.args   = args
        self.line   = line
        self.attrs  = []
        self.groups = []

    @property
    def name(self):
        return self.args[0] if self.args else None

    def get(self, key, default=None):
        """First simple attribute named key."""
        for found, value in self.attrs:
            if found == key and isinstance(value, str):
                return value
        return default

    def complex(self, key):
        """Values of the first complex attribute named key, or None."""
        for found, value in self.attrs:
            if found == key and isinstance(value, tuple):
                return value
        return None

    def find(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def __repr__(self):
        return f"Group({self.kind!r}, {self.args!r}, line {self.line})"


# ---- tokens ------------------------------------------------------

def _line_ends(text, position):
    """Only blanks lie between position and the next newline."""
    while position < len(text) and text[position] in " \t\r":
        position += 1
    return position < len(text) and text[position] == "\n"


def _tokens(text, source):
    """(kind, text, line) triples; kind is 'word', 'string' or the punctuation mark."""
    tokens = []
    line = 1
    position = 0
    size = len(text)
    while position < size:
        char = text[position]

        if char == "\n":
            line += 1
            position += 1
        elif char.isspace():
            position += 1

        elif char == "\\":
            if not _line_ends(text, position + 1):
                raise LibertyError(f"{source}:{line}: a backslash not at the end of a line")
            position += 1

        elif text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise LibertyError(f"{source}:{line}: a comment is never closed")
            line += text.count("\n", position, end)
            position = end + 2

        elif char == '"':
            start = line
            pieces = []
            position += 1
            while True:
                if position >= size or text[position] == "\n":
                    raise LibertyError(f"{source}:{start}: a string is never closed")
                char = text[position]
                if char == '"':
                    position += 1
                    break
                if char == "\\" and _line_ends(text, position + 1):
                    # A continuation inside a string joins the two lines.
                    position = text.index("\n", position) + 1
                    line += 1
                    continue
                pieces.append(char)
                position += 1
            tokens.append(("string", "".join(pieces), start))

        elif char in PUNCTUATION:
            tokens.append((char, char, line))
            position += 1

        elif char == "/" and text.startswith("//", position):
            raise LibertyError(f"{source}:{line}: // comments are not Liberty")

        else:
            start = position
            while (position < size and not text[position].isspace()
                   and text[position] not in PUNCTUATION + '"\\'
                   and not text.startswith("/*", position)):
                position += 1
            tokens.append(("word", text[start:position], line))
    return tokens


# ---- statements --------------------------------------------------

class _Reader:
    def __init__(self, tokens, source):
        self.tokens   = tokens
        self.source   = source
        self.position = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.peek()[2]
        raise LibertyError(f"{self.source}:{line}: {message}")

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        last = self.tokens[-1][2] if self.tokens else 1
        return ("end", "end of file", last)

    def take(self, kind, what):
        token = self.peek()
        if token[0] != kind:
            self.fail(f"expected {what}, found {_shown(token)}")
        self.position += 1
        return token

    def arguments(self):
        self.take("(", "(")
        values = []
        if self.peek()[0] == ")":
            self.position += 1
            return values
        while True:
            token = self.peek()
            if token[0] not in ("word", "string"):
                self.fail(f"expected a value, found {_shown(token)}")
            self.position += 1
            values.append(token[1])
            token = self.peek()
            if token[0] == ")":
                self.position += 1
                return values
            if token[0] != ",":
                self.fail(f"expected , or ) between values, found {_shown(token)}")
            self.position += 1

    def statement(self, parent, open_groups=()):
        kind, key, line = self.take("word", "an attribute or group name")
        token = self.peek()

        if token[0] == ":":
            self.position += 1
            value = self.peek()
            if value[0] not in ("word", "string"):
                self.fail(f"attribute {key} has no value")
            self.position += 1
            if self.peek()[0] != ";":
                self.fail(f"missing ; after attribute {key}", value[2])
            self.position += 1
            parent.attrs.append((key, value[1]))
            return

        if token[0] != "(":
            self.fail(f"expected : or ( after {key}, found {_shown(token)}")
        args = self.arguments()
        token = self.peek()
        if token[0] == ";":
            self.position += 1
            parent.attrs.append((key, tuple(args)))
            return
        if token[0] != "{":
            self.fail(f"missing ; or {{ after {key} (...)", self.tokens[self.position - 1][2])
        self.position += 1

        # No group nests in one of its own kind, so one that seems to has lost a }.
        for outer in open_groups:
            if outer.kind == key:
                self.fail(f"{key} {_named(args)} starts inside {outer.kind} {_named(outer.args)} "
                          f"of line {outer.line}, which lacks its closing }}", line)

        group = Group(key, args, line)
        while self.peek()[0] != "}":
            if self.peek()[0] == "end":
                self.fail(f"{key} {_named(args)} opened on line {line} is never closed")
            self.statement(group, open_groups + (group,))
        self.position += 1
        parent.groups.append(group)


def _named(args):
    return "(" + ", ".join(args) + ")"


def _shown(token):
    if token[0] == "string":
        return f'"{token[1]}"'
    return token[1] if token[0] == "end" else f"'{token[1]}'"


# ---- entry points ------------------------------------------------

def parse(text, source="<text>"):
    """The one top-level group of the text, normally library (...)."""
    reader = _Reader(_tokens(text, source), source)
    top = Group("", [], 1)
    if reader.peek()[0] == "end":
        raise LibertyError(f"{source}: holds no Liberty group")
    first = reader.peek()[2]
    reader.statement(top)
    if top.attrs:
        reader.fail(f"attribute {top.attrs[0][0]} stands outside any group", first)
    token = reader.peek()
    if token[0] == "}":
        reader.fail("a } closes no group")
    if token[0] != "end":
        reader.fail(f"{_shown(token)} follows the end of {top.groups[0].kind} "
                    f"{_named(top.groups[0].args)}")
    return top.groups[0]


def numbers(text):
    """Floats of a Liberty list such as "0.01, 0.04" (quotes allowed)."""
    try:
        return [float(word) for word in re.split(r"[\s,]+", text.replace('"', "").strip()) if word]
    except ValueError:
        raise LibertyError(f"{text!r} is not a list of numbers") from None


def read(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read {path}: {error}") from error
    return parse(text, str(path))
