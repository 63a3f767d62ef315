# ------------------------------------------------------------------
# liberty.py    Liberty of one corner from characterisation results
# ------------------------------------------------------------------
"""Writes a corner's Liberty file from the characteriser's JSON and the cell descriptions."""

import argparse
import json
import re
import sys
from pathlib import Path

from ivsleep import blockreport, celldesc, spice
from ivsleep.characterise import MAX_TRANSITION, PUSHOUT
from ivsleep.spice import TEMPLATES

NS, PF, PJ, NW = 1e9, 1e12, 1e12, 1e9

# header words of the library's own Liberty and of the kit's flops
ORIGINS = {"library": {"title": "ivsleep cells", "maker": "make lib", "extractor": "signoff extract"},
           "kit":     {"title": "kit cells for comparison", "maker": "make kit",
                       "extractor": "kit/extract.tcl"}}


class LibertyWriteError(ValueError):
    pass


def number(value):
    return f"{value:.6g}"


def row(values, scale):
    return ", ".join(number(value * scale) for value in values)


def table(kind, template, index_1, index_2, values, scale, scale_2=PF, limit_2=None):
    """A table group; VALUES is a list of rows, or one row for a 1-D table.

    No index may pass the library's max transition, nor a load index the
    pin's max capacitance (LIMIT_2).
    """
    slack = 1 + 1e-9
    if max(index_1) > MAX_TRANSITION * slack:
        raise LibertyWriteError(f"{kind}: index_1 {max(index_1):.4g} s passes the max transition")
    if index_2 and scale_2 == NS and max(index_2) > MAX_TRANSITION * slack:
        raise LibertyWriteError(f"{kind}: index_2 {max(index_2):.4g} s passes the max transition")
    if index_2 and limit_2 is not None and max(index_2) > limit_2 * slack:
        raise LibertyWriteError(f"{kind}: index_2 {max(index_2):.4g} F passes the max capacitance")
    if index_2 is None:
        rows = [values]
        fits = len(values) == len(index_1)
    else:
        rows = values
        fits = len(rows) == len(index_1) and all(len(r) == len(index_2) for r in rows)
    if not fits:
        raise LibertyWriteError(f"{kind}: values do not fit the index")
    return {"kind": kind, "template": template, "index_1": row(index_1, NS),
            "index_2": row(index_2, scale_2) if index_2 else None,
            "rows": [row(r, scale) for r in rows]}


def area(lef, cell):
    """Width times height from the LEF macro's SIZE."""
    try:
        return round(blockreport.cell_area(Path(lef).read_text(), cell), 6)
    except OSError as error:
        raise LibertyWriteError(f"cannot read {lef}: {error}") from error
    except blockreport.ReportError as error:
        raise LibertyWriteError(f"{lef}: {error}") from error


def sdf_condition(text):
    """SDF condition of a when string such as "!SLEEP&SLEEP_B"."""
    terms = []
    for term in text.replace(" ", "").split("&"):
        if not re.fullmatch(r"!?[A-Za-z_][A-Za-z0-9_]*", term):
            raise LibertyWriteError(f"when '{text}' is not a plain product of pins")
        terms.append(f"{term.lstrip('!')}==1'b{0 if term.startswith('!') else 1}")
    return "&&".join(terms)


