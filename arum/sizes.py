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


def read(path, kit=None):
    """Cells of a sizes file; with a kit, every row is also held to the kit's devices and bounds."""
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
    where = {}
    for number, row in enumerate(reader, start=3):
        if None in row or any(v is None or v.strip() == "" for v in row.values()):
            raise SizesError(f"{path}, line {number}: wrong number of fields")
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
                raise SizesError(f"{path}, line {number}: {name} = {raw!r} is not a valid value") from None
        item = CellSize(**values)
        if item.cell in where:
            raise SizesError(f"{path}, line {number}: cell {item.cell} again, first on line {where[item.cell]}")
        where[item.cell] = number
        cells.append(item)
    if not cells:
        raise SizesError(f"{path}: no cells")
    check_numbering(path, cells, where)
    if kit is not None:
        for item in cells:
            problems = row_problems(kit, item)
            if problems:
                raise SizesError(f"{path}, line {where[item.cell]} (cell {item.cell}): " + "; ".join(problems))
    return cells


def check_numbering(path, cells, where):
    indices = [c.cell for c in cells]
    bad = [k for k in indices if k < 1]
    if bad:
        raise SizesError(f"{path}, line {where[bad[0]]}: cell {bad[0]} is not a cell number; cells count from 1")
    missing = sorted(set(range(1, max(indices) + 1)) - set(indices))
    if missing:
        shown = ", ".join(str(k) for k in missing[:5]) + (" and more" if len(missing) > 5 else "")
        raise SizesError(f"{path}: no row for cell {shown}; the rows must number the cells 1 to "
                         f"{max(indices)}")
    for previous, item in zip(cells, cells[1:]):
        if item.cell != previous.cell + 1:
            raise SizesError(f"{path}, line {where[item.cell]}: cell {item.cell} follows cell {previous.cell}; "
                             "the rows must be in cell order")
    if (len(cells) + 1) & len(cells):
        raise SizesError(f"{path}: {len(cells)} cells is not 2^bits - 1")


def row_problems(kit, item):
    """What is wrong with one row against the kit, each problem naming its field."""
    from . import bins

    problems = []
    for name in ("target_v", "vth_tt_v"):
        value = getattr(item, name)
        if not value > 0:
            problems.append(f"{name} = {value:g} must be above 0 V")
    for polarity, role, w_name, l_name, nf_name in (("n", "nfet", "wn_um", "ln_um", "fingers_n"),
                                                    ("p", "pfet", "wp_um", "lp_um", "fingers_p")):
        device, w, l, nf = (getattr(item, name) for name in (role, w_name, l_name, nf_name))
        own = [f for f in (kit.nfets if polarity == "n" else kit.pfets) if f.name == device]
        if not own:
            other = [f.name for f in kit.nfets + kit.pfets if f.name == device]
            kind = "a pfet" if polarity == "n" else "an nfet"
            listed = ", ".join(f.name for f in (kit.nfets if polarity == "n" else kit.pfets))
            problems.append(f"{role} = {device} is {kind} of kit {kit.name}" if other else
                            f"{role} = {device} is not a device of kit {kit.name}, whose {role}s are {listed}")
            continue
        flavour = own[0]
        if nf < 1:
            problems.append(f"{nf_name} = {nf} must be at least 1")
            continue
        broken = dict(bins.bounds(kit, flavour, w, l, nf))
        if "W" in broken:
            problems.append(f"{w_name} = {w:g} is outside the kit's W of {broken['W']}")
        if "L" in broken:
            problems.append(f"{l_name} = {l:g} is outside the L of {device}, {broken['L']}")
        if "finger" in broken and "W" not in broken:
            problems.append(f"{nf_name} = {nf} gives {w / nf:g} um a finger of {w_name} = {w:g}, outside "
                            f"{broken['finger']}")
        if "finger grid" in broken and not {"W", "finger"} & set(broken):
            problems.append(f"{w_name} = {w:g} in {nf} fingers gives {w / nf:g} um a finger, off the kit's "
                            f"{broken['finger grid']}")
        if "L grid" in broken and "L" not in broken:
            problems.append(f"{l_name} = {l:g} is off the kit's {broken['L grid']}")
        if broken:
            continue
        try:
            bins.check(kit, device, w, l, nf)
        except bins.BinError as error:
            problems.append(f"{w_name} and {l_name}: {error}")
    return problems


def bits_of(cells):
    return int(round(math.log2(len(cells) + 1)))
