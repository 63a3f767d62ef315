# ------------------------------------------------------------------
# characterise.py    ngspice characterisation of one cell at one corner
# ------------------------------------------------------------------
"""Delay, slew, constraint, capacitance, leakage and energy of one cell, as JSON."""

import argparse
import json
import shutil
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from itertools import combinations
from pathlib import Path
from typing import NamedTuple

from ivsleep import celldesc, measure, spice
from ivsleep.boolean import assignments

# ---- grids and definitions ---------------------------------------------
SLEWS             = [10e-12, 40e-12, 150e-12, 500e-12, 1500e-12]
CONSTRAINT_SLEWS  = [10e-12, 150e-12, 1500e-12]
LOAD_SHARES       = [0.01, 0.04, 0.13, 0.4, 1.0]
PROBE_LOADS       = [10e-15, 100e-15]
MAX_TRANSITION    = 1.5e-9
SLEW_SPAN         = 0.6         # 20% to 80% of a straight ramp
FAST              = 50e-12      # 20-80 slew of edges that set a state
PUSHOUT           = 0.1         # clock to output may grow this share at a constraint
STEPS             = 11          # bisection steps of a constraint search
SEARCH            = (-1.0e-9, 1.5e-9)
CAPACITANCE_SLEW  = 2           # index into SLEWS
SETTLE            = 10e-6       # quiet time before a flop's leakage reading
CONSTRAINT_STEP   = 50e-12      # largest time step of a constraint trial
CONSTRAINT_RELTOL = 1e-3
PROBE_FLOOR       = 0.5e-9      # least settle of a probe window
PROBE_MARGIN      = 4           # probe settle in output slews at the first run's drive
DRIVE_TRIES       = 3           # first probe runs before the drive is given up
DRIVE_GROWTH      = 4           # settle of each first run over the one before
PULSE_SPAN        = 2e-9        # pulse widths searched above the clock's own ramp
PULSE_LEAD        = 1e-9        # D settled before a pulse's first edge
PULSE_SETTLE      = 2e-9        # run after a pulse's last edge, beyond the clock to output
FOLLOW_SETTLE     = 1.5e-9      # run after the falling clock of a retention pin's trial
DATA_LEAD         = 0.5e-9      # data settled before a clock edge that loads or is measured


class CharacteriseError(RuntimeError):
    pass


class Unsettled(CharacteriseError):
    """An output edge that does not end inside its window."""


class StageError(CharacteriseError):
    """An error that already names its stage, arc and load."""


# ---- error context -----------------------------------------------------
def state_text(values):
    return " ".join(f"{pin}={value}" for pin, value in values.items()) or "no other input"


def arc_text(cell, arc, side=None):
    """Related pin, output, condition and side state of an arc."""
    text = f"{arc['related']} to {arc['output']}"
    if arc.get("when"):
        text += f" when {arc['when']}"
    if side is None:
        return text
    if arc["type"] == "combinational":
        return f"{text} with {state_text(side)}"
    (rise_data, rise_held), (fall_data, fall_held) = side
    return (f"{text} rising from {state_text({**rise_data, cell.state: rise_held})}"
            f" and falling from {state_text({**fall_data, cell.state: fall_held})}")


def load_text(*loads):
    if not loads or not any(loads):
        return "no load"
    shown = " and ".join(f"{load * 1e15:.4g}" for load in sorted(set(loads)))
    return f"load {shown} fF"


def locate(error, text):
    """ERROR, with TEXT naming its load for the stage to add."""
    error.context = text
    return error


@contextmanager
def stage(*words):
    """Errors inside name the stage, arc and load given in WORDS."""
    try:
        yield
    except StageError:
        raise
    except (CharacteriseError, measure.MeasureError, spice.SpiceError) as error:
        where = [*words, getattr(error, "context", None)]
        raise StageError(f"{', '.join(word for word in where if word)}: {error}") from error


def ramp(slew):
    """Full-swing time of a straight ramp with a 20-80 SLEW."""
    return slew / SLEW_SPAN


def step_for(*ramps):
    """Largest time step: half the fastest ramp, within 2 ps and 20 ps."""
    return min(20e-12, max(2e-12, min(ramps) / 2))


# ---- bench -------------------------------------------------------------
class Bench:
    """One cell at one corner: its levels, session set-up and run folders."""

    def __init__(self, cell, netlist, corner, work, lead=DATA_LEAD, search=SEARCH):
        self.cell = cell
        self.lead = lead
        self.search = search
        self.corner = corner
        self.work = Path(work)
        self.netlist = netlist
        self.ports = spice.subckt_ports(netlist, cell.name)
        celldesc.check_ports(cell, self.ports)
        self.vdd = corner.vdd
        self.supplies = {pin: cell.supply_level(pin, self.vdd, corner.params)
                         for pin in cell.pg_pins}
        self.inputs = list(cell.inputs)
        self.outputs = [output.name for output in cell.outputs]
        self.balloon = dict(cell.retention["balloon"]) if cell.retention else {}

    def level(self, pin):
        return self.cell.pin_level(pin, self.vdd, self.corner.params)

    def session(self, reltol, supplies=None):
        # a tied pin is wired to its rail's node, an open one to a node of its own
        connections = [self.cell.tied.get(port, port) for port in self.ports]
        return spice.Session(self.cell.name, connections, self.netlist, self.corner,
                             self.supplies if supplies is None else supplies,
                             self.inputs, self.outputs, reltol, list(self.balloon))

    def run(self, name, runs, reltol=1e-4, supplies=None):
        """Waveforms of RUNS in one session; SUPPLIES, if given, replace the cell's own sources."""
        folder = self.work / name
        if folder.exists():
            shutil.rmtree(folder)
        return self.session(reltol, supplies).run(folder, runs, f"{self.cell.name} {name} at {self.corner.name}")

    def stimulus(self, start, edges, stop):
        """PWL text per input from START values and (time, pin, value, slew) edges."""
        pwl = {}
        for pin in self.inputs:
            volts = self.level(pin)
            mine = [(t, value * volts, ramp(slew)) for t, p, value, slew in edges if p == pin]
            pwl[pin] = spice.pwl(start[pin] * volts, mine, stop)
        return pwl

    def power(self, waves, supplies=None):
        """Power drawn from the supplies, in W, at each sample."""
        supplies = self.supplies if supplies is None else supplies
        return sum(-volts * waves[f"i:{pin}"] for pin, volts in supplies.items() if volts > 0)


