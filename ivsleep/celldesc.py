# ------------------------------------------------------------------
# celldesc.py    cell descriptions read by the characteriser
# ------------------------------------------------------------------
"""Loads and checks the short YAML description of a cell's pins and function."""

from dataclasses import dataclass, field
from pathlib import Path

import yaml

from ivsleep.boolean import Function, FunctionError, assignments

KINDS = ("logic", "flop", "switch", "pulldown", "physical")
PG_TYPES = ("primary_power", "primary_ground", "backup_power", "backup_ground",
            "internal_power", "internal_ground", "nwell", "pwell")
KEYS = {"kind", "pg_pins", "inputs", "outputs", "legal", "when", "ff", "retention",
        "switch", "pulldown", "always_on", "tied", "open"}


class DescriptionError(ValueError):
    pass


@dataclass
class Output:
    name: str
    function: Function
    power: str


@dataclass
class Cell:
    name: str
    kind: str
    pg_pins: dict
    inputs: dict
    outputs: list = field(default_factory=list)
    legal: Function = None
    when: list = field(default_factory=list)
    ff: dict = None
    retention: dict = None
    switch: dict = None
    pulldown: dict = None
    always_on: bool = False
    tied: dict = field(default_factory=dict)
    open: list = field(default_factory=list)

    # ---- pin groups ------------------------------------------------
    @property
    def clock(self):
        return self.ff["clocked_on"] if self.ff else None

    @property
    def data_pins(self):
        """Inputs other than the clock, in description order."""
        return [pin for pin in self.inputs if pin != self.clock]

    @property
    def state(self):
        return self.ff["state"][0] if self.ff else None

    @property
    def pins_only(self):
        """True where only the input pins are characterised."""
        return self.kind in ("switch", "pulldown")

    def is_legal(self, values):
        return self.legal is None or bool(self.legal(values))

    def input_states(self):
        """Every legal assignment of the inputs."""
        return [values for values in assignments(list(self.inputs)) if self.is_legal(values)]

    def supply_level(self, pin, vdd, params):
        """Volts on a pg pin: grounds at 0, powers at vdd times PIN_ratio if given."""
        if self.pg_pins[pin].endswith("ground") or self.pg_pins[pin] == "pwell":
            return 0.0
        return vdd * float(params.get(f"{pin.lower()}_ratio", 1.0))

    def pin_level(self, pin, vdd, params):
        """Volts of a logic 1 on a signal pin, from its related power pin."""
        if pin in self.inputs:
            return self.supply_level(self.inputs[pin], vdd, params)
        return self.supply_level(next(o.power for o in self.outputs if o.name == pin), vdd, params)


def _function(text, where):
    try:
        return Function(str(text))
    except FunctionError as error:
        raise DescriptionError(f"{where}: {error}") from error


