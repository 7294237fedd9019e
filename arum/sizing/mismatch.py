import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from .. import bins, contacts, spice
from ..errors import UsageError
from .scan import read_nodes

SCALES = (1.0, 4.0)


@dataclass(frozen=True)
class Coefficient:
    """Threshold sigma of one cell position at two sizes, and the Pelgrom coefficient taken from them."""
    cell: int
    areas: tuple
    sigmas: tuple

    @property
    def products(self):
        return tuple(s * math.sqrt(a) for s, a in zip(self.sigmas, self.areas))

    @property
    def value(self):
        # the larger size is nearer the sized cells, whose gate area is several times the least
        return self.products[-1]


def shorted_deck(kit, cells, seed, title, name):
    """One .op run at the mismatch corner of tt: the first inverter of every cell given, shorted."""
    section = kit.mismatch_sections["tt"]
    unit = kit.geometry_unit
    lines = [f"* {title}",
             f".lib {kit.model_path()} {section}",
             ".temp 27",
             f"vdd vdd 0 {kit.vdd:g}"]
    for index, item in enumerate(cells, start=1):
        for role, device, width, length, count, rail in (
                ("n", item.nfet, item.wn_um, item.ln_um, item.fingers_n, "0"),
                ("p", item.pfet, item.wp_um, item.lp_um, item.fingers_p, "vdd")):
            finger = kit.snap(width / count)
            # one instance a finger, since each finger draws its own mismatch
            size = f"l={length:g}{unit} w={finger:g}{unit} {kit.finger_parameter}=1"
            lines += contacts.device_lines(kit, f"{role}{index}", device, width, length, count, f"s{index}",
                                           f"s{index}", rail, size)
    count = len(cells)
    lines += [f".options klu seed={seed}", ".control", "op"]
    for start in range(1, count + 1, 64):
        lines.append("print " + " ".join(f"v(s{k})" for k in range(start, min(start + 64, count + 1))))
    lines += [".endc", ".end", ""]
    return spice.Deck(name, "\n".join(lines)), count


def deck(kit, cells_by_scale, seed, name):
    every = [item for cells in cells_by_scale for item in cells]
    return shorted_deck(kit, every, seed, f"arum size mismatch run, seed {seed}", name)


def run(kit, cells_by_scale, runs, work, seed=7, jobs=1, progress=None):
    """Sigma of every cell at every scale from runs fixed-seed operating points."""
    if not isinstance(runs, int) or runs < 2:
        raise UsageError(f"--mc {runs}: at least 2 mismatch runs are needed for a sigma")
    if "tt" not in kit.mismatch_sections:
        raise UsageError(f"kit {kit.name} has no mismatch models at tt")
    for cells in cells_by_scale:
        for item in cells:
            bins.check_cell(kit, item)

    def one(number):
        text, count = deck(kit, cells_by_scale, seed + number, f"mc_{number:03d}")
        result = spice.run(kit, text, os.path.join(work, text.name))
        with open(result.log) as handle:
            values = read_nodes(handle.read(), count, text.name, result.log)
        if progress:
            progress(text.name)
        return values

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, runs))) as pool:
        table = np.array(spice.gather([pool.submit(one, number) for number in range(runs)]))

    sigmas = []
    position = 0
    for cells in cells_by_scale:
        width = len(cells)
        sigmas.append(table[:, position:position + width].std(axis=0, ddof=1))
        position += width
    return [Coefficient(item.cell, tuple(cells[k].gate_area_um2 for cells in cells_by_scale),
                        tuple(float(s[k]) for s in sigmas))
            for k, item in enumerate(cells_by_scale[0])]


def grouped(cells, copies, limit=3000):
    """Indices of the cells in decks of at most limit instances, in order."""
    groups, current, size = [], [], 0
    for index, item in enumerate(cells):
        count = instances(item, copies)
        if current and size + count > limit:
            groups.append(current)
            current, size = [], 0
        current.append(index)
        size += count
    if current:
        groups.append(current)
    return groups


def groups_needed(cells_by_scale, copies, limit=3000):
    return len(grouped([item for cells in cells_by_scale for item in cells], copies, limit))


def copy_coefficients(kit, cells_by_scale, copies, work, seed=7, jobs=1, limit=3000, progress=None):
    """Coefficient of every cell position from copies of each cell in fixed-seed decks of at most limit instances."""
    if "tt" not in kit.mismatch_sections:
        raise UsageError(f"kit {kit.name} has no mismatch models at tt")
    every = [item for cells in cells_by_scale for item in cells]
    groups = grouped(every, copies, limit)

    def one(number, group):
        name = f"copies_{number:03d}"
        found = copy_sigmas(kit, [every[k] for k in group], copies, seed + number, os.path.join(work, name), name)
        if progress:
            progress(name)
        return found

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(groups)))) as pool:
        results = spice.gather([pool.submit(one, number, group) for number, group in enumerate(groups)])
    sigma = {}
    for group, found in zip(groups, results):
        sigma.update(zip(group, found))
    width = len(cells_by_scale[0])
    return [Coefficient(item.cell, tuple(cells[k].gate_area_um2 for cells in cells_by_scale),
                        tuple(sigma[scale * width + k] for scale in range(len(cells_by_scale))))
            for k, item in enumerate(cells_by_scale[0])]


def copies_deck(kit, cells, copies, seed, name):
    """Copies of the shorted first inverter of every cell, each copy drawing its own mismatch."""
    every = [item for item in cells for _ in range(copies)]
    return shorted_deck(kit, every, seed, f"arum size mismatch copies, seed {seed}, {len(cells)} cells of "
                                          f"{copies} copies", name)


def instances(cell, copies):
    return copies * (cell.fingers_n + cell.fingers_p)


def copy_sigmas(kit, cells, copies, seed, folder, name, call=None):
    """Threshold sigma of each cell over its copies in one fixed-seed run."""
    if not isinstance(copies, int) or copies < 2:
        raise UsageError(f"--mc {copies}: at least 2 mismatch copies are needed for a sigma")
    for item in cells:
        bins.check_cell(kit, item)
    text, count = copies_deck(kit, cells, copies, seed, name)
    result = (call or spice.run)(kit, text, folder)
    with open(result.log) as handle:
        values = np.array(read_nodes(handle.read(), count, name, result.log)).reshape(len(cells), copies)
    return [float(row.std(ddof=1)) for row in values]
