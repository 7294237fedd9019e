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


SIZED_FLOATS = ("sigma_mv", "sigma_limit_mv", "delay_ns", "delay_limit_ns", "idd_mid_ua", "footprint_um2")
POSITIVE = {"sigma_mv", "sigma_limit_mv", "delay_ns", "delay_limit_ns", "footprint_um2"}
STATUS = ("feasible", "placement", "tracking", "mismatch", "delay", "footprint")


@dataclass(frozen=True)
class Point:
    process: str
    temp: float

    @property
    def name(self):
        return f"{self.process} {self.temp:g} C"

    @property
    def tag(self):
        return f"{self.process}_{'m' if self.temp < 0 else ''}{abs(self.temp):g}"


@dataclass(frozen=True)
class Sized:
    cell: CellSize
    vth: dict
    sigma_mv: float
    sigma_limit_mv: float
    delay_ns: float
    delay_limit_ns: float
    idd_mid_ua: float
    footprint_um2: float
    status: str


def corner_points(kit):
    """Points of the kit other than tt at 27 C, each with its threshold column."""
    points = []
    for corner in kit.corners:
        for temp in kit.temps:
            if (corner.process, temp) != ("tt", 27):
                point = Point(corner.process, temp)
                points.append((point, f"vth_{point.tag}_v"))
    return points


def sized_columns(kit):
    return [name for _, name in corner_points(kit)] + list(SIZED_FLOATS) + ["status"]


def sized_problem(name, value):
    if name == "status":
        if value not in STATUS:
            return f"status = {value!r} is not one of {', '.join(STATUS)}"
        return None
    if not math.isfinite(value):
        return f"{name} = {value!r} is not a finite number"
    if name in POSITIVE and not value > 0:
        return f"{name} = {value:g} must be above 0"
    if name == "idd_mid_ua" and value < 0:
        return f"idd_mid_ua = {value:g} must be at least 0"
    return None


def sized_values(path, kit, entry):
    values = {}
    for point, name in corner_points(kit):
        if point not in entry.vth:
            raise SizesError(f"{path}: cell {entry.cell.cell} has no threshold at {point.name}")
        values[name] = entry.vth[point]
    for name in SIZED_FLOATS + ("status",):
        values[name] = getattr(entry, name)
    for name, value in values.items():
        problem = sized_problem(name, value)
        if problem:
            raise SizesError(f"{path}: cell {entry.cell.cell}: {problem}")
    return values


