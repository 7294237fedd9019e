import math
from dataclasses import dataclass

import numpy as np

from . import bins, spice
from .errors import ArumError

# Id = (k'/2) (W/L) (Vgs - Vt)^2 in saturation, with drawn W and L, so sqrt(Id) against Vgs is a
# line of slope sqrt(k' W / 2L) that crosses zero at Vt.
WIDTH_UM = 1.0
STEP_V = 0.005
WINDOW_V = (0.1, 0.4)
FIT_ROUNDS = 50


class ExtractError(ArumError):
    pass


@dataclass(frozen=True)
class Params:
    device: str
    polarity: str
    l_um: float
    vt: float
    kp: float

    @property
    def kp_ua(self):
        return self.kp * 1e6


def lengths(kit, flavour):
    least = max(kit.l_min, flavour.l_min)
    return [least] + [l for l in kit.reference_lengths if l > least + 1e-9]


def geometry(kit, w_um, l_um):
    unit = kit.geometry_unit
    return f"w={w_um:g}{unit} l={l_um:g}{unit}"


def tag(index):
    return f"dev{index:02d}"


def sweep_points(vdd):
    return int(round(vdd / STEP_V)) + 1


def deck(kit, vdd, flavours, name, corner="tt", temp=27):
    points = sweep_points(vdd)
    devices = []
    body = [f"* arum device extraction, {kit.name} {corner} {temp} C, W {WIDTH_UM:g} um, Vds = {vdd:g} V",
            spice.library(kit, corner),
            f".temp {temp}",
            f"vdd vdd 0 {vdd:g}",
            "vg vg 0 0",
            "egp vgp 0 vdd vg 1"]

    for flavour in flavours:
        for l_um in lengths(kit, flavour):
            bins.check(kit, flavour.name, WIDTH_UM, l_um, 1)
            label = tag(len(devices))
            devices.append((label, flavour, l_um))
            size = geometry(kit, WIDTH_UM, l_um)
            if flavour.polarity == "n":
                body.append(f"v{label} d{label} 0 {vdd:g}")
                body.append(f"x{label} d{label} vg 0 0 {flavour.name} {size}")
            else:
                body.append(f"v{label} d{label} 0 0")
                body.append(f"x{label} d{label} vgp vdd vdd {flavour.name} {size}")

    body += [".control", "set numdgt=10", f"dc vg 0 {vdd:g} {STEP_V:g}",
             "let vgs = v(vg)",
             "print " + " ".join(f"vgs[{j}]" for j in range(points))]
    needs = [f"vgs[{j}]" for j in range(points)]
    for label, flavour, l_um in devices:
        body.append(f"let id{label} = abs(i(v{label}))")
        body.append("print " + " ".join(f"id{label}[{j}]" for j in range(points)))
        needs += [f"id{label}[{j}]" for j in range(points)]
    body += [".endc", ".end", ""]
    return spice.Deck(name, "\n".join(body), tuple(needs)), devices


def tangent_vt(vgs, root):
    """Where the tangent to sqrt(Id) at its steepest point crosses zero, the first guess of Vt."""
    slope = np.gradient(root, vgs)
    steepest = int(np.argmax(slope))
    return vgs[steepest] - root[steepest] / slope[steepest]


def fit(vgs, current, label):
    """Vt and slope of sqrt(Id) against Vgs over Vt + 0.1 V to Vt + 0.4 V."""
    root = np.sqrt(np.maximum(current, 0.0))
    vt = tangent_vt(vgs, root)

    chosen = None
    for _ in range(FIT_ROUNDS):
        if not (vgs[0] <= vt + WINDOW_V[0] and vt + WINDOW_V[1] <= vgs[-1] + 1e-9):
            raise ExtractError(f"{label}: the fit window Vt + {WINDOW_V[0]:g} V to Vt + {WINDOW_V[1]:g} V "
                               f"at Vt = {vt:.3f} V leaves the {vgs[0]:g} V to {vgs[-1]:g} V sweep")
        mask = (vgs >= vt + WINDOW_V[0] - 1e-12) & (vgs <= vt + WINDOW_V[1] + 1e-12)
        if mask.sum() < 10:
            raise ExtractError(f"{label}: only {int(mask.sum())} sweep points between Vt + "
                               f"{WINDOW_V[0]:g} V and Vt + {WINDOW_V[1]:g} V at Vt = {vt:.3f} V")
        key = tuple(np.flatnonzero(mask))
        if key == chosen:
            break
        chosen = key
        a, b = np.polyfit(vgs[mask], root[mask], 1)
        if a <= 0:
            raise ExtractError(f"{label}: sqrt(Id) falls with Vgs in the fit window")
        vt = -b / a
    else:
        raise ExtractError(f"{label}: the fit window did not settle in {FIT_ROUNDS} rounds")
    return vt, a


def extract(kit, vdd, work, corner="tt", temp=27, jobs=1):
    """Vt and k' of every flavour at every reference length, one deck for each polarity."""
    decks = []
    for polarity, flavours in (("n", kit.nfets), ("p", kit.pfets)):
        decks.append(deck(kit, vdd, flavours, f"devices_{polarity}_{corner}", corner, temp))
    results = spice.run_all(kit, [text for text, _ in decks], work, jobs)

    points = sweep_points(vdd)
    expected = np.arange(points) * STEP_V
    table = {}
    for (text, listed), result in zip(decks, results):
        vgs = np.array([result[f"vgs[{j}]"] for j in range(points)])
        if np.max(np.abs(vgs - expected)) > 1e-6:
            raise ExtractError(f"deck {text.name}: the Vgs sweep is not 0 to {vdd:g} V in {STEP_V:g} V steps")
        for name, flavour, l_um in listed:
            current = np.array([result[f"id{name}[{j}]"] for j in range(points)])
            label = f"{flavour.name} W {WIDTH_UM:g} um L {l_um:g} um"
            vt, slope = fit(vgs, current, label)
            kp = 2 * slope ** 2 * l_um / WIDTH_UM
            if not (math.isfinite(vt) and math.isfinite(kp) and kp > 0):
                raise ExtractError(f"{label}: fit gave Vt {vt} and k' {kp}")
            table[(flavour.name, l_um)] = Params(flavour.name, flavour.polarity, l_um, float(vt), float(kp))
    return table


def report(table):
    lines = ["device                          L um   |Vt| V   k' uA/V2"]
    for params in table.values():
        lines.append(f"{params.device:<30} {params.l_um:5.2f}  {params.vt:7.4f}  {params.kp_ua:8.2f}")
    return "\n".join(lines)
