# ------------------------------------------------------------------
# verilog.py    writes a Verilog model of each Liberty cell
# ------------------------------------------------------------------
"""Writes one behavioural Verilog module for each cell of a Liberty file."""

import argparse
import os
import re
import sys
import textwrap
from pathlib import Path

from ivsleep.boolean import Function, FunctionError
from ivsleep.libparse import LibertyError, numbers, read

# Usual sides of the delay and constraint tables
DELAY_SIDE      = 5
CONSTRAINT_SIDE = 3

IDENTIFIER   = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
TIME_UNIT    = re.compile(r"^\s*(\d+(?:\.\d*)?)\s*(ps|ns|us)\s*$")
TO_NS        = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
RULE         = "// " + "-" * 66

UNSUPPORTED_GROUPS = ("bus", "bundle", "latch", "latch_bank", "ff_bank", "statetable")
UNSUPPORTED_FF     = ("clear", "preset", "clear_preset_var1", "clear_preset_var2",
                      "clocked_on_also")
EDGE_TYPES         = {"rising_edge": "posedge", "falling_edge": "negedge"}
CONSTRAINT_TYPES   = {"setup_rising": ("setup", "posedge"), "setup_falling": ("setup", "negedge"),
                      "hold_rising":  ("hold", "posedge"),  "hold_falling":  ("hold", "negedge")}


class VerilogError(ValueError):
    pass


# ---- Liberty functions -------------------------------------------

def expression(text, names, what):
    """Tree of a Liberty function (see ivsleep.boolean) whose pins are all among NAMES."""
    try:
        tree = Function(text).tree
    except FunctionError as error:
        raise VerilogError(f"{what} {error}") from None
    unknown = sorted(names_of(tree) - set(names))
    if unknown:
        raise VerilogError(f"{what} {text!r} names {unknown[0]}, which is no input pin or state of the cell")
    return tree


def to_verilog(tree, logical=False):
    """Verilog text of a tree; logical picks && and || for conditions."""
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        inner = to_verilog(tree[1], logical)
        return f"!({inner})" if len(tree[1]) == 3 else f"!{inner}"

    # Mixed operators are always bracketed: Liberty puts ^ above &, Verilog below.
    operator = {"and": "&&" if logical else "&", "or": "||" if logical else "|", "xor": "^"}[kind]
    parts = []
    for child in tree[1:]:
        text = to_verilog(child, logical)
        parts.append(f"({text})" if len(child) == 3 and child[0] != kind else text)
    return f" {operator} ".join(parts)


def names_of(tree):
    if tree[0] == "name":
        return {tree[1]}
    return set().union(*(names_of(child) for child in tree[1:] if isinstance(child, tuple)))


# ---- tables ------------------------------------------------------

class Pick:
    """The middle entry of one table, in ns."""

    def __init__(self, value, rows, columns):
        self.value   = value
        self.rows    = rows
        self.columns = columns

    @property
    def shape(self):
        return (self.rows, self.columns)


def time_scale(library):
    unit = library.get("time_unit")
    if unit is None:
        raise VerilogError(f"library {library.name} has no time_unit")
    found = TIME_UNIT.match(unit)
    if not found:
        raise VerilogError(f"time_unit {unit!r} is not a number of ps, ns or us")
    return float(found[1]) * TO_NS[found[2]]


def _numbers(text, where):
    try:
        return numbers(text)
    except LibertyError:
        raise VerilogError(f"{where}: {text!r} is not a list of numbers") from None


def middle(table, library, scale, where):
    """Pick the entry at ((rows+1)//2, (columns+1)//2), counted from 1."""
    values = table.complex("values")
    if not values:
        raise VerilogError(f"{where} has no values")
    rows = [_numbers(row, where) for row in values]
    if not rows[0] or any(len(row) != len(rows[0]) for row in rows):
        raise VerilogError(f"{where}: rows of values differ in length")

    template = library.find("lu_table_template", table.name) if table.name else None
    index = {}
    for key in ("index_1", "index_2"):
        found = table.complex(key) or (template.complex(key) if template else None)
        if found:
            index[key] = _numbers(",".join(found), where)
    if "index_2" in index:
        expected = (len(index.get("index_1", rows)), len(index["index_2"]))
    elif "index_1" in index:
        expected = (1, len(index["index_1"]))
    else:
        expected = (len(rows), len(rows[0]))
    if expected != (len(rows), len(rows[0])):
        raise VerilogError(f"{where}: values are {len(rows)} by {len(rows[0])}, "
                           f"its indices {expected[0]} by {expected[1]}")

    row, column = (len(rows) + 1) // 2, (len(rows[0]) + 1) // 2
    return Pick(rows[row - 1][column - 1] * scale + 0.0, len(rows), len(rows[0]))