def write(path, cells, command, sized=None, kit=None):
    columns = list(COLUMNS)
    if sized is not None:
        if kit is None:
            raise SizesError(f"{path}: the sized columns need the kit")
        if [entry.cell.cell for entry in sized] != [item.cell for item in cells]:
            raise SizesError(f"{path}: the sized cells do not match the cells of the rows")
        columns += sized_columns(kit)

    buffer = io.StringIO()
    buffer.write(f"# written by: {command}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(columns)
    for index, item in enumerate(cells):
        values = {name: getattr(item, name) for name in COLUMNS}
        if sized is not None:
            values.update(sized_values(path, kit, sized[index]))
        row = []
        for name in columns:
            value = values[name]
            if isinstance(value, float):
                # thresholds are kept to 1 uV, but a seed file keeps vth_tt_v at 6 significant digits as before
                exact = name.startswith("vth_") and (sized is not None or name != "vth_tt_v")
                value = f"{value:.6f}" if exact else f"{value:.6g}"
            row.append(value)
        writer.writerow(row)
    with open(path, "w") as handle:
        handle.write(buffer.getvalue())


def expected_header(candidates):
    """The accepted headers, one sized column list per distinct list among the candidate kits."""
    lists = {}
    for kit in candidates:
        lists.setdefault(",".join(sized_columns(kit)), []).append(kit.name)
    shown = " or ".join(f"{columns} (kit {' and '.join(owners)})" for columns, owners in lists.items())
    return f"{','.join(COLUMNS)}, alone or followed by {shown}"


def header_problem(extra, wanted):
    missing = [name for name in wanted if name not in extra]
    unknown = [name for name in extra if name not in wanted]
    repeated = sorted({name for name in extra if extra.count(name) > 1})
    if missing:
        return "no sized column " + ", ".join(missing)
    if unknown:
        return "column " + ", ".join(unknown) + " is not a sized column"
    if repeated:
        return "sized column " + ", ".join(repeated) + " is repeated"
    return "the sized columns are not in the kit's order"


def sized_header(path, names, kit):
    """The sized columns that follow the base columns, or [] for a base file."""
    from . import kits

    candidates = [kit] if kit is not None else [kits.get(name) for name in kits.names()]
    if names[:len(COLUMNS)] != COLUMNS:
        raise SizesError(f"{path}: header must be {expected_header(candidates)}")
    extra = names[len(COLUMNS):]
    if not extra:
        return []
    for candidate in candidates:
        if extra == sized_columns(candidate):
            return extra
    problem = header_problem(extra, sized_columns(candidates[0]))
    raise SizesError(f"{path}: {problem}; the header must be {expected_header(candidates)}")


def load(path, kit):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SizesError(f"{path}: cannot read sizes ({error.strerror})") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# written by:"):
        raise SizesError(f"{path}: the first line must name the command that wrote it")
    reader = csv.reader(lines[1:])
    names = [name.strip() for name in next(reader, [])]
    extra = sized_header(path, names, kit)

    cells = []
    extras = []
    where = {}
    for row in reader:
        if not row:
            continue
        number = reader.line_num + 1
        if len(row) != len(names) or any(value.strip() == "" for value in row):
            raise SizesError(f"{path}, line {number}: wrong number of fields")
        raw = {name: value.strip() for name, value in zip(names, row)}
        try:
            place = f"line {number} (cell {int(raw['cell'])})"
        except ValueError:
            place = f"line {number}"
        values = {}
        for name in names:
            try:
                if name in INTEGER:
                    values[name] = int(raw[name])
                elif name in TEXT or name == "status":
                    values[name] = raw[name]
                else:
                    values[name] = float(raw[name])
                    if not math.isfinite(values[name]):
                        raise ValueError
            except ValueError:
                raise SizesError(f"{path}, {place}: {name} = {raw[name]!r} is not a valid value") from None
            problem = sized_problem(name, values[name]) if name in extra else None
            if problem:
                raise SizesError(f"{path}, {place}: {problem}")
        item = CellSize(**{name: values[name] for name in COLUMNS})
        if item.cell in where:
            raise SizesError(f"{path}, line {number}: cell {item.cell} again, first on line {where[item.cell]}")
        where[item.cell] = number
        cells.append(item)
        extras.append({name: values[name] for name in extra})
    if not cells:
        raise SizesError(f"{path}: no cells")
    check_numbering(path, cells, where)
    if kit is not None:
        for item in cells:
            problems = row_problems(kit, item)
            if problems:
                raise SizesError(f"{path}, line {where[item.cell]} (cell {item.cell}): " + "; ".join(problems))
    return cells, extras if extra else None


def read(path, kit=None):
    """Cells of a sizes file; with a kit, every row is also held to the kit's devices and bounds."""
    return load(path, kit)[0]


def read_sized(path, kit):
    """Cells of a sizes file written by arum size, with their corner thresholds and constraints."""
    cells, extras = load(path, kit)
    if extras is None:
        raise SizesError(f"{path}: holds no sized columns, as a seed file does, so it was not written by "
                         "passes 1 and 2 of arum size")
    result = []
    for item, values in zip(cells, extras):
        vth = {Point("tt", 27): item.vth_tt_v}
        for point, name in corner_points(kit):
            vth[point] = values[name]
        result.append(Sized(cell=item, vth=vth, **{name: values[name] for name in SIZED_FLOATS + ("status",)}))
    return result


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