# ---- one cell ------------------------------------------------------------
def cell_view(cell, result, cell_area):
    view = {"name": cell.name, "area": number(cell_area), "attributes": [], "leakage": [],
            "pg_pins": [], "pins": [], "ff": None}
    attributes = view["attributes"]
    if cell.kind == "physical":
        attributes += ["dont_use   : true;", "dont_touch : true;"]
    if cell.always_on:
        attributes.append("always_on : true;")
    if cell.kind == "switch":
        attributes += ["switch_cell_type : coarse_grain;", "dont_touch       : true;"]
    if cell.kind == "pulldown":
        attributes.append("dont_touch : true;")
    if cell.retention:
        attributes.append('retention_cell : "retention";')

    # ---- supplies --------------------------------------------------
    for name in sorted(cell.pg_pins):
        extra = []
        if cell.switch and name == cell.switch["output"]:
            extra = ["direction       : output;",
                     f'switch_function : "{cell.switch["off"].text}";',
                     f'pg_function     : "{cell.switch["source"]}";']
        elif cell.switch and name == cell.switch["source"]:
            extra = ["direction       : input;"]
        view["pg_pins"].append({"name": name, "type": cell.pg_pins[name], "extra": extra})
    if cell.ff:
        view["ff"] = {"state": cell.ff["state"], "clocked_on": cell.ff["clocked_on"],
                      "next_state": cell.ff["next_state"].text}

    # ---- leakage ---------------------------------------------------
    leaks = result.get("leakage", [])
    if leaks:
        attributes.append(f"cell_leakage_power : {number(max(leak['value'] for leak in leaks) * NW)};")
        view["leakage"] = [{"when": leak["when"], "value": number(leak["value"] * NW)} for leak in leaks]

    # ---- inputs ----------------------------------------------------
    ground = next(name for name, kind in sorted(cell.pg_pins.items()) if kind.endswith("ground"))
    pins = result.get("pins", {})
    constraints = result.get("constraints", [])
    for name, power in cell.inputs.items():
        if name not in pins:
            raise LibertyWriteError(f"{cell.name}: no capacitance of pin {name} in the results")
        entry = pins[name]
        lines = ["direction           : input;",
                 f"capacitance         : {number(entry['capacitance'] * PF)};",
                 f"rise_capacitance    : {number(entry['rise_capacitance'] * PF)};",
                 f"fall_capacitance    : {number(entry['fall_capacitance'] * PF)};",
                 f"related_power_pin   : {power};",
                 f"related_ground_pin  : {ground};",
                 f'power_down_function : "(!{power} + {ground})";']
        if name == cell.clock:
            lines.append("clock               : true;")
        if cell.switch and name == cell.switch["pin"]:
            lines.append("switch_pin          : true;")
        if cell.retention and name == cell.retention["pin"]:
            lines.append(f'retention_pin (save_restore, "{cell.retention["disable"]}");')
        groups = []
        if "rise_power" in entry:
            groups.append({"head": "internal_power ()", "attributes": [], "tables": [
                table("rise_power", "energy_5", entry["index_1"], None, entry["rise_power"], PJ),
                table("fall_power", "energy_5", entry["index_1"], None, entry["fall_power"], PJ)]})
        for constraint in constraints:
            if constraint["pin"] != name:
                continue
            # a pulse width is indexed by the clock's slew alone
            template = "constraint_3x3" if constraint.get("index_2") else "pulse_3"
            tables = [table(key, template, constraint["index_1"], constraint.get("index_2"),
                            constraint[key], NS, NS)
                      for key in ("rise_constraint", "fall_constraint") if key in constraint]
            groups.append({"head": "timing ()", "tables": tables, "attributes": [
                f'related_pin : "{constraint["related"]}";',
                f"timing_type : {constraint['type']};"]})
        view["pins"].append({"name": name, "attributes": lines, "groups": groups})

    # ---- outputs ---------------------------------------------------
    for output in cell.outputs:
        entry = result["outputs"][output.name]
        lines = ["direction           : output;",
                 f'function            : "{output.function.text}";',
                 f"max_capacitance     : {number(entry['max_capacitance'] * PF)};",
                 f"related_power_pin   : {output.power};",
                 f"related_ground_pin  : {ground};",
                 f'power_down_function : "(!{output.power} + {ground})";']
        groups = []
        for arc in entry["arcs"]:
            head = [f'related_pin : "{arc["related"]}";', f"timing_sense : {arc['sense']};"]
            if arc["type"] != "combinational":
                head.append(f"timing_type : {arc['type']};")
            condition = []
            if arc["when"]:
                text = arc["when"].replace(" ", "")
                condition = [f'when : "{text}";', f'sdf_cond : "{sdf_condition(text)}";']
            groups.append({"head": "timing ()", "attributes": head + condition, "tables": [
                table(kind, "delay_5x5", arc["index_1"], arc["index_2"], arc[kind], NS,
                      limit_2=entry["max_capacitance"])
                for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]})
            groups.append({"head": "internal_power ()",
                           "attributes": [f'related_pin : "{arc["related"]}";'] + condition[:1],
                           "tables": [table(kind, "energy_5x5", arc["index_1"], arc["index_2"], arc[kind], PJ,
                                            limit_2=entry["max_capacitance"])
                                      for kind in ("rise_power", "fall_power")]})
        view["pins"].append({"name": output.name, "attributes": lines, "groups": groups})
    return view


# ---- library -------------------------------------------------------------
def write(corner, cells, results, areas, out, command, origin="library"):
    voltages = {}
    for cell, result in zip(cells, results):
        for name, volts in sorted(result["supplies"].items()):
            if voltages.setdefault(name, volts) != volts:
                raise LibertyWriteError(f"{name} is {volts} V in {cell.name} and {voltages[name]} V elsewhere")
        if result["corner"] != corner.name:
            raise LibertyWriteError(f"{cell.name}: results are of {result['corner']}, not {corner.name}")
    text = TEMPLATES.get_template("library.lib.j2").render(
        file=Path(out).name, library=Path(out).stem, corner=corner, command=command,
        origin=ORIGINS[origin],
        voltages={name: number(volts) for name, volts in sorted(voltages.items())},
        max_transition=number(MAX_TRANSITION * NS), pushout=round(PUSHOUT * 100),
        cells=[cell_view(cell, result, cell_area)
               for cell, result, cell_area in zip(cells, results, areas)])
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ivsleep.liberty", description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cells", required=True, help="cell names, separated by commas")
    parser.add_argument("--out", required=True)
    parser.add_argument("--results", default="build/char/{corner}/{cell}.json")
    parser.add_argument("--describe", default="cells/{cell}/{cell}.yaml")
    parser.add_argument("--lef", default="lef/{cell}.lef")
    parser.add_argument("--corners", default="signoff/ivsleep.limits.toml")
    parser.add_argument("--origin", choices=sorted(ORIGINS), default="library",
                        help="whose cells, for the file's header")
    args = parser.parse_args(argv)
    command = " ".join(["python -m ivsleep.liberty"] + list(argv if argv is not None else sys.argv[1:]))
    try:
        corner = spice.load_corner(args.corners, args.corner)
        names = [name for name in args.cells.split(",") if name]
        cells, results, areas = [], [], []
        for name in names:
            cells.append(celldesc.load(args.describe.format(cell=name), name))
            path = Path(args.results.format(corner=args.corner, cell=name))
            try:
                results.append(json.loads(path.read_text()))
            except (OSError, ValueError) as error:
                raise LibertyWriteError(f"cannot read results {path}: {error}") from error
            areas.append(area(args.lef.format(cell=name), name))
        write(corner, cells, results, areas, args.out, command, args.origin)
    except (LibertyWriteError, celldesc.DescriptionError, spice.SpiceError, KeyError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    print(f"liberty: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