def number(value):
    return f"{value + 0.0:.4g}"


def _entries(picks, usual):
    """Words naming the entry picked from each shape of table."""
    shapes = sorted({pick.shape for pick in picks})
    words = []
    for rows, columns in shapes:
        text = f"row {(rows + 1) // 2}, column {(columns + 1) // 2} of {rows} by {columns}"
        if (rows, columns) != (usual, usual):
            text += f", not the usual {usual} by {usual}"
        words.append(text)
    return "; ".join(words)


# ---- cells -------------------------------------------------------

class Cell:
    """The parts of one Liberty cell that its Verilog model needs."""

    def __init__(self, group, library):
        self.group   = group
        self.library = library
        self.name    = group.name
        self.scale   = time_scale(library)
        self.switch  = group.get("switch_cell_type") is not None
        self.picks   = {"delay": [], "constraint": []}
        self.clamped = False

        _identifier(self.name, "cell name")
        for kind in UNSUPPORTED_GROUPS:
            if group.find(kind):
                raise VerilogError(f"{self.name}: {kind} groups are not supported")

        self.power = sorted(pin.name for pin in group.all("pg_pin"))
        self.pins  = group.all("pin")
        for pin in self.pins:
            _identifier(pin.name, f"{self.name}: pin name")
            direction = pin.get("direction")
            if direction not in ("input", "output", "inout"):
                raise VerilogError(f"{self.name}/{pin.name}: direction {direction!r} is not supported")
            if pin.get("three_state") is not None:
                raise VerilogError(f"{self.name}/{pin.name}: three-state outputs are not supported")
        for name in self.power:
            _identifier(name, f"{self.name}: pg_pin name")
        names = [pin.name for pin in self.pins] + self.power
        if len(set(names)) != len(names):
            raise VerilogError(f"{self.name}: a pin name is used twice")

        self.inputs  = [pin.name for pin in self.pins if pin.get("direction") in ("input", "inout")]
        self.flops   = [self._flop(ff) for ff in group.all("ff")]
        self.states  = {state for flop in self.flops for state in flop["states"]}

    def _flop(self, ff):
        if len(ff.args) != 2:
            raise VerilogError(f"{self.name}: ff needs two state names, found {ff.args}")
        for key, _ in ff.attrs:
            if key in UNSUPPORTED_FF:
                raise VerilogError(f"{self.name}: ff {key} is not supported")
            if key not in ("clocked_on", "next_state"):
                raise VerilogError(f"{self.name}: unknown ff attribute {key}")
        for state in ff.args:
            _identifier(state, f"{self.name}: ff state")
            if any(pin.name == state for pin in self.pins):
                raise VerilogError(f"{self.name}: ff state {state} is also a pin name")
        for key in ("clocked_on", "next_state"):
            if ff.get(key) is None:
                raise VerilogError(f"{self.name}: ff has no {key}")

        clock = expression(ff.get("clocked_on"), set(self.inputs), f"{self.name}: clocked_on")
        if clock[0] == "name":
            edge = ("posedge", clock[1])
        elif clock[0] == "not" and clock[1][0] == "name":
            edge = ("negedge", clock[1][1])
        else:
            raise VerilogError(f"{self.name}: clocked_on {ff.get('clocked_on')!r} is not one pin or its inverse")
        following = expression(ff.get("next_state"), set(self.inputs) | set(ff.args),
                               f"{self.name}: next_state")
        return {"states": tuple(ff.args), "edge": edge, "next": following}

    # ---- model ---------------------------------------------------

    def body(self):
        lines = []
        signals = set(self.inputs) | self.states
        outputs = [pin for pin in self.pins if pin.get("direction") in ("output", "inout")]
        functions = {}
        for pin in outputs:
            text = pin.get("function")
            if text is None:
                if pin.get("direction") == "inout":
                    continue
                raise VerilogError(f"{self.name}/{pin.name}: output has no function")
            functions[pin.name] = expression(text, signals, f"{self.name}/{pin.name}: function")

        used = set().union(*(names_of(tree) for tree in functions.values()),
                           *(names_of(flop["next"]) for flop in self.flops))
        for flop in self.flops:
            state, inverse = flop["states"]
            lines.append(f"  reg  {state};")
            if inverse in used:
                lines.append(f"  wire {inverse};")
        for flop in self.flops:
            state, inverse = flop["states"]
            edge, clock = flop["edge"]
            lines += [f"  initial {state} = 1'b0;",
                      f"  always @({edge} {clock}) {state} <= {to_verilog(flop['next'])};"]
            if inverse in used:
                lines.append(f"  assign {inverse} = !{state};")
        if self.flops and functions:
            lines.append("")

        for name, tree in functions.items():
            lines.append(f"  assign {name} = {to_verilog(tree)};")
        return lines

    def specify(self):
        if self.switch:
            return []
        paths, checks = [], []
        for pin in self.pins:
            for timing in pin.all("timing"):
                kind  = timing.get("timing_type", "combinational")
                where = f"{self.name}/{pin.name} timing {kind} from {timing.get('related_pin')}"
                related = (timing.get("related_pin") or "").split()
                if not related:
                    raise VerilogError(f"{where}: no related_pin")
                for name in related:
                    if name not in self.inputs:
                        raise VerilogError(f"{where}: related_pin {name} is no input pin")
                if pin.get("direction") == "input":
                    checks += self._constraint(pin, timing, kind, related, where)
                else:
                    paths += self._path(pin, timing, kind, related, where)
        return paths + checks

    def _path(self, pin, timing, kind, related, where):
        if kind != "combinational" and kind not in EDGE_TYPES:
            raise VerilogError(f"{where}: timing_type {kind} is not supported")
        delays = []
        for table in ("cell_rise", "cell_fall"):
            group = timing.find(table)
            if group is None:
                raise VerilogError(f"{where}: no {table} table")
            pick = middle(group, self.library, self.scale, f"{where} {table}")
            self.picks["delay"].append(pick)
            delays.append(number(pick.value))

        condition = ""
        if timing.get("when") is not None:
            tree = expression(timing.get("when"), set(self.inputs), f"{where}: when")
            condition = f"if ({to_verilog(tree, logical=True)}) "

        lines = []
        for name in related:
            if kind == "combinational":
                path = f"({name} => {pin.name})"
            else:
                function = expression(pin.get("function") or "0", set(self.inputs) | self.states,
                                      f"{self.name}/{pin.name}: function")
                flop = next((flop for flop in self.flops if flop["edge"][1] == name
                             and names_of(function) & set(flop["states"])), None)
                if flop is None:
                    raise VerilogError(f"{where}: {pin.name} shows no ff clocked by {name}")
                path = f"({EDGE_TYPES[kind]} {name} => ({pin.name} : {to_verilog(flop['next'])}))"
            lines.append(f"    {condition}{path} = ({delays[0]}, {delays[1]});")
        return lines

    def _constraint(self, pin, timing, kind, related, where):
        if kind not in CONSTRAINT_TYPES:
            raise VerilogError(f"{where}: timing_type {kind} is not supported on an input")
        if timing.get("when") is not None:
            raise VerilogError(f"{where}: a when on a setup or hold is not supported")
        check, clock_edge = CONSTRAINT_TYPES[kind]
        lines = []
        for table, data_edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
            group = timing.find(table)
            if group is None:
                continue
            pick = middle(group, self.library, self.scale, f"{where} {table}")
            self.picks["constraint"].append(pick)

            # $setup and $hold take no negative limit, so a negative one is written as 0.
            limit = pick.value
            if limit < 0:
                limit, self.clamped = 0.0, True
            for clock in related:
                data, reference = f"{data_edge} {pin.name}", f"{clock_edge} {clock}"
                if check == "setup":
                    lines.append(f"    $setup({data}, {reference}, {number(limit)});")
                else:
                    lines.append(f"    $hold({reference}, {data}, {number(limit)});")
        if not lines:
            raise VerilogError(f"{where}: neither rise_constraint nor fall_constraint")
        return lines

    # ---- text ----------------------------------------------------

    def header(self, origin, timed):
        words = []
        if timed:
            words.append("Times are in ns, to 4 significant digits. Table rows run along "
                         "index_1 and columns along index_2, counted from 1.")
            if self.picks["delay"]:
                words.append(f"Each delay is the middle entry ({_entries(self.picks['delay'], DELAY_SIDE)}) "
                             "of its cell_rise or cell_fall table.")
            if self.picks["constraint"]:
                words.append("Each setup or hold is the middle entry "
                             f"({_entries(self.picks['constraint'], CONSTRAINT_SIDE)}) "
                             "of its rise_constraint or fall_constraint table.")
            if self.clamped:
                words.append("A negative setup or hold is written as 0, "
                             "since $setup and $hold take no negative limit.")
        elif self.switch:
            words.append("A power switch gets no specify block.")
        else:
            words.append("The Liberty gives this cell no timing, so it has no specify block.")

        lines = [RULE, f"// {self.name}.v    model of {self.name} for simulation", RULE,
                 "// Generated by python -m ivsleep.verilog from the Liberty file",
                 f"// {origin}; do not edit."]
        for paragraph in words:
            lines += textwrap.wrap(paragraph, 74, initial_indent="// ", subsequent_indent="// ")
        return lines

    def text(self, origin):
        body = self.body()
        timing = self.specify()

        signals = [pin.name for pin in self.pins]
        lines = self.header(origin, bool(timing)) + ["", "`timescale 1ns/1ps", ""]
        if self.power:
            lines += [f"module {self.name} ({', '.join(signals)}",
                      "`ifdef USE_POWER_PINS",
                      f"  {', ' if signals else ''}{', '.join(self.power)}",
                      "`endif",
                      ");"]
        else:
            lines.append(f"module {self.name} ({', '.join(signals)});")

        for direction in ("input", "output", "inout"):
            names = [pin.name for pin in self.pins if pin.get("direction") == direction]
            if names:
                lines.append(f"  {direction:<6} {', '.join(names)};")
        if self.power:
            lines += ["`ifdef USE_POWER_PINS",
                      f"  {'inout':<6} {', '.join(self.power)};",
                      "`endif"]

        if body:
            lines += [""] + body
        if timing:
            lines += ["", "  specify"] + timing + ["  endspecify"]
        lines.append("endmodule")
        return "\n".join(lines) + "\n"