# ---- states of flops ---------------------------------------------------
def loader(cell, value):
    """Data inputs under which a clock edge leaves VALUE in the flop, whatever it held."""
    for data in assignments(cell.data_pins):
        if all(cell.ff["next_state"]({**data, cell.state: held}) == value for held in (0, 1)):
            return data
    raise CharacteriseError(f"{cell.name}: no inputs load a {value} into {cell.state}")


def holder(cell, target, state):
    """Data inputs nearest to TARGET under which a clock edge keeps STATE."""
    best = None
    for data in assignments(cell.data_pins):
        if cell.ff["next_state"]({**data, cell.state: state}) != state:
            continue
        # ties go to the retention pin's normal level
        distance = sum(data[pin] != target[pin] for pin in data)
        if cell.retention and data.get(cell.retention["pin"]) != int(cell.retention["disable"]):
            distance += 0.5
        if best is None or distance < best[0]:
            best = (distance, data)
    return best[1]


def reach(cell, state, values, start, lead=DATA_LEAD):
    """Edges from START that leave a flop holding STATE under input VALUES.

    The flop is loaded by a clock pulse LEAD after its data, then the
    inputs move to VALUES through inputs that keep STATE. Returns the
    edges and the time when VALUES are all applied.
    """
    clk = cell.clock
    # added last, so that the default lead gives the same times to the last bit
    shift = lead - DATA_LEAD
    edges = [(start, pin, value, FAST) for pin, value in loader(cell, state).items()]
    edges += [(start, clk, 0, FAST), (start + 0.5e-9 + shift, clk, 1, FAST), (start + 1.5e-9 + shift, clk, 0, FAST)]
    edges += [(start + 2e-9 + shift, pin, value, FAST) for pin, value in holder(cell, values, state).items()]
    now = start + 2.5e-9 + shift
    if values[clk]:
        edges.append((now, clk, 1, FAST))
        now += 0.5e-9
    edges += [(now, pin, values[pin], FAST) for pin in cell.data_pins]
    return edges, now + ramp(FAST)


def outputs_of(cell, values, state=None):
    merged = dict(values)
    if state is not None:
        merged[cell.ff["state"][0]] = state
        merged[cell.ff["state"][1]] = 1 - state
    return {output.name: output.function(merged) for output in cell.outputs}


def when_text(values, order):
    return "&".join(pin if values[pin] else f"!{pin}" for pin in order)


# ---- arcs ----------------------------------------------------------------
def logic_arcs(cell):
    """Combinational arcs: (output, input, when, sense, side states)."""
    arcs = []
    for output in cell.outputs:
        for pin in output.function.names:
            others = [p for p in cell.inputs if p != pin]
            groups = cell.when or [None]
            for condition in groups:
                sides = []
                for side in assignments(others):
                    low, high = {**side, pin: 0}, {**side, pin: 1}
                    if not (cell.is_legal(low) and cell.is_legal(high)):
                        continue
                    if condition is not None and not (condition(low) and condition(high)):
                        continue
                    if output.function(low) != output.function(high):
                        sides.append(side)
                if not sides:
                    continue
                rising = {output.function({**side, pin: 1}) for side in sides}
                sense = {frozenset({1}): "positive_unate",
                         frozenset({0}): "negative_unate"}.get(frozenset(rising), "non_unate")
                arcs.append({"output": output.name, "related": pin, "type": "combinational",
                             "when": condition.text if condition else None,
                             "sense": sense, "sides": sides, "index": len(arcs)})
        if not any(arc["output"] == output.name for arc in arcs):
            raise StageError(f"arcs, {output.name}, no load: no legal input state sensitises it")
    return arcs


def flop_arcs(cell):
    """Clock-to-output arcs, each with the data inputs that make it rise and fall."""
    arcs = []
    next_state = cell.ff["next_state"]
    for output in cell.outputs:
        edges = {}
        for target in (0, 1):
            for data in assignments(cell.data_pins):
                for held in (0, 1):
                    before = outputs_of(cell, {**data, cell.clock: 0}, held)[output.name]
                    after = outputs_of(cell, {**data, cell.clock: 0},
                                       next_state({**data, cell.state: held}))[output.name]
                    if before != after and after == target:
                        edges.setdefault(target, []).append((data, held))
        if set(edges) != {0, 1}:
            raise StageError(f"arcs, {cell.clock} to {output.name}, no load: "
                             "the clock cannot make it both rise and fall")
        arcs.append({"output": output.name, "related": cell.clock, "type": "rising_edge",
                     "when": None, "sense": "non_unate",
                     "sides": list(zip(edges[1], edges[0])), "index": len(arcs)})
    return arcs


# ---- table runs ----------------------------------------------------------
def logic_run(bench, arc, side, slew, load, settle):
    """Input rises, then falls; the output moves each time."""
    pin = arc["related"]
    start = {**side, pin: 0}
    half = 0.3e-9 + ramp(slew) + settle
    first = 0.2e-9
    stop = first + 2 * half
    edges = [(first, pin, 1, slew), (first + half, pin, 0, slew)]
    run = spice.Run(f"{pin} slew {slew:.3g} load {load:.3g}", bench.stimulus(start, edges, stop),
                    {arc["output"]: load}, stop, step_for(ramp(slew), settle))
    return run, [(first, 1, first + half), (first + half, 0, stop)]


