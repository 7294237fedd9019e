import math
import os
import re

import numpy as np

from arum import kits
from arum.errors import ArumError, UsageError

SHEET_FILE = os.path.join("sky130A", "libs.tech", "ngspice", "r+c", "res_typical__cap_typical.spice")
SHEET_PARAMETERS = {"met4": "rm4", "met5": "rm5"}


def kit_name(kit):
    name = getattr(kit, "name", kit)
    if name != "sky130":
        raise UsageError(f"the strap sheet resistance is known for sky130 only, not {name!r}")
    return name


def sheet_ohms(kit, layer):
    """Typical sheet resistance of met4 or met5 in ohm per square, from the kit's ngspice models."""
    kit_name(kit)
    if layer not in SHEET_PARAMETERS:
        raise UsageError(f"no strap sheet resistance for layer {layer!r}; the layers are "
                         + " and ".join(SHEET_PARAMETERS))
    parameter = SHEET_PARAMETERS[layer]

    try:
        path = os.path.join(kits.pdk_root(), SHEET_FILE)
    except kits.KitError as error:
        raise ArumError(str(error)) from error
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ArumError(f"cannot read {path} for {parameter}: {error.strerror}") from error

    # spice comments start a line with * or follow a ; on it
    pattern = re.compile(rf"(?<![\w.]){re.escape(parameter)}\s*=\s*([^\s;]+)")
    found = []
    for line in lines:
        if line.lstrip().startswith("*"):
            continue
        found += pattern.findall(line.split(";")[0])
    if not found:
        raise ArumError(f"{path} gives no {parameter} (the {layer} sheet resistance)")
    if len(set(found)) > 1:
        raise ArumError(f"{path} gives {parameter} more than once: " + ", ".join(found))

    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise ArumError(f"{path} gives {parameter} = {found[0]}, which is no positive sheet resistance")
    return value


def parallel_sheet(kit):
    """met4 and met5 stacked and stitched, as one sheet in ohm per square."""
    met4 = sheet_ohms(kit, "met4")
    met5 = sheet_ohms(kit, "met5")
    return 1.0 / (1.0 / met4 + 1.0 / met5)


def numbers(values, what):
    try:
        items = [float(v) for v in values]
    except (TypeError, ValueError) as error:
        raise UsageError(f"{what} must be numbers: {error}") from error
    return items


def positive(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise UsageError(f"{what} must be a number, not {value!r}") from error
    if not (math.isfinite(number) and number > 0):
        raise UsageError(f"{what} must be positive and finite, not {value!r}")
    return number


def checked_columns(currents_a, widths_um):
    currents = numbers(currents_a, "column currents")
    widths = numbers(widths_um, "column widths")
    if len(currents) != len(widths):
        raise UsageError(f"{len(currents)} column currents for {len(widths)} column widths")
    if len(currents) < 2:
        raise UsageError(f"a drop between columns needs at least two columns, not {len(currents)}")
    for k, current in enumerate(currents):
        if not (math.isfinite(current) and current >= 0):
            raise UsageError(f"column {k} draws {current} A; a current must be finite and not negative")
    for k, width in enumerate(widths):
        if not (math.isfinite(width) and width > 0):
            raise UsageError(f"column {k} is {width} um wide; a width must be positive and finite")
    return np.array(currents), np.array(widths)


def drop_v(currents_a, widths_um, strap_um, sheet):
    """Worst rail difference between two columns along one strap fed at both ends."""
    currents, widths = checked_columns(currents_a, widths_um)
    strap = positive(strap_um, "strap width")
    sheet = positive(sheet, "sheet resistance")

    # ladder nodes at the column centres, both row ends held at the rail
    right = np.cumsum(widths)
    centres = right - widths / 2
    edges = np.concatenate(([0.0], centres, [right[-1]]))
    conductance = strap / (sheet * np.diff(edges))

    count = len(currents)
    matrix = np.zeros((count, count))
    for k in range(count):
        matrix[k, k] = conductance[k] + conductance[k + 1]
        if k > 0:
            matrix[k, k - 1] = -conductance[k]
        if k < count - 1:
            matrix[k, k + 1] = -conductance[k + 1]
    drops = np.linalg.solve(matrix, currents)
    return float(drops.max() - drops.min())


def least_width_um(currents_a, widths_um, kit, limit_v=1e-3, grid_um=0.01):
    """Narrowest strap on the grid whose drop between columns stays within limit_v."""
    limit = positive(limit_v, "drop limit")
    grid = positive(grid_um, "strap grid")
    sheet = parallel_sheet(kit)
    unit_drop = drop_v(currents_a, widths_um, 1.0, sheet)
    if unit_drop <= 0:
        raise UsageError("the columns draw no current that drops along the strap, so no strap width follows")

    # the drop goes as 1/width, so the loops below only absorb rounding at the grid step
    steps = max(1, math.ceil(unit_drop / limit / grid))
    while steps > 1 and drop_v(currents_a, widths_um, steps_um(steps - 1, grid), sheet) <= limit:
        steps -= 1
    while drop_v(currents_a, widths_um, steps_um(steps, grid), sheet) > limit:
        steps += 1
    return steps_um(steps, grid)


def steps_um(steps, grid):
    return round(steps * grid, 9)
