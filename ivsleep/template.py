# ------------------------------------------------------------------
# template.py    reads and checks the row template
# ------------------------------------------------------------------
"""Row template reader, with writers for Magic's Tcl and the site LEF."""

import argparse
import sys
from pathlib import Path

import yaml

GRID_UM = 0.005          # Magic's internal unit at magscale 1 2
MET2_SPACE_UM = 0.14     # met2.2 of the kit's rules
IMPLANT_UM = 0.38        # nsdm.1, nsdm.2, psdm.1 and psdm.2
EPSILON = 1e-9


class TemplateError(ValueError):
    pass


# ---- reading -----------------------------------------------------

def _node(tree, keys):
    node = tree
    for key in keys:
        if not isinstance(node, dict) or key not in node:
            raise TemplateError("missing " + ".".join(keys))
        node = node[key]
    return node


def _number(tree, *keys):
    node = _node(tree, keys)
    if isinstance(node, bool) or not isinstance(node, (int, float)):
        raise TemplateError(".".join(keys) + " is not a number")
    return float(node)


def _text(tree, *keys):
    node = _node(tree, keys)
    if not isinstance(node, str) or not node:
        raise TemplateError(".".join(keys) + " is not a name")
    return node


def _on_grid(value, what):
    steps = value / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise TemplateError(f"{what} = {value} is off the {GRID_UM} um grid")


def load(path):
    """Read the template and return a checked dict of plain values."""
    try:
        tree = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as error:
        raise TemplateError(f"cannot read {path}: {error}") from error
    if not isinstance(tree, dict):
        raise TemplateError(f"{path} holds no mapping")

    site = {
        "name": _text(tree, "site", "name"),
        "class": _text(tree, "site", "class"),
        "symmetry": _text(tree, "site", "symmetry"),
        "width": _number(tree, "site", "width"),
        "height": _number(tree, "site", "height"),
    }
    horizontal = {key: _number(tree, "tracks", "horizontal", key)
                  for key in ("count", "pitch", "offset")}
    vertical = {key: _number(tree, "tracks", "vertical", key)
                for key in ("pitch", "offset")}

    rails = {}
    for net in ("VGND", "VPWR"):
        rails[net] = {"layer": _text(tree, "rails", net, "layer"),
                      "centre": _number(tree, "rails", net, "centre"),
                      "width": _number(tree, "rails", net, "width")}
    stripes = {}
    for net in ("VDD", "KVDD"):
        stripes[net] = {"layer": _text(tree, "stripes", net, "layer"),
                        "centre": _number(tree, "stripes", net, "centre"),
                        "width": _number(tree, "stripes", net, "width"),
                        "track": _number(tree, "stripes", net, "track")}

    result = {
        "site": site,
        "horizontal": horizontal,
        "vertical": vertical,
        "rails": rails,
        "stripes": stripes,
        "met2_free": _number(tree, "met2_free", "bottom"),
        "nwell": _number(tree, "nwell", "bottom"),
        "nwell_net": _text(tree, "nwell", "net"),
        "marker": _text(tree, "marker", "layer"),
        "implants": {name: {side: _number(tree, "implants", name, side)
                            for side in ("bottom", "top")}
                     for name in ("nsdm", "psdm")},
        "pin": {"layer": _text(tree, "pins", "layer"),
                "width": _number(tree, "pins", "width"),
                "height": _number(tree, "pins", "height")},
    }
    check(result)
    return result


# ---- rules -------------------------------------------------------