def flop_run(bench, arc, side, slew, load, settle):
    """Clock edges that make the output rise, then fall."""
    cell = bench.cell
    (rise_data, rise_held), (fall_data, fall_held) = side
    clk = cell.clock
    high = 0.3e-9 + ramp(slew) + settle
    values = {**rise_data, clk: 0}
    edges, now = reach(cell, rise_held, values, 0.1e-9, bench.lead)
    first = now + bench.lead
    edges += [(first, clk, 1, slew), (first + high, clk, 0, slew)]
    second = first + high + ramp(slew) + 0.3e-9
    if fall_held != cell.ff["next_state"]({**rise_data, cell.state: rise_held}):
        raise CharacteriseError(f"{cell.name}: the rising edge does not leave the state that the falling one needs")
    edges += [(second, pin, value, FAST) for pin, value in fall_data.items()]
    third = second + ramp(FAST) + bench.lead
    stop = third + high
    edges += [(third, clk, 1, slew)]
    start = {**loader(cell, rise_held), clk: 0}
    run = spice.Run(f"{clk} slew {slew:.3g} load {load:.3g}", bench.stimulus(start, edges, stop),
                    {arc["output"]: load}, stop, step_for(ramp(slew), settle, ramp(FAST)))
    return run, [(first, 1, first + high), (third, 1, stop)]


def measure_edges(bench, arc, waves, windows, load):
    """Delay, slew and energy of each output edge in WINDOWS."""
    related, output = arc["related"], arc["output"]
    swing_in, swing_out = bench.level(related), bench.level(output)
    time = waves["time"]
    power = bench.power(waves)
    results = {}
    for start, in_rising, stop in windows:
        begin = measure.crossing(time, waves[related], 0.5 * swing_in, in_rising, start)
        before = measure.level_at(time, waves[output], start)
        out_rising = before < 0.5 * swing_out
        sense = "rise" if out_rising else "fall"
        try:
            # a slow input can move the output before it reaches half way
            delay = measure.crossing(time, waves[output], 0.5 * swing_out, out_rising, start) - begin
            slew = measure.slew(time, waves[output], swing_out, out_rising, start)
            end = measure.crossing(time, waves[output], (0.8 if out_rising else 0.2) * swing_out,
                                   out_rising, start)
        except measure.MeasureError as error:
            raise Unsettled(f"output {sense}: {error}") from error
        if end > stop:
            raise Unsettled(f"the output {sense} ends at {end:.4g} s, past its window's end at {stop:.4g} s")
        base = measure.mean(time, power, stop - 0.05 * (stop - start), stop)
        energy = measure.integral(time, power, start, stop) - base * (stop - start)
        if out_rising:
            energy -= load * swing_out ** 2
        if sense in results:
            raise Unsettled(f"two output {sense} edges in one run")
        results[sense] = {"delay": delay, "transition": slew, "energy": energy}
    if set(results) != {"rise", "fall"}:
        raise Unsettled("the run did not both raise and lower the output")
    return results


def edge_session(bench, arc, side, points, settle, name):
    """One session over (slew, load) POINTS; its errors name the load."""
    make = flop_run if arc["type"] == "rising_edge" else logic_run
    try:
        plans = [make(bench, arc, side, slew, load, settle(load)) for slew, load in points]
        waves = bench.run(name, [run for run, _ in plans])
    except (CharacteriseError, spice.SpiceError) as error:
        raise locate(error, load_text(*(load for _, load in points)))
    results = []
    for wave, (_, windows), (slew, load) in zip(waves, plans, points):
        try:
            results.append(measure_edges(bench, arc, wave, windows, load))
        except (CharacteriseError, measure.MeasureError) as error:
            raise locate(error, f"{load_text(load)}, input slew {slew * 1e12:.4g} ps")
    return results


def table_session(bench, arc, side, points, settle, name):
    with stage("tables", arc_text(bench.cell, arc, side)):
        return edge_session(bench, arc, side, points, settle, name)


# ---- output drive --------------------------------------------------------
def slowest_slew(result):
    return max(result["rise"]["transition"], result["fall"]["transition"])


def first_drive(attempt, where):
    """ATTEMPT(settle, number) at settles growing by DRIVE_GROWTH, DRIVE_TRIES times at most.

    Returns the first result whose edges all end inside their windows, and
    its settle.
    """
    settle = PROBE_FLOOR
    for number in range(DRIVE_TRIES):
        try:
            return attempt(settle, number), settle
        except (Unsettled, measure.MeasureError) as error:
            last = error
            settle *= DRIVE_GROWTH
    raise StageError(f"probe, {where}: no whole output edge in {DRIVE_TRIES} runs, the longest "
                     f"with {settle / DRIVE_GROWTH * 1e9:.3g} ns to settle ({last})")


def probe_settle(first, load):
    """Settle of a probe window: the first run's delay, and slews at its drive, over a floor."""
    lag = max(edge["delay"] for edge in first["result"].values())
    drive = slowest_slew(first["result"]) / first["load"]
    return PROBE_FLOOR + lag + PROBE_MARGIN * drive * load


def probe_case(bench, arc, side, label):
    """Slew fit and max capacitance of one arc and side state.

    A short first run at the least probe load gives the cell's own drive,
    and each later run lasts long enough for that drive at its load.
    """
    slew = SLEWS[2]
    least, most = PROBE_LOADS
    where = arc_text(bench.cell, arc, side)

    # first run, lengthened until it settles
    def attempt(settle, number):
        return edge_session(bench, arc, side, [(slew, least)], lambda load: settle,
                            f"{label}.first{number}")[0]

    with stage("probe", where):
        low, _ = first_drive(attempt, f"{where}, {load_text(least)}")
        first = {"result": low, "load": least}
        settle = lambda load: probe_settle(first, load)

        # slew straight in load
        high = edge_session(bench, arc, side, [(slew, most)], settle, f"{label}.most")[0]
        gain = (slowest_slew(high) - slowest_slew(low)) / (most - least)
        if gain <= 0:
            raise locate(CharacteriseError("output slew does not grow with load"), load_text(least, most))
        offset = slowest_slew(high) - gain * most
        guess = (MAX_TRANSITION - offset) / gain

        # once more at the guess
        check = edge_session(bench, arc, side, [(slew, guess)], settle, f"{label}.check")[0]
    lag = max(edge["delay"] for result in (low, high) for edge in result.values())
    return guess * MAX_TRANSITION / slowest_slew(check), offset, gain, lag