def load(path, name=None):
    """Return the checked Cell described in PATH."""
    path = Path(path)
    try:
        tree = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise DescriptionError(f"cannot read {path}: {error}") from error
    if not isinstance(tree, dict):
        raise DescriptionError(f"{path}: not a mapping")
    unknown = set(tree) - KEYS
    if unknown:
        raise DescriptionError(f"{path}: unknown keys {sorted(unknown)}")
    name = name or path.stem
    kind = tree.get("kind")
    if kind not in KINDS:
        raise DescriptionError(f"{name}: kind must be one of {', '.join(KINDS)}")

    # ---- supplies --------------------------------------------------
    pg_pins = tree.get("pg_pins")
    if not isinstance(pg_pins, dict) or not pg_pins:
        raise DescriptionError(f"{name}: no pg_pins")
    for pin, pg_type in pg_pins.items():
        if pg_type not in PG_TYPES:
            raise DescriptionError(f"{name}: pg pin {pin} has unknown type {pg_type}")
    if not any(t.endswith("ground") for t in pg_pins.values()):
        raise DescriptionError(f"{name}: no ground pin")

    # ---- signal pins -----------------------------------------------
    inputs = tree.get("inputs") or {}
    if not isinstance(inputs, dict):
        raise DescriptionError(f"{name}: inputs must map each pin to its power pin")
    for pin, power in inputs.items():
        if power not in pg_pins:
            raise DescriptionError(f"{name}: input {pin} is related to {power}, which is no pg pin")
    outputs = []
    for pin, spec in (tree.get("outputs") or {}).items():
        if not isinstance(spec, dict) or "function" not in spec or spec.get("power") not in pg_pins:
            raise DescriptionError(f"{name}: output {pin} needs a function and a pg pin as power")
        outputs.append(Output(pin, _function(spec["function"], f"{name}/{pin}"), spec["power"]))

    # ---- pins held at a rail or left open ---------------------------
    tied = tree.get("tied") or {}
    if not isinstance(tied, dict) or any(not isinstance(pin, str) or rail not in pg_pins
                                         for pin, rail in tied.items()):
        raise DescriptionError(f"{name}: tied must map each pin to a pg pin")
    left = tree.get("open") or []
    if not isinstance(left, list) or any(not isinstance(pin, str) for pin in left):
        raise DescriptionError(f"{name}: open must list pin names")
    named = set(pg_pins) | set(inputs) | {output.name for output in outputs}
    twice = (set(tied) & named) | (set(left) & (named | set(tied)))
    if twice:
        raise DescriptionError(f"{name}: pin {', '.join(sorted(twice))} is described twice")

    cell = Cell(name, kind, dict(pg_pins), dict(inputs), outputs,
                always_on=bool(tree.get("always_on", False)), tied=dict(tied), open=list(left))
    if "legal" in tree:
        cell.legal = _function(tree["legal"], f"{name}/legal")
    cell.when = [_function(text, f"{name}/when") for text in tree.get("when") or []]

    # ---- kinds -----------------------------------------------------
    if kind in ("logic", "flop") and not outputs:
        raise DescriptionError(f"{name}: a {kind} cell needs an output")
    if kind == "flop":
        ff = tree.get("ff")
        if not isinstance(ff, dict) or not {"state", "clocked_on", "next_state"} <= set(ff):
            raise DescriptionError(f"{name}: a flop needs ff with state, clocked_on and next_state")
        if ff["clocked_on"] not in inputs:
            raise DescriptionError(f"{name}: clock {ff['clocked_on']} is not an input")
        cell.ff = dict(ff, next_state=_function(ff["next_state"], f"{name}/next_state"))
        known = set(inputs) | {ff["state"][0]}
        if ff["clocked_on"] in cell.ff["next_state"].names:
            raise DescriptionError(f"{name}: next_state may not use the clock")
    else:
        known = set(inputs)
    for output in outputs:
        missing = set(output.function.names) - known - set(cell.ff["state"] if cell.ff else [])
        if missing:
            raise DescriptionError(f"{name}/{output.name}: function uses unknown pins {sorted(missing)}")
    if cell.ff:
        missing = set(cell.ff["next_state"].names) - known
        if missing:
            raise DescriptionError(f"{name}: next_state uses unknown pins {sorted(missing)}")
    for condition in cell.when + ([cell.legal] if cell.legal else []):
        missing = set(condition.names) - set(inputs)
        if missing:
            raise DescriptionError(f"{name}: '{condition.text}' uses unknown pins {sorted(missing)}")

    # YAML 1.1 reads a bare on, off, yes or no as a boolean, so such a key is quoted
    for key in ("switch", "pulldown"):
        entry = tree.get(key)
        if isinstance(entry, dict) and any(not isinstance(word, str) for word in entry):
            raise DescriptionError(f"{name}: {key} has a key that YAML reads as "
                                   f"{next(w for w in entry if not isinstance(w, str))!r}; quote it")

    if kind == "switch":
        switch = tree.get("switch")
        if not isinstance(switch, dict) or switch.get("pin") not in inputs \
                or switch.get("output") not in pg_pins or switch.get("source") not in pg_pins:
            raise DescriptionError(f"{name}: a switch needs pin, output and source among its pins")
        cell.switch = dict(switch, off=_function(switch.get("off", switch["pin"]), f"{name}/off"))
    if kind == "pulldown":
        pulldown = tree.get("pulldown")
        if not isinstance(pulldown, dict) or pulldown.get("pin") not in inputs \
                or pulldown.get("rail") not in pg_pins:
            raise DescriptionError(f"{name}: a pulldown needs pin and rail among its pins")
        cell.pulldown = dict(pulldown, active=_function(pulldown.get("active", pulldown["pin"]),
                                                       f"{name}/active"))
    if "retention" in tree:
        retention = tree["retention"]
        if not isinstance(retention, dict) or retention.get("pin") not in inputs:
            raise DescriptionError(f"{name}: retention needs an input pin")
        balloon = retention.get("balloon", {})
        if not isinstance(balloon, dict) or not cell.ff or not set(balloon.values()) <= set(cell.ff["state"]):
            raise DescriptionError(f"{name}: retention balloon must map internal nodes to the flop's states")
        cell.retention = dict(retention, balloon=dict(balloon))
    return cell


def check_ports(cell, ports):
    """Fail unless the netlist's subckt ports are exactly the described pins."""
    described = (set(cell.pg_pins) | set(cell.inputs) | {o.name for o in cell.outputs}
                 | set(cell.tied) | set(cell.open))
    missing = described - set(ports)
    if missing:
        raise DescriptionError(f"{cell.name}: the netlist has no pin {', '.join(sorted(missing))}")
    extra = set(ports) - described
    if extra:
        raise DescriptionError(f"{cell.name}: netlist pin {', '.join(sorted(extra))} is not described")
