import functools
import math
import re
from dataclasses import dataclass

from . import kits
from .errors import ArumError

# Probe with set ngbehavior=hsa on sky130 tt: nfet_01v8 w=0.84 nf=2 l=0.15 drew exactly twice the
# current of w=0.42 nf=1 and selected nshort_model.48 (W 0.42 to 0.55 um), while w=0.6 nf=2 stopped
# with "could not find a valid modelname". So w is the total width and the bin is chosen by w/nf.
PER_FINGER = True

LIMIT = re.compile(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)
SLACK = 1e-6


class BinError(ArumError):
    pass


@dataclass(frozen=True)
class Bin:
    model: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, w, l):
        return (self.lmin * (1 - SLACK) <= l < self.lmax * (1 - SLACK)
                and self.wmin * (1 - SLACK) <= w < self.wmax * (1 - SLACK))

    def distance(self, w, l):
        def gap(value, low, high):
            if value < low:
                return math.log(low / value)
            if value >= high:
                return math.log(value / high)
            return 0.0
        return math.hypot(gap(w, self.wmin, self.wmax), gap(l, self.lmin, self.lmax))

    def describe(self):
        return (f"{self.model} (L {self.lmin * 1e6:g} to {self.lmax * 1e6:g} um, "
                f"W {self.wmin * 1e6:g} to {self.wmax * 1e6:g} um)")


def cards(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


@functools.lru_cache(maxsize=None)
def read(path):
    """Binned models by subcircuit: {subckt: [Bin]}; a subcircuit with plain models maps to []."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BinError(f"{path}: cannot read the model file ({error.strerror})") from None

    table = {}
    current = None
    for line in cards(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1]
            table.setdefault(current, [])
        elif keyword == ".ends":
            current = None
        elif keyword == ".model" and current is not None and len(words) > 1:
            name = words[1]
            if not re.search(r"\.\d+$", name):
                continue
            # a bin card without a limit is open on that side, as ngspice reads it
            limits = {"lmin": 0.0, "lmax": math.inf, "wmin": 0.0, "wmax": math.inf}
            limits.update((key.lower(), float(value)) for key, value in LIMIT.findall(line))
            table[current].append(Bin(name, limits["lmin"], limits["lmax"], limits["wmin"], limits["wmax"]))
    return table


def table(kit):
    merged = {}
    for path in kit.model_files:
        for name, bins in read(kits.expand(path)).items():
            merged.setdefault(name, []).extend(bins)
    return merged


def on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6


def bounds(kit, flavour, w_um, l_um, nf):
    """The kit limits that a size of a whole number of fingers breaks, as (quantity, allowed)."""
    least_l = max(kit.l_min, flavour.l_min)
    finger = w_um / nf
    broken = []
    if not kit.w_min - 1e-9 <= w_um <= kit.w_max + 1e-9:
        broken.append(("W", f"{kit.w_min:g} to {kit.w_max:g} um"))
    if not least_l - 1e-9 <= l_um <= kit.l_max + 1e-9:
        broken.append(("L", f"{least_l:g} to {kit.l_max:g} um"))
    if not kit.w_min - 1e-9 <= finger <= kit.finger_w_max + 1e-9:
        broken.append(("finger", f"{kit.w_min:g} to {kit.finger_w_max:g} um"))
    if not on_grid(finger, kit.grid):
        broken.append(("finger grid", f"{kit.grid * 1000:g} nm grid"))
    if not on_grid(l_um, kit.grid):
        broken.append(("L grid", f"{kit.grid * 1000:g} nm grid"))
    return broken


def check(kit, device, w_um, l_um, nf):
    """Raise BinError unless the device size is inside the kit bounds and one model bin."""
    size = f"{device} W {w_um:g} um L {l_um:g} um nf {nf}"
    if nf < 1 or int(nf) != nf:
        raise BinError(f"{size}: the finger count must be a whole number of at least 1")
    finger = w_um / nf
    flavour = kit.flavour(device)

    models = table(kit)
    if flavour.name not in models:
        raise BinError(f"{size}: no subcircuit {flavour.name} in " + ", ".join(kit.model_files))
    bins = models[flavour.name]
    found = None

    w = (finger if PER_FINGER else w_um) * 1e-6
    l = l_um * 1e-6
    for item in bins:
        if item.holds(w, l):
            found = item
            break
    if bins and found is None:
        nearest = sorted(bins, key=lambda item: item.distance(w, l))[:3]
        raise BinError(f"{size} ({w * 1e6:g} um a finger) has no model bin; nearest: "
                       + "; ".join(item.describe() for item in nearest))

    found_bounds = dict(bounds(kit, flavour, w_um, l_um, nf))
    problems = [f"{quantity} outside {found_bounds[quantity]}" for quantity in ("W", "L") if quantity in found_bounds]
    if "finger" in found_bounds:
        problems.append(f"finger width {finger:g} um outside {found_bounds['finger']}")
    if "finger grid" in found_bounds or "L grid" in found_bounds:
        problems.append(f"finger width or L off the {kit.grid * 1000:g} nm grid")
    if problems:
        raise BinError(f"{size}: " + ", ".join(problems))
    return found


def check_cell(kit, cell):
    check(kit, cell.nfet, cell.wn_um, cell.ln_um, cell.fingers_n)
    check(kit, cell.pfet, cell.wp_um, cell.lp_um, cell.fingers_p)