def probe(bench, arcs, pool):
    """Max capacitance of each output, and a slew estimate for run lengths.

    Output slew is taken as straight in load through the two probe loads,
    at the middle input slew, and the load where it reaches MAX_TRANSITION
    is tried once more and scaled by the slew found there. The weakest arc
    and side state sets the output's max capacitance.
    """
    cases = [(arc, side, f"probe{number}.{index}") for number, arc in enumerate(arcs)
             for index, side in enumerate(arc["sides"])]
    jobs = [pool.submit(probe_case, bench, arc, side, label) for arc, side, label in cases]
    found, lag = {}, 0.0
    for (arc, _, _), job in zip(cases, jobs):
        limit, offset, gain, delay = job.result()
        lag = max(lag, delay)
        found.setdefault(arc["output"], []).append((limit, offset, gain))
    return {output: dict(weakest(entries), lag=lag) for output, entries in found.items()}


def weakest(entries):
    """The (limit, offset, gain) with the least max capacitance."""
    if not entries:
        raise CharacteriseError("no drive to pick the weakest from")
    limit, offset, gain = min(entries, key=lambda entry: entry[0])
    return {"max_capacitance": float(f"{limit:.3g}"), "offset": offset, "gain": gain}


def tables(bench, arc, drive, pool):
    """5 by 5 tables of one arc: the slowest side state at each point."""
    loads = [share * drive["max_capacitance"] for share in LOAD_SHARES]
    # Six slews leave 0.03% of the swing, so the power at a window's end is
    # static. A flop's output moves only after its clock-to-output delay.
    settle = lambda load: 6 * (drive["offset"] + drive["gain"] * load) + 2 * drive["lag"] + 0.2e-9
    points = [(slew, load) for slew in SLEWS for load in loads]
    name = f"table.{arc['output']}.{arc['related']}.{arc['index']}"
    jobs = [pool.submit(table_session, bench, arc, side, points, settle, f"{name}.{number}")
            for number, side in enumerate(arc["sides"])]
    return lambda: assemble(jobs, points, loads)


def assemble(jobs, points, loads):
    results = [job.result() for job in jobs]
    table = {key: [[None] * len(loads) for _ in SLEWS]
             for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                         "rise_power", "fall_power")}
    for k, (slew, load) in enumerate(points):
        i, j = divmod(k, len(loads))
        for sense in ("rise", "fall"):
            worst = slowest([result[k][sense] for result in results])
            table[f"cell_{sense}"][i][j] = worst["delay"]
            table[f"{sense}_transition"][i][j] = worst["transition"]
            table[f"{sense}_power"][i][j] = worst["energy"]
    return {"index_1": SLEWS, "index_2": loads, **table}


def slowest(edges):
    """The edge with the greatest delay; its slew and energy go with it."""
    if not edges:
        raise CharacteriseError("no side state to pick the slowest from")
    return max(edges, key=lambda edge: edge["delay"])


def worst(values):
    """The greatest of VALUES."""
    values = list(values)
    if not values:
        raise CharacteriseError("no value to pick the worst from")
    return max(values)


# ---- input pins ----------------------------------------------------------
class Base(NamedTuple):
    """A state to toggle an input from."""
    values: dict        # every input, the toggled one low
    held: int           # state of a flop, else None
    quiet: bool         # no output moves
    partners: tuple     # inputs that flip with it to keep the legal condition


def partners_for(cell, pin, low):
    """The fewest other inputs to flip with PIN so that both ends are legal, or None."""
    others = [p for p in cell.inputs if p != pin and p != cell.clock]
    for size in range(len(others) + 1):
        for chosen in combinations(others, size):
            high = {**low, pin: 1, **{p: 1 - low[p] for p in chosen}}
            if cell.is_legal(high):
                return chosen
    return None


def pin_bases(cell, pin):
    """Legal base states for toggling PIN, quiet ones first, then those with fewest partners.

    An input that the legal condition ties to others (SLEEP and SLEEP_B)
    moves together with the fewest of them. Its edges then share their
    energy, so such a base is never quiet.
    """
    candidates = []
    if cell.kind == "flop":
        for data in assignments([p for p in cell.data_pins if p != pin]):
            for held in (0, 1):
                values = {**data, cell.clock: 0, pin: 0}
                if pin == cell.clock:
                    quiet = cell.ff["next_state"]({**data, cell.state: held}) == held
                else:
                    quiet = True
                candidates.append((values, held, quiet))
    else:
        for side in assignments([p for p in cell.inputs if p != pin]):
            low, high = {**side, pin: 0}, {**side, pin: 1}
            candidates.append((low, None, outputs_of(cell, low) == outputs_of(cell, high)))
    bases = []
    for values, held, quiet in candidates:
        if not cell.is_legal(values):
            continue
        partners = partners_for(cell, pin, values)
        if partners is not None:
            bases.append(Base(values, held, quiet and not partners, partners))
    if not bases:
        raise StageError(f"pins, {pin}, no load: no legal state lets it toggle")
    bases.sort(key=lambda base: (not base.quiet, len(base.partners)))
    return bases


def pin_session(bench, pin, base, name):
    """PIN rises and falls from BASE at each input slew."""
    cell = bench.cell
    others = {p: v for p, v in base.values.items() if p != pin}
    if base.held is not None:
        others[cell.state] = base.held
    where = f"{pin} with {state_text(others)}"
    if base.partners:
        where += f", {' and '.join(base.partners)} flipping with it"
    with stage("pins", where, "no load"):
        return pin_runs(bench, pin, base, name)


