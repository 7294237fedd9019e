import re

from .geometry import Rect

HEADER = re.compile(r"^<< (\S+) >>$")


def read_layers(path):
    """Rectangles of every layer of a .mag file, in internal units."""
    layers = {}
    current = None
    # magic writes a file in lambda (10 nm) unless a coordinate needs the finer 5 nm grid
    scale = 2
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if line.startswith("magscale "):
                numerator, denominator = (int(v) for v in line.split()[1:3])
                scale = 2 * numerator // denominator
                continue
            match = HEADER.match(line)
            if match:
                current = match.group(1)
                continue
            if current and line.startswith("rect "):
                x1, y1, x2, y2 = (int(v) * scale for v in line.split()[1:5])
                layers.setdefault(current, []).append(Rect(x1, y1, x2, y2))
    return layers
