# writes the case folders beside it: python3 tests/cases/dc_ramp/make_cases.py
import os
import shutil

import numpy as np

ROOT = os.path.dirname(os.path.abspath(__file__))
STEP = 0.25e-3
EVERY = 8

# 0.3 V to 0.5 V, T1 at 0.36 V, LSB of four points (1 mV), code 10 six points and code 11 two
widths = [4] * 30
widths[9], widths[10] = 6, 2
edges = 240 + np.concatenate(([0], np.cumsum(widths)))
index = np.arange(801)
code = np.searchsorted(edges, index, side="right")
vin = 0.3 + index * STEP
idd = 1e-3 + 1e-3 * (vin - 0.3)
coarse = index[::EVERY]
LOW, HIGH = 180, 400


def write(path, rows):
    with open(path, "w") as handle:
        handle.write(" v-sweep          code             idd\n")
        handle.writelines(f" {v:.9e}  {c:.9e}  {i:.9e}\n" for v, c, i in rows)


def case(name, coarse_index=coarse, low=LOW, high=HIGH, fine_every=1, coarse_code=None, fine=True,
         coarse_file=True):
    folder = os.path.join(ROOT, name)
    os.makedirs(folder)
    if coarse_file:
        codes = code[coarse_index].copy()
        for position, value in (coarse_code or {}).items():
            codes[position] = value
        write(os.path.join(folder, "dc_coarse.txt"), zip(vin[coarse_index], codes, idd[coarse_index]))
    if fine:
        part = slice(low, high + 1, fine_every)
        write(os.path.join(folder, "dc_fine.txt"), zip(vin[part], code[part], idd[part]))


def garble(name, line):
    path = os.path.join(ROOT, name)
    with open(path) as handle:
        lines = handle.readlines()
    lines[line - 1] = lines[line - 1].replace("e+00", "x+00", 1)
    with open(path, "w") as handle:
        handle.writelines(lines)


for entry in os.listdir(ROOT):
    if os.path.isdir(os.path.join(ROOT, entry)):
        shutil.rmtree(os.path.join(ROOT, entry))

# stray coarse points at 0.32 V, 0.45 V and 0.35 V, the last inside the fine sweep
case("good")
case("stray_below", coarse_code={10: 3})
case("stray_above", coarse_code={75: 30})
case("stray_inside", coarse_code={25: 2})
case("fine_step_0p5", fine_every=2)
case("coarse_step_4m", coarse_index=index[::2 * EVERY])
case("no_coarse", coarse_file=False)
case("no_fine", fine=False)
case("margin_low_inside", low=200)
case("margin_low_outside", low=201)
case("margin_high_outside", high=399)
case("garbled_coarse")
case("garbled_fine")
garble("garbled_coarse/dc_coarse.txt", 7)
garble("garbled_fine/dc_fine.txt", 7)