def pin_runs(bench, pin, base, name):
    cell = bench.cell
    values, held = base.values, base.held
    runs, windows = [], []
    for slew in SLEWS:
        if cell.kind == "flop":
            edges, first = reach(cell, held, values, 0.1e-9, bench.lead)
            start = {**loader(cell, held), cell.clock: 0}
        else:
            edges, first, start = [], 0.1e-9, dict(values)
        first += 0.5e-9
        half = 1.5e-9 + ramp(slew)
        stop = first + 2 * half
        for moving in (pin, *base.partners):
            low = values[moving]
            edges += [(first, moving, 1 - low, slew), (first + half, moving, low, slew)]
        runs.append(spice.Run(f"{pin} slew {slew:.3g}", bench.stimulus(start, edges, stop),
                              {}, stop, step_for(ramp(slew), ramp(FAST))))
        windows.append(((first, first + half), (first + half, stop)))
    waves = bench.run(name, runs)
    results = []
    swing = bench.level(pin)
    for wave, ((rise_start, rise_stop), (fall_start, fall_stop)) in zip(waves, windows):
        time, power = wave["time"], bench.power(wave)
        entry = {}
        for sense, start, stop in (("rise", rise_start, rise_stop), ("fall", fall_start, fall_stop)):
            charge = -measure.integral(time, wave[f"i:{pin}"], start, stop)
            base_power = measure.mean(time, power, stop - 0.2e-9, stop)
            entry[sense] = {"capacitance": abs(charge) / swing,
                            "energy": measure.integral(time, power, start, stop) - base_power * (stop - start)}
        results.append(entry)
    return results


def pins(bench, pool):
    """Capacitance of every input, and its energy where no output moves."""
    cell = bench.cell
    submitted = {}
    for pin in cell.inputs:
        bases = pin_bases(cell, pin)
        quiet = [base for base in bases if base.quiet]
        chosen = quiet or bases[:1]
        submitted[pin] = (bool(quiet), [pool.submit(pin_session, bench, pin, base, f"pin.{pin}.{number}")
                                        for number, base in enumerate(chosen)])
    return lambda: pin_tables(cell, submitted)


def pin_tables(cell, submitted):
    found = {}
    for pin, (quiet, jobs) in submitted.items():
        results = [job.result() for job in jobs]
        first = results[0][CAPACITANCE_SLEW]
        entry = {"rise_capacitance": first["rise"]["capacitance"],
                 "fall_capacitance": first["fall"]["capacitance"]}
        entry["capacitance"] = (entry["rise_capacitance"] + entry["fall_capacitance"]) / 2
        if quiet and not cell.pins_only:
            entry["index_1"] = SLEWS
            for sense in ("rise", "fall"):
                entry[f"{sense}_power"] = [worst(result[i][sense]["energy"] for result in results)
                                           for i in range(len(SLEWS))]
        found[pin] = entry
    return found


# ---- leakage -------------------------------------------------------------
def leakage_states(cell):
    """(input values, held state, when) of every static state."""
    states = []
    for values in cell.input_states():
        if cell.kind == "flop":
            for held in (0, 1):
                names = dict(values, **outputs_of(cell, values, held))
                order = list(cell.inputs) + [output.name for output in cell.outputs]
                states.append((values, held, when_text(names, order)))
        else:
            states.append((values, None, when_text(values, list(cell.inputs))))
    return states


def leakage(bench):
    """Static power of each state.

    A cell without state is solved at its operating point, because stacked
    off devices leave nodes that take microseconds to settle in a transient.
    A flop is set by clock pulses and read after SETTLE.
    """
    states = leakage_states(bench.cell)
    with stage("leakage", "states " + ", ".join(when for _, _, when in states), "no load"):
        return leakage_runs(bench, states)


def leakage_runs(bench, states):
    cell = bench.cell
    if cell.kind != "flop":
        runs = [spice.Run(when, bench.stimulus(values, [], 1e-9), {}, 1e-9, 1e-9, op=True)
                for values, _, when in states]
        waves = bench.run("leakage", runs)
        return [{"when": when, "value": float(bench.power(wave)[0])}
                for (_, _, when), wave in zip(states, waves)]
    edges, windows, now = [], [], 0.1e-9
    for values, held, _ in states:
        more, now = reach(cell, held, values, now, bench.lead)
        edges += more
        windows.append((now + 0.8 * SETTLE, now + SETTLE))
        now += SETTLE + 0.1e-9
    start = {**loader(cell, states[0][1]), cell.clock: 0}
    run = spice.Run("leakage", bench.stimulus(start, edges, now), {}, now, SETTLE / 1000)
    wave = bench.run("leakage", [run])[0]
    power = bench.power(wave)
    found = []
    for (values, held, when), (begin, end) in zip(states, windows):
        with stage("leakage", f"state {when}", "no load"):
            found.append({"when": when, "value": measure.mean(wave["time"], power, begin, end)})
    return found


def switch_leakage(bench):
    """Static power of a switch with its control on and off.

    While the switch is off its output rail is held at 0 V, so that its
    off-current flows from the source rail. While it is on, the output
    rail has no source and no load.
    """
    cell = bench.cell
    switch = cell.switch
    states = leakage_states(cell)
    found = []
    with stage("leakage", "states " + ", ".join(when for _, _, when in states), "no load"):
        for number, (values, _, when) in enumerate(states):
            supplies = dict(bench.supplies)
            if switch["off"](values):
                supplies[switch["output"]] = 0.0
            else:
                del supplies[switch["output"]]
            run = spice.Run(when, bench.stimulus(values, [], 1e-9), {}, 1e-9, 1e-9, op=True)
            wave = bench.run(f"leakage.{number}", [run], supplies=supplies)[0]
            found.append({"when": when, "value": float(bench.power(wave, supplies)[0])})
    return found


