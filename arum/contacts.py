import math
from dataclasses import dataclass

from .errors import UsageError


@dataclass(frozen=True)
class ContactRules:
    """One licon column along each source and drain of a finger, as the kit's device generator draws it."""
    cut_um: float
    cut_space_um: float
    diff_enclosure_um: float
    via_cut_um: float
    via_space_um: float
    cut_ohms: dict
    via_ohms: float
    sheet_ohms: dict
    gate_to_cut_um: float
    pitch_length_um: float
    metal_ohms_per_um: float
    metal_reach_um: float


@dataclass(frozen=True)
class Column:
    index: int
    role: str
    fingers: tuple


def rules(kit):
    found = kit.contacts
    if found is None:
        raise UsageError(f"kit {kit.name} has no contact rules")
    return found


def polarity(kit, flavour):
    return kit.flavour(flavour).polarity


def drawn(kit, finger_um):
    # the generator rounds each finger's width up to its grid
    return round(math.ceil(finger_um / kit.grid - 1e-6) * kit.grid, 6)


def squares(length_um, size_um, space_um):
    return max(1, math.floor((length_um + space_um) / (size_um + space_um) + 1e-6))


def cuts(kit, flavour, finger_um):
    """Licon cuts in one source or drain column of a finger."""
    polarity(kit, flavour)
    found = rules(kit)
    length = drawn(kit, finger_um) - 2 * found.diff_enclosure_um
    return squares(max(length, found.cut_um), found.cut_um, found.cut_space_um)


def vias(kit, finger_um):
    found = rules(kit)
    length = drawn(kit, finger_um) - 2 * found.diff_enclosure_um
    return squares(max(length, found.via_cut_um), found.via_cut_um, found.via_space_um)


def columns(fingers):
    """Every column of a device of that many fingers, the even ones sources as the cell layout routes them."""
    if isinstance(fingers, bool) or int(fingers) != fingers or fingers < 1:
        raise UsageError(f"contacts: {fingers} fingers is not a whole number of at least 1")
    fingers = int(fingers)
    found = []
    for index in range(fingers + 1):
        beside = tuple(f for f in (index, index + 1) if 1 <= f <= fingers)
        found.append(Column(index, "source" if index % 2 == 0 else "drain", beside))
    return found


def finger_columns(finger):
    """(drain column, source column) of finger 1, 2, ..., which lies between columns finger - 1 and finger."""
    left, right = finger - 1, finger
    return (right, left) if left % 2 == 0 else (left, right)


def column_ohms(kit, flavour, finger_um, length_um, fingers, shared):
    """Series resistance of one column: licon and mcon cuts, diffusion from each gate to the cut centres, metal1.

    A column between two fingers carries both, so each finger's own diffusion counts half."""
    found = rules(kit)
    kind = polarity(kit, flavour)
    finger = drawn(kit, finger_um)
    reach = found.gate_to_cut_um
    if fingers > 1:
        reach += max(0.0, found.pitch_length_um - length_um) / 2
    diffusion = found.sheet_ohms[kind] * reach / finger
    contact = found.cut_ohms[kind] / cuts(kit, flavour, finger)
    via = found.via_ohms / vias(kit, finger)
    metal = found.metal_ohms_per_um * (found.metal_reach_um + finger / 2)
    return contact + via + metal + diffusion / (2 if shared else 1)


def device_ohms(kit, flavour, width_um, length_um, fingers):
    """{column index: ohms} of one device."""
    finger = width_um / fingers
    return {column.index: column_ohms(kit, flavour, finger, length_um, fingers, len(column.fingers) > 1)
            for column in columns(fingers)}


def lumped_ohms(kit, flavour, width_um, length_um, fingers):
    """(drain, source) resistors for one instance with m = fingers.

    Each finger's terminal moves by the current of every finger on its column, so a column of k fingers
    counts k squared times, which holds the mean drop of the fingers."""
    ohms = device_ohms(kit, flavour, width_um, length_um, fingers)
    total = {"drain": 0.0, "source": 0.0}
    for column in columns(fingers):
        total[column.role] += len(column.fingers) ** 2 * ohms[column.index]
    return total["drain"] / fingers ** 2, total["source"] / fingers ** 2


def ohms_text(value):
    return f"{value:.6g}"


def device_lines(kit, name, flavour, width_um, length_um, fingers, out, gate, rail, finger_text, extra=None):
    """Instances of one device, a finger each, with one resistor for every source and drain column.

    finger_text is the size of one finger on its instance line, extra (per finger) anything after it.
    A kit without contact rules gets the instances alone, on out and rail."""
    extra = extra or [""] * fingers
    lines = []
    if kit.contacts is None:
        for finger in range(1, fingers + 1):
            lines.append(f"x{name}_{finger} {out} {gate} {rail} {rail} {flavour} {finger_text}{extra[finger - 1]}")
        return lines

    def node(index):
        return f"{name}_c{index}"

    for finger in range(1, fingers + 1):
        drain, source = finger_columns(finger)
        lines.append(f"x{name}_{finger} {node(drain)} {gate} {node(source)} {rail} {flavour} "
                     f"{finger_text}{extra[finger - 1]}")
    ohms = device_ohms(kit, flavour, width_um, length_um, fingers)
    for column in columns(fingers):
        net = rail if column.role == "source" else out
        lines.append(f"r{name}_c{column.index} {node(column.index)} {net} {ohms_text(ohms[column.index])}")
    return lines
