# ------------------------------------------------------------------
# magfile.py    reads rectangles and properties of a .mag file
# ------------------------------------------------------------------
from pathlib import Path

UM = 0.005   # one internal unit at magscale 1 2


def read(path):
    """Return (rectangles by layer in um, properties, lines)."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0] != "magic" or "magscale 1 2" not in lines:
        raise ValueError(f"{path} is not a .mag file at magscale 1 2")
    layers, properties, layer = {}, {}, None
    for line in lines:
        if line.startswith("<< "):
            layer = line[3:-3]
        elif line.startswith("rect ") and layer:
            x1, y1, x2, y2 = (int(v) * UM for v in line.split()[1:5])
            layers.setdefault(layer, []).append((round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3)))
        elif line.startswith("string ") and layer == "properties":
            _, key, *value = line.split()
            properties[key] = value
    return layers, properties, lines