# ---- constraints -----------------------------------------------------------
def constraint_cases(cell, pin, kind, new):
    """(side data, held state, expected, moves) for one constrained edge of PIN.

    Setup passes when the clock takes the new value of PIN and hold when it
    takes the old one. Cases where the passing output moves are preferred,
    because only they show a push-out.
    """
    next_state = cell.ff["next_state"]
    others = [p for p in cell.data_pins if p != pin]
    cases = []
    for side in assignments(others):
        for held in (0, 1):
            after_new = next_state({**side, pin: new, cell.state: held})
            after_old = next_state({**side, pin: 1 - new, cell.state: held})
            if after_new == after_old:
                continue
            expected = after_new if kind == "setup" else after_old
            cases.append((side, held, expected, expected != held))
    moving = [case for case in cases if case[3]]
    return moving or cases


def follows(cell, pin):
    """Whether PIN's trials run on through the next falling clock.

    A retention pin that falls just after the rising edge can close the
    balloon on the old bit, and the slave takes that bit back from the
    balloon by the time the clock falls, so Q and the balloon are judged
    after that edge.
    """
    return bool(cell.retention) and pin == cell.retention["pin"]


def constraint_run(bench, pin, kind, new, case, clock_slew, pin_slew, offset, load):
    """One trial: PIN moves OFFSET before (setup) or after (hold) the clock."""
    cell = bench.cell
    side, held, _, _ = case
    clk = cell.clock
    values = {**side, pin: 1 - new, clk: 0}
    edges, now = reach(cell, held, values, 0.1e-9, bench.lead)
    reach_end = now + 0.3e-9
    middle = reach_end + max(bench.search[1], -bench.search[0]) + ramp(pin_slew) + ramp(clock_slew) + 1e-9
    edge_middle = middle - offset if kind == "setup" else middle + offset
    edges.append((edge_middle - ramp(pin_slew) / 2, pin, new, pin_slew))
    edges.append((middle - ramp(clock_slew) / 2, clk, 1, clock_slew))
    # clear of every constrained edge that the search can place
    stop = middle + ramp(clock_slew) / 2 + ramp(pin_slew) / 2 + 1.5e-9
    if follows(cell, pin):
        edges.append((stop, clk, 0, clock_slew))
        stop += ramp(clock_slew) + FOLLOW_SETTLE
    start = {**loader(cell, held), clk: 0}
    run = spice.Run(f"{pin} {kind} offset {offset:.4g}", bench.stimulus(start, edges, stop),
                    {output.name: load for output in cell.outputs}, stop,
                    CONSTRAINT_STEP)
    return run, middle


def balloon_holds(bench, wave, expected):
    """Whether every balloon node ends within 10% of its rail for the EXPECTED state."""
    cell = bench.cell
    swing = bench.level(cell.retention["pin"])
    for node, state in bench.balloon.items():
        if f"node:{node}" not in wave:
            raise CharacteriseError(f"no waveform of balloon node {node}")
        value = expected if state == cell.ff["state"][0] else 1 - expected
        final = measure.level_at(wave["time"], wave[f"node:{node}"], wave["time"][-1])
        if abs(final - value * swing) > 0.1 * swing:
            return False
    return True


def judge(bench, wave, middle, case, reference, balloon=False):
    """Pass, and the clock-to-output delay, of one trial; BALLOON judges the balloon nodes too."""
    cell = bench.cell
    _, held, expected, moves = case
    time = wave["time"]
    output = cell.outputs[0]
    swing = bench.level(output.name)
    value = output.function({cell.ff["state"][0]: expected, cell.ff["state"][1]: 1 - expected})
    final = measure.level_at(time, wave[output.name], time[-1])
    if abs(final - value * swing) > 0.1 * swing:
        return False, None
    if balloon and not balloon_holds(bench, wave, expected):
        return False, None
    if not moves:
        during = wave[output.name][time >= middle - 1e-9]
        far = (during.min() < 0.5 * swing) if value else (during.max() > 0.5 * swing)
        return not far, None
    try:
        crossed = measure.crossing(time, wave[output.name], 0.5 * swing, bool(value), middle - 2e-9) - middle
    except measure.MeasureError:
        return False, None
    if reference is not None and crossed > (1 + PUSHOUT) * reference:
        return False, crossed
    return True, crossed


def constraint_search(bench, pin, kind, new, case, load, name):
    """Bisection of each 3 by 3 point: the least passing offset."""
    points = [(c, p) for c in CONSTRAINT_SLEWS for p in CONSTRAINT_SLEWS]
    low = [bench.search[0]] * len(points)
    high = [bench.search[1]] * len(points)
    reference = [None] * len(points)

    def trial(offsets, step):
        plans = [constraint_run(bench, pin, kind, new, case, c, p, offset, load)
                 for (c, p), offset in zip(points, offsets)]
        waves = bench.run(f"{name}.{step}", [run for run, _ in plans], CONSTRAINT_RELTOL)
        return [judge(bench, wave, middle, case, ref, follows(bench.cell, pin))
                for wave, (_, middle), ref in zip(waves, plans, reference)]

    where = f"{pin} {kind} {'rising' if new else 'falling'} against {bench.cell.clock} with " \
            + state_text({**case[0], bench.cell.state: case[1]})
    with stage("constraints", where, load_text(load)):
        # ends of the range
        for k, (passed, delay) in enumerate(trial(high, "high")):
            if not passed:
                raise CharacteriseError(f"fails even {high[k]:.3g} s away, {point_text(points[k])}")
            reference[k] = delay
        for k, (passed, _) in enumerate(trial(low, "low")):
            if passed:
                raise CharacteriseError(f"passes even at {low[k]:.3g} s, {point_text(points[k])}")

        for step in range(STEPS):
            middle = [(a + b) / 2 for a, b in zip(low, high)]
            for k, (passed, _) in enumerate(trial(middle, step)):
                if passed:
                    high[k] = middle[k]
                else:
                    low[k] = middle[k]
    return [high[k:k + 3] for k in range(0, len(points), 3)]