def check(t):
    """Raise TemplateError on the first rule that the numbers break."""
    site = t["site"]
    height = site["height"]
    lengths = [("site.width", site["width"]), ("site.height", height),
               ("tracks.horizontal.pitch", t["horizontal"]["pitch"]),
               ("tracks.vertical.pitch", t["vertical"]["pitch"])]
    lengths += [(f"rails.{net}.width", rail["width"]) for net, rail in t["rails"].items()]
    lengths += [(f"stripes.{net}.width", s["width"]) for net, s in t["stripes"].items()]
    for name, value in lengths:
        if value <= 0:
            raise TemplateError(f"{name} = {value} must be positive")
        _on_grid(value, name)

    if abs(site["width"] - t["vertical"]["pitch"]) > EPSILON:
        raise TemplateError("site.width differs from the vertical track pitch")

    tracks = t["horizontal"]
    if tracks["count"] != int(tracks["count"]) or tracks["count"] < 1:
        raise TemplateError("tracks.horizontal.count is not a whole number")
    last = tracks["offset"] + (tracks["count"] - 1) * tracks["pitch"]
    if tracks["offset"] < 0 or last > height + EPSILON:
        raise TemplateError("horizontal tracks run past the site height")

    if abs(t["rails"]["VGND"]["centre"]) > EPSILON:
        raise TemplateError("rails.VGND.centre must be 0 (the bottom edge)")
    if abs(t["rails"]["VPWR"]["centre"] - height) > EPSILON:
        raise TemplateError("rails.VPWR.centre must equal site.height (the top edge)")

    if not 0 < t["nwell"] < height:
        raise TemplateError("nwell.bottom must lie inside the site")
    if not 0 < t["met2_free"] < height:
        raise TemplateError("met2_free.bottom must lie inside the site")

    nsdm, psdm = t["implants"]["nsdm"], t["implants"]["psdm"]
    for name, band in (("nsdm", nsdm), ("psdm", psdm)):
        _on_grid(band["bottom"], f"implants.{name}.bottom")
        _on_grid(band["top"], f"implants.{name}.top")
        if band["top"] - band["bottom"] < IMPLANT_UM - EPSILON:
            raise TemplateError(f"implants.{name} is narrower than {IMPLANT_UM} um")
        if band["bottom"] < IMPLANT_UM / 2 - EPSILON or band["top"] > height - IMPLANT_UM / 2 + EPSILON:
            raise TemplateError(f"implants.{name} comes within {IMPLANT_UM / 2} um of a rail edge")
    if nsdm["top"] > psdm["bottom"] + EPSILON:
        raise TemplateError("implants.nsdm overlaps implants.psdm")

    spans = []
    for net, stripe in t["stripes"].items():
        centre = tracks["offset"] + stripe["track"] * tracks["pitch"]
        if abs(centre - stripe["centre"]) > EPSILON:
            raise TemplateError(f"stripes.{net}.centre is not on track {stripe['track']:g}")
        low = stripe["centre"] - stripe["width"] / 2
        high = stripe["centre"] + stripe["width"] / 2
        if low < t["rails"]["VGND"]["width"] / 2 - EPSILON:
            raise TemplateError(f"stripes.{net} reaches below the VGND rail's edge")
        if high > t["met2_free"] + EPSILON:
            raise TemplateError(f"stripes.{net} reaches into the met2-free band")
        spans.append((low, high, net))

    spans.sort()
    for (low_a, high_a, net_a), (low_b, high_b, net_b) in zip(spans, spans[1:]):
        if low_b - high_a < MET2_SPACE_UM - EPSILON:
            raise TemplateError(f"stripes {net_a} and {net_b} are closer than {MET2_SPACE_UM} um")


# ---- writers -----------------------------------------------------

def to_tcl(t):
    """Tcl that sets the array ::ivs for Magic's generators."""
    site, rails, stripes = t["site"], t["rails"], t["stripes"]
    values = [
        ("site_name", site["name"]),
        ("site_width", site["width"]),
        ("site_height", site["height"]),
        ("track_pitch", t["horizontal"]["pitch"]),
        ("track_offset", t["horizontal"]["offset"]),
        ("grid_pitch", t["vertical"]["pitch"]),
        ("grid_offset", t["vertical"]["offset"]),
        ("rail_width", rails["VGND"]["width"]),
        ("vdd_centre", stripes["VDD"]["centre"]),
        ("vdd_width", stripes["VDD"]["width"]),
        ("kvdd_centre", stripes["KVDD"]["centre"]),
        ("kvdd_width", stripes["KVDD"]["width"]),
        ("met2_free", t["met2_free"]),
        ("nwell_bottom", t["nwell"]),
        ("nsdm_bottom", t["implants"]["nsdm"]["bottom"]),
        ("nsdm_top", t["implants"]["nsdm"]["top"]),
        ("psdm_bottom", t["implants"]["psdm"]["bottom"]),
        ("psdm_top", t["implants"]["psdm"]["top"]),
        ("pin_width", t["pin"]["width"]),
        ("pin_height", t["pin"]["height"]),
    ]
    lines = ["# Generated by ivsleep/template.py from template/ivsleep_16t.yaml; do not edit."]
    for key, value in values:
        text = value if isinstance(value, str) else f"{value:g}"
        lines.append(f"set {'::ivs(' + key + ')':<20} {text}")
    return "\n".join(lines) + "\n"


def to_site_lef(t):
    site = t["site"]
    return (
        "# Generated by ivsleep/template.py from template/ivsleep_16t.yaml; do not edit.\n"
        "VERSION 5.7 ;\n"
        "BUSBITCHARS \"[]\" ;\n"
        "DIVIDERCHAR \"/\" ;\n\n"
        f"SITE {site['name']}\n"
        f"  CLASS {site['class']} ;\n"
        f"  SYMMETRY {site['symmetry']} ;\n"
        f"  SIZE {site['width']:.3f} BY {site['height']:.3f} ;\n"
        f"END {site['name']}\n\n"
        "END LIBRARY\n"
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["tcl", "site-lef", "check"])
    parser.add_argument("template")
    parser.add_argument("output", nargs="?")
    args = parser.parse_args(argv)
    try:
        t = load(args.template)
    except TemplateError as error:
        print(f"template: {error}", file=sys.stderr)
        return 1
    text = {"tcl": to_tcl, "site-lef": to_site_lef, "check": lambda _: ""}[args.what](t)
    if args.output:
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
