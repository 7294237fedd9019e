import csv
import io
import math
from dataclasses import dataclass, fields, replace


class SizesError(ValueError):
    pass


@dataclass(frozen=True)
class CellSize:
    cell: int
    target_v: float
    nfet: str
    wn_um: float
    ln_um: float
    fingers_n: int
    pfet: str
    wp_um: float
    lp_um: float
    fingers_p: int
    vth_tt_v: float

    @property
    def name(self):
        return f"tiq_cell_{self.cell:02d}"

    @property
    def gate_area_um2(self):
        return 2 * (self.wn_um * self.ln_um + self.wp_um * self.lp_um)

    def with_widths(self, wn_um, wp_um, finger_w_max):
        return replace(self, wn_um=wn_um, wp_um=wp_um,
                       fingers_n=fingers(wn_um, finger_w_max),
                       fingers_p=fingers(wp_um, finger_w_max))


COLUMNS = [f.name for f in fields(CellSize)]
INTEGER = {"cell", "fingers_n", "fingers_p"}
TEXT = {"nfet", "pfet"}


def fingers(width_um, finger_w_max):
    return max(1, math.ceil(width_um / finger_w_max - 1e-9))


def gray_order(bits):
    """Cells grouped by the Gray bit that reads them: odd k first, t(2^(bits-1)) last."""
    count = 2 ** bits - 1
    order = []
    for level in range(bits):
        step = 2 ** (level + 1)
        order += list(range(2 ** level, count + 1, step))
    return order


def write(path, cells, command):
    buffer = io.StringIO()
    buffer.write(f"# written by: {command}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for item in cells:
        row = []
        for name in COLUMNS:
            value = getattr(item, name)
            row.append(f"{value:.6g}" if isinstance(value, float) else value)
        writer.writerow(row)
    with open(path, "w") as handle:
        handle.write(buffer.getvalue())


def read(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SizesError(f"{path}: cannot read sizes ({error.strerror})") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# written by:"):
        raise SizesError(f"{path}: the first line must name the command that wrote it")
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames is None or [n.strip() for n in reader.fieldnames] != COLUMNS:
        raise SizesError(f"{path}: header must be {','.join(COLUMNS)}")
    cells = []
    for number, row in enumerate(reader, start=3):
        if None in row or any(v is None or v.strip() == "" for v in row.values()):
            raise SizesError(f"{path}:{number}: wrong number of fields")
        values = {}
        for name in COLUMNS:
            raw = row[name].strip()
            try:
                if name in INTEGER:
                    values[name] = int(raw)
                elif name in TEXT:
                    values[name] = raw
                else:
                    values[name] = float(raw)
                    if not math.isfinite(values[name]):
                        raise ValueError
            except ValueError:
                raise SizesError(f"{path}:{number}: {name} = {raw!r} is not a valid value") from None
        cells.append(CellSize(**values))
    if not cells:
        raise SizesError(f"{path}: no cells")
    indices = [c.cell for c in cells]
    if indices != list(range(1, len(cells) + 1)):
        raise SizesError(f"{path}: cells must be numbered 1 to {len(cells)} in order")
    if (len(cells) + 1) & len(cells):
        raise SizesError(f"{path}: {len(cells)} cells is not 2^bits - 1")
    return cells


def bits_of(cells):
    return int(round(math.log2(len(cells) + 1)))