def point_text(point):
    clock_slew, pin_slew = point
    return f"clock slew {clock_slew * 1e12:.4g} ps, pin slew {pin_slew * 1e12:.4g} ps"


def constraints(bench, drive, pool):
    """Setup and hold of each data input against the clock, worst case."""
    cell = bench.cell
    # the least load lets a disturbed output swing furthest
    load = LOAD_SHARES[0] * min(entry["max_capacitance"] for entry in drive.values())
    if len(cell.outputs) != 1:
        outputs = ", ".join(output.name for output in cell.outputs)
        raise StageError(f"constraints, outputs {outputs}, {load_text(load)}: "
                         "constraints are searched on flops with one output")
    submitted = []
    for pin in cell.data_pins:
        for kind in ("setup", "hold"):
            entry = {"pin": pin, "related": cell.clock, "type": f"{kind}_rising",
                     "index_1": CONSTRAINT_SLEWS, "index_2": CONSTRAINT_SLEWS}
            for new, key in ((1, "rise_constraint"), (0, "fall_constraint")):
                cases = constraint_cases(cell, pin, kind, new)
                entry[key] = [pool.submit(constraint_search, bench, pin, kind, new, case, load,
                                          f"{kind}.{pin}.{key.split('_')[0]}.{number}")
                              for number, case in enumerate(cases)]
            submitted.append(entry)
    return lambda: constraint_tables(submitted)


def constraint_tables(submitted):
    found = []
    for entry in submitted:
        for key in ("rise_constraint", "fall_constraint"):
            tables = [job.result() for job in entry[key]]
            if not tables:
                del entry[key]
                continue
            entry[key] = [[worst(table[i][j] for table in tables) for j in range(3)] for i in range(3)]
        if "rise_constraint" in entry or "fall_constraint" in entry:
            found.append(entry)
    return found


# ---- pulse width -----------------------------------------------------------
def pulse_cases(cell):
    """(data inputs, held state) under which one clock pulse changes the state."""
    cases = [(data, held) for data in assignments(cell.data_pins) for held in (0, 1)
             if cell.ff["next_state"]({**data, cell.state: held}) != held]
    if not cases:
        raise CharacteriseError(f"{cell.name}: no inputs let a clock pulse change {cell.state}")
    return cases


def output_level(bench, state):
    """Volts of the flop's output while it holds STATE."""
    cell = bench.cell
    output = cell.outputs[0]
    value = output.function({cell.ff["state"][0]: state, cell.ff["state"][1]: 1 - state})
    return value * bench.level(output.name)


def pulse_run(bench, high, case, slew, width, load, settle):
    """One trial: a clock pulse of WIDTH between its 50% points.

    D is new and settled before the pulse. A high pulse follows a long low
    clock, so the master already holds D, and a low pulse follows a long
    high one, so the master must take D inside the pulse.
    """
    cell = bench.cell
    data, held = case
    clk = cell.clock
    rest = 0 if high else 1
    edges, now = reach(cell, held, {**data, clk: rest}, 0.1e-9, bench.lead)
    lead = max(PULSE_LEAD, bench.lead)
    first = now + lead + ramp(slew) / 2
    rise = first - ramp(slew) / 2
    # at the floor the second edge starts where the first ends, to the last bit
    edges.append((rise, clk, 1 - rest, slew))
    edges.append((rise + ramp(slew) + max(0.0, width - ramp(slew)), clk, rest, slew))
    stop = first + width + ramp(slew) + settle
    start = {**loader(cell, held), clk: 0}
    run = spice.Run(f"{clk} {'high' if high else 'low'} pulse {width:.4g} slew {slew:.3g}",
                    bench.stimulus(start, edges, stop), {output.name: load for output in cell.outputs},
                    stop, CONSTRAINT_STEP)
    return run, now + lead / 2


def pulse_judge(bench, wave, case, before):
    """Whether the flop held its old state before the pulse and the new one at the run's end."""
    cell = bench.cell
    data, held = case
    output = cell.outputs[0].name
    if output not in wave or "time" not in wave:
        raise CharacteriseError(f"no waveform of {output} in a pulse trial")
    time, volts = wave["time"], wave[output]
    swing = bench.level(output)
    old = measure.level_at(time, volts, before)
    if abs(old - output_level(bench, held)) > 0.1 * swing:
        raise CharacteriseError(f"{output} is at {old:.3g} V before the pulse, "
                                f"not at the old state's {output_level(bench, held):.3g} V")
    new = cell.ff["next_state"]({**data, cell.state: held})
    final = measure.level_at(time, volts, time[-1])
    return abs(final - output_level(bench, new)) <= 0.1 * swing


def pulse_search(bench, high, case, load, settle, name):
    """Bisection at each clock slew: the least width whose pulse moves the flop.

    A width is never searched below the clock's full ramp, where the pulse
    would not reach the rail. Where that width already passes it is the result.
    """
    floors = [ramp(slew) for slew in CONSTRAINT_SLEWS]
    low = list(floors)
    top = [floor + PULSE_SPAN for floor in floors]

    def trial(points, widths, step):
        plans = [pulse_run(bench, high, case, CONSTRAINT_SLEWS[k], width, load, settle)
                 for k, width in zip(points, widths)]
        waves = bench.run(f"{name}.{step}", [run for run, _ in plans], CONSTRAINT_RELTOL)
        if len(waves) != len(plans):
            raise CharacteriseError(f"{len(waves)} waveforms for {len(plans)} pulse trials")
        return [pulse_judge(bench, wave, case, before) for wave, (_, before) in zip(waves, plans)]

    every = range(len(floors))
    where = f"{bench.cell.clock} {'high' if high else 'low'} pulse with " \
            + state_text({**case[0], bench.cell.state: case[1]})
    with stage("pulse width", where, load_text(load)):
        for k, passed in zip(every, trial(every, top, "top")):
            if not passed:
                raise CharacteriseError(f"fails even at {top[k] * 1e9:.4g} ns, "
                                        f"clock slew {CONSTRAINT_SLEWS[k] * 1e12:.4g} ps")
        floored = trial(every, floors, "floor")
        open_points = [k for k in every if not floored[k]]
        for step in range(STEPS if open_points else 0):
            middle = [(low[k] + top[k]) / 2 for k in open_points]
            for k, width, passed in zip(open_points, middle, trial(open_points, middle, step)):
                if passed:
                    top[k] = width
                else:
                    low[k] = width
    return [floors[k] if floored[k] else top[k] for k in every]