def _identifier(name, what):
    if not name or not IDENTIFIER.match(name):
        raise VerilogError(f"{what} {name!r} is not a plain Verilog identifier")


# ---- library -----------------------------------------------------

def modules(library, origin, names=None):
    """{cell name: Verilog text} for the named cells, or every cell."""
    groups = library.all("cell")
    found = [group.name for group in groups]
    if len(set(found)) != len(found):
        raise VerilogError(f"library {library.name} names a cell twice")
    if names is None:
        names = found
    missing = [name for name in names if name not in found]
    if missing:
        raise VerilogError(f"no cell {', '.join(missing)} in {origin}")
    if not names:
        raise VerilogError(f"{origin} holds no cell")
    texts = {}
    for group in groups:
        if group.name in names:
            try:
                texts[group.name] = Cell(group, library).text(origin)
            except VerilogError as error:
                raise VerilogError(f"{origin}:{group.line}: {error}") from None
    return texts


def shown_path(path):
    """The Liberty path for the header, relative where it was given absolute."""
    path = Path(path)
    if path.is_absolute():
        path = Path(os.path.relpath(path))
    return path.as_posix()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("liberty")
    parser.add_argument("--out", required=True, help="folder for CELL.v")
    parser.add_argument("--cells", help="comma-separated cell names (default: every cell)")
    args = parser.parse_args(argv)

    names = None
    if args.cells is not None:
        names = [name.strip() for name in args.cells.split(",") if name.strip()]
        if not names:
            parser.error("--cells names no cell")

    # Every model is built before any is written, so a failure leaves no files.
    try:
        texts = modules(read(args.liberty), shown_path(args.liberty), names)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for name, text in texts.items():
            (out / f"{name}.v").write_text(text)
    except (LibertyError, VerilogError, OSError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
