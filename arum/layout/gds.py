import struct
from collections import defaultdict

from .geometry import LayoutError

BGNSTR, STRNAME, ENDSTR = 0x05, 0x06, 0x07
UNITS, BOUNDARY, BOX, LAYER, DATATYPE, XY, ENDEL = 0x03, 0x08, 0x2D, 0x0D, 0x0E, 0x10, 0x11
SHAPES = (BOUNDARY, BOX)


def real8(data):
    sign = -1 if data[0] & 0x80 else 1
    exponent = (data[0] & 0x7F) - 64
    mantissa = int.from_bytes(data[1:8], "big") / 2 ** 56
    return sign * mantissa * 16 ** exponent


def records(data, path):
    position = 0
    while position + 4 <= len(data):
        length, kind = struct.unpack(">HB", data[position:position + 3])
        if length < 4 or position + length > len(data):
            raise LayoutError(f"{path}: broken GDS record at byte {position}")
        yield kind, data[position + 4:position + length]
        position += length


def read(path):
    """Bounding boxes of every boundary and box by structure and (layer, datatype), in um."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise LayoutError(f"{path}: cannot read ({error.strerror})") from None
    shapes = {}
    unit_um = None
    current = name = kind = layer = None
    for record, body in records(data, path):
        if record == UNITS:
            unit_um = real8(body[8:16]) * 1e6
        elif record == BGNSTR:
            current = defaultdict(list)
        elif record == STRNAME:
            name = body.rstrip(b"\0").decode("ascii")
        elif record == ENDSTR:
            shapes[name] = dict(current)
            current = name = None
        elif record in SHAPES:
            kind, layer = record, [None, None]
        elif record == LAYER and kind:
            layer[0] = struct.unpack(">h", body[:2])[0]
        elif record == DATATYPE and kind:
            layer[1] = struct.unpack(">h", body[:2])[0]
        elif record == XY and kind:
            values = struct.unpack(f">{len(body) // 4}i", body)
            xs, ys = values[0::2], values[1::2]
            current[tuple(layer)].append((min(xs), min(ys), max(xs), max(ys)))
        elif record == ENDEL:
            kind = None
    if unit_um is None:
        raise LayoutError(f"{path}: no UNITS record, so it is not a GDS file")
    return {structure: {key: [tuple(v * unit_um for v in box) for box in boxes] for key, boxes in layers.items()}
            for structure, layers in shapes.items()}


DIFF = (65, 20)
LICON = (66, 44)


def column_cuts(layers):
    """Licon cuts of every source and drain column of one generated device, left to right."""
    if DIFF not in layers:
        raise LayoutError("the structure holds no diffusion")
    x1 = min(box[0] for box in layers[DIFF])
    y1 = min(box[1] for box in layers[DIFF])
    x2 = max(box[2] for box in layers[DIFF])
    y2 = max(box[3] for box in layers[DIFF])
    found = defaultdict(int)
    for box in layers.get(LICON, []):
        if x1 <= box[0] and box[2] <= x2 and y1 <= box[1] and box[3] <= y2:
            found[round((box[0] + box[2]) / 2, 3)] += 1
    return [found[x] for x in sorted(found)]