def pulse_widths(bench, drive, pool):
    """High and low pulse widths of the clock, each the worst over the states that a pulse moves."""
    cell = bench.cell
    load = LOAD_SHARES[0] * min(entry["max_capacitance"] for entry in drive.values())
    settle = PULSE_SETTLE + max(entry["lag"] for entry in drive.values())
    entry = {"pin": cell.clock, "related": cell.clock, "type": "min_pulse_width",
             "index_1": CONSTRAINT_SLEWS}
    for high, key in ((True, "rise_constraint"), (False, "fall_constraint")):
        entry[key] = [pool.submit(pulse_search, bench, high, case, load, settle,
                                  f"pulse.{key.split('_')[0]}.{number}")
                      for number, case in enumerate(pulse_cases(cell))]
    return lambda: pulse_table(entry)


def pulse_table(entry):
    found = dict(entry)
    for key in ("rise_constraint", "fall_constraint"):
        widths = [job.result() for job in entry[key]]
        found[key] = [worst(width[i] for width in widths) for i in range(len(entry["index_1"]))]
    return found


# ---- cell ----------------------------------------------------------------
def characterise(cell, netlist, corner, work, workers, lead=DATA_LEAD, search=SEARCH):
    """Every figure of CELL at CORNER, as a JSON-ready dict in SI units."""
    bench = Bench(cell, netlist, corner, work, lead, search)
    result = {"cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
              "supplies": bench.supplies}
    if cell.kind == "physical":
        return result
    with ThreadPoolExecutor(max_workers=workers) as pool:
        if cell.pins_only:
            result["pins"] = pins(bench, pool)()
            if cell.kind == "switch":
                result["leakage"] = switch_leakage(bench)
            return result
        arcs = flop_arcs(cell) if cell.kind == "flop" else logic_arcs(cell)
        drive = probe(bench, arcs, pool)
        collect_tables = [(arc, tables(bench, arc, drive[arc["output"]], pool)) for arc in arcs]
        collect_constraints = constraints(bench, drive, pool) if cell.kind == "flop" else None
        collect_pulses = pulse_widths(bench, drive, pool) if cell.kind == "flop" else None
        collect_pins = pins(bench, pool)
        leak = pool.submit(leakage, bench)

        result["outputs"] = {name: {"max_capacitance": entry["max_capacitance"], "arcs": []}
                             for name, entry in drive.items()}
        for arc, collect in collect_tables:
            public = {key: arc[key] for key in ("related", "type", "when", "sense")}
            result["outputs"][arc["output"]]["arcs"].append({**public, **collect()})
        result["pins"] = collect_pins()
        if collect_constraints:
            result["constraints"] = collect_constraints() + [collect_pulses()]
        result["leakage"] = leak.result()
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ivsleep.characterise", description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True, help="extracted netlist holding .subckt CELL")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--describe", help="cell description (default cells/CELL/CELL.yaml)")
    parser.add_argument("--corners", default="signoff/ivsleep.limits.toml",
                        help="TOML file whose [[corner]] entries name the corners")
    parser.add_argument("--out", help="JSON result (default build/char/CORNER/CELL.json)")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice sessions at once")
    parser.add_argument("--lead", type=float, default=DATA_LEAD,
                        help=f"seconds from a flop's data to a clock edge that loads or is measured "
                             f"(default {DATA_LEAD:g})")
    # a negative value is given as --search-low=-3e-9, since argparse reads -3e-9 as an option
    parser.add_argument("--search-low", type=float, default=SEARCH[0],
                        help=f"seconds from which setup and hold are searched (default {SEARCH[0]:g})")
    parser.add_argument("--search-high", type=float, default=SEARCH[1],
                        help=f"seconds up to which setup and hold are searched (default {SEARCH[1]:g})")
    args = parser.parse_args(argv)

    describe = args.describe or f"cells/{args.cell}/{args.cell}.yaml"
    out = Path(args.out or f"build/char/{args.corner}/{args.cell}.json")
    work = out.with_suffix("")
    shutil.rmtree(work, ignore_errors=True)
    out.unlink(missing_ok=True)
    began = clock.time()
    try:
        if not Path(args.netlist).is_file():
            raise CharacteriseError(f"no netlist {args.netlist}")
        if args.jobs < 1:
            raise CharacteriseError("-j must be at least 1")
        if not args.lead >= DATA_LEAD:
            raise CharacteriseError(f"--lead must be at least {DATA_LEAD:g} s")
        if not (args.search_low <= SEARCH[0] and args.search_high >= SEARCH[1]):
            raise CharacteriseError(f"the search must hold {SEARCH[0]:g} s to {SEARCH[1]:g} s")
        if shutil.which("ngspice") is None:
            raise CharacteriseError("ngspice is not on PATH")
        cell = celldesc.load(describe, args.cell)
        corner = spice.load_corner(args.corners, args.corner)
        result = characterise(cell, args.netlist, corner, work, args.jobs, args.lead,
                              (args.search_low, args.search_high))
    except (CharacteriseError, celldesc.DescriptionError, spice.SpiceError,
            measure.MeasureError) as error:
        print(f"characterise: {args.cell} at {args.corner}: {error}", file=sys.stderr)
        return 1
    result["seconds"] = round(clock.time() - began, 1)
    result["command"] = " ".join(["python -m ivsleep.characterise"] + (argv or sys.argv[1:]))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    print(f"characterise: {args.cell} at {args.corner}: {result['seconds']} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
