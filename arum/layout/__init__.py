import os
from concurrent.futures import ThreadPoolExecutor

from .. import encoder as gate_list
from .. import output
from .. import sizes as sizes_file
from ..errors import ArumError, CheckError, ToolError, UsageError
from ..templates import render
from . import adc, column, encoder, magic, row, stdcells
from .devices import DeviceGeometry, drawn_errors, spec
from .geometry import LayoutError, Rect, microns

WORKERS = 4

# lvs compares sizes within 1%
NOTE_ABOVE = 0.002
LVS_TOLERANCE = 0.01


def say(text):
    print(text, flush=True)


def device_specs(kit, cell):
    """The nfet and the pfet of one cell, each finger no wider than the kit allows."""
    result = []
    for polarity, flavour, width, length, fingers in (
            ("n", cell.nfet, cell.wn_um, cell.ln_um, cell.fingers_n),
            ("p", cell.pfet, cell.wp_um, cell.lp_um, cell.fingers_p)):
        known = kit.flavour(flavour)
        if known.polarity != polarity:
            raise LayoutError(f"{cell.name}: {flavour} is not an {polarity}fet")
        if fingers < 1 or width / fingers > kit.finger_w_max + 1e-9:
            raise LayoutError(f"{cell.name}: {flavour} W = {width} um in {fingers} fingers is over "
                              f"{kit.finger_w_max} um a finger")
        if length < known.l_min - 1e-9 or width < kit.w_min - 1e-9:
            raise LayoutError(f"{cell.name}: {flavour} {width}/{length} is under the kit's least size")
        result.append(spec(known.name, polarity, width, length, fingers))
    return tuple(result)


class Layout:
    def __init__(self, kit, cells, output_dir):
        self.kit = kit
        self.cells = cells
        self.mag_dir = os.path.abspath(os.path.join(output_dir, "mag"))
        self.gds_dir = os.path.abspath(os.path.join(output_dir, "gds"))
        self.run_dir = os.path.abspath(os.path.join(output_dir, "layout"))
        self.specs = {cell.cell: device_specs(kit, cell) for cell in cells}
        self.devices = {}
        self.columns = {}
        self.height = None

    def gds(self, name):
        return os.path.join(self.gds_dir, f"{name}.gds")

    def probe(self):
        """Generate every distinct device once and read its geometry back."""
        os.makedirs(self.mag_dir, exist_ok=True)
        os.makedirs(self.gds_dir, exist_ok=True)
        unique = sorted({item for pair in self.specs.values() for item in pair},
                        key=lambda d: (d.flavour, d.finger_um, d.l_um, d.nf))
        text = magic.run(self.kit, render("magic/probe.tcl.j2", devices=unique, mag_dir=self.mag_dir),
                         os.path.join(self.run_dir, "devices"))
        names = {}
        for line in text.splitlines():
            if line.startswith("arum device "):
                _, _, index, name = line.split()
                names[int(index)] = name
        # the generator names a cell by a short hash of its parameters, and Magic keeps the first cell
        # of a name, so two devices of one name would share a drawing
        seen = {}
        for index, name in sorted(names.items()):
            if name in seen:
                raise LayoutError(f"the generator gave the one name {name} to {unique[seen[name]]} and "
                                  f"{unique[index]}, so the second cannot be drawn in this Magic run")
            seen[name] = index
        for index, device in enumerate(unique):
            if index not in names:
                raise LayoutError(f"the generator gave no cell for {device}")
            path = os.path.join(self.mag_dir, names[index] + ".mag")
            try:
                self.devices[device] = DeviceGeometry(device, names[index], path)
            except (OSError, KeyError, ValueError) as error:
                raise LayoutError(f"{names[index]}: cannot read the generated device ({error})") from None
        for cell in self.cells:
            n, p = self.specs[cell.cell]
            for device, width, length in ((n, cell.wn_um, cell.ln_um), (p, cell.wp_um, cell.lp_um)):
                geometry = self.devices[device]
                for what, error, drawn in zip(("W", "L"), drawn_errors(geometry, width, length),
                                              (geometry.finger_drawn_um * device.nf, geometry.length_drawn_um)):
                    text = (f"{cell.name} {device.flavour} {what} is drawn {drawn:g} um, "
                            f"{error * 100:.2f}% off the sizes")
                    if error >= LVS_TOLERANCE:
                        say(f"arum layout: warning: {text}, beyond the 1% that LVS allows; the kit's "
                            "generator draws L and W of a finger on a 10 nm grid")
                    elif error > NOTE_ABOVE:
                        say(f"arum layout: note: {text}")
        needs = [column.height_need(*self.geometry(cell)) for cell in self.cells]
        self.height = column.snap(max(max(needs), row.least_height()))

    def geometry(self, cell):
        n, p = self.specs[cell.cell]
        return self.devices[n], self.devices[p]

    def draw_cell(self, cell):
        drawn = column.build(cell.name, *self.geometry(cell), self.height)
        self.write(drawn.name, drawn.shapes, drawn.placements, drawn.labels,
                   Rect(0, 0, drawn.width, drawn.height))
        self.columns[cell.cell] = drawn
        return drawn

    def draw_row(self, name, order):
        missing = [k for k in order if k not in self.columns]
        if missing:
            raise LayoutError(f"{name}: cells {missing} are not drawn")
        drawn = row.build(name, [self.columns[k] for k in order], order)
        self.write(name, drawn.shapes, drawn.placements, drawn.labels,
                   Rect(0, 0, drawn.width, drawn.height))
        return drawn

    def draw_encoder(self, core, bits):
        try:
            gates = gate_list.gates(bits)
        except ValueError as error:
            raise LayoutError(f"tiq_encoder: {error}") from None
        drawn = encoder.build(self.kit, "tiq_encoder", gates, adc.core_lines(core), bits)
        self.write(drawn.name, drawn.shapes, drawn.placements, drawn.labels, drawn.bbox,
                   paths=[stdcells.library(self.kit)])
        return drawn

    def draw_adc(self, core, drawn_encoder):
        drawn = adc.build("tiq_adc", core, drawn_encoder)
        self.write(drawn.name, drawn.shapes, drawn.placements, drawn.labels, drawn.bbox,
                   paths=[stdcells.library(self.kit)])
        return drawn

    def write(self, name, shapes, placements, labels, bbox, paths=()):
        script = render("magic/cell.tcl.j2", cell_name=name, shapes=shapes, placements=placements,
                        labels=labels, bbox=bbox, mag_dir=self.mag_dir, gds=self.gds(name), paths=paths)
        magic.run(self.kit, script, os.path.join(self.run_dir, name),
                  outputs=[self.gds(name), os.path.join(self.mag_dir, name + ".mag")])

    def draw_cells(self, numbers):
        by_number = {cell.cell: cell for cell in self.cells}
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = [(k, pool.submit(self.draw_cell, by_number[k])) for k in numbers]
            failures = []
            for k, future in futures:
                try:
                    drawn = future.result()
                except ArumError as error:
                    failures.append(error)
                    say(f"arum layout: tiq_cell_{k:02d} failed")
                    continue
                say(f"arum layout: {drawn.name} {microns(drawn.width):.2f} x {microns(drawn.height):.2f} um")
        if failures:
            raise next((error for error in failures if isinstance(error, ToolError)), failures[0])


def mid_scale_currents(kit, cells, folder):
    """Static current of every cell at the sizing's current point, for a sizes file that holds none."""
    from ..sizing import cellsweep
    from ..sizing.size import CURRENT_POINT

    vin = cellsweep.mid_scale(cells[0].vth_tt_v, cells[-1].vth_tt_v, len(cells))
    found = cellsweep.currents(kit, cells, CURRENT_POINT, vin, folder)
    say(f"arum layout: the sizes file holds no static currents, so they were measured at {CURRENT_POINT.name}, "
        f"vin {vin:.4f} V, in {folder}")
    return {cell.cell: value for cell, value in zip(cells, found)}


def check_straps(kit, sizes_path, layout, order, drawn):
    """Straps at least as wide as the mid-scale current needs for 1 mV between columns."""
    from ..sizing import strap

    cells, extra = sizes_file.load(sizes_path, kit)
    if extra is None:
        by_cell = mid_scale_currents(kit, cells, os.path.join(layout.run_dir, "current"))
    else:
        by_cell = {r.cell.cell: r.idd_mid_ua * 1e-6 for r in sizes_file.read_sized(sizes_path, kit)}
    widths = [microns(layout.columns[k].width) for k in order]
    currents = [by_cell[k] for k in order]
    need = strap.least_width_um(currents, widths, kit)
    say(f"arum layout: {sum(currents) * 1e3:.3f} mA at mid-scale along {sum(widths):.1f} um needs straps "
        f"{need:.2f} um wide for 1 mV between columns")
    if microns(drawn.strap) < need:
        raise CheckError(f"tiq_core: straps of {microns(drawn.strap):.2f} um are narrower than the "
                         f"{need:.2f} um that the mid-scale current needs")


def area_um2(drawn):
    return microns(drawn.width) * microns(drawn.height)


def run(kit, sizes_path, output_dir, cells=None, core=True, rows=None):
    cells_all = sizes_file.read(sizes_path, kit)
    numbers = [c.cell for c in cells_all]
    if cells:
        unknown = [k for k in cells if k not in numbers]
        if unknown:
            raise UsageError(f"--cell {unknown[0]}: {sizes_path} has no cell {unknown[0]}")
        chosen = sorted(set(cells))
    else:
        chosen = numbers
    output.folder(output_dir)
    layout = Layout(kit, cells_all, output_dir)
    say(f"arum layout: {len(chosen)} cells from {sizes_path}")
    layout.probe()
    say(f"arum layout: common height {microns(layout.height):.2f} um")
    layout.draw_cells(chosen)
    for name, order in (rows or {}).items():
        drawn = layout.draw_row(name, order)
        say(f"arum layout: {name} {microns(drawn.width):.2f} x {microns(drawn.height):.2f} um")
    if not core:
        return 0
    if chosen != numbers:
        say("arum layout: tiq_core is drawn only with every cell; not drawn")
        return 0
    order = sizes_file.gray_order(sizes_file.bits_of(cells_all))
    drawn = layout.draw_row("tiq_core", order)
    say(f"arum layout: tiq_core {microns(drawn.width):.2f} x {microns(drawn.height):.2f} um, "
        f"straps {microns(drawn.strap):.2f} um wide")
    say(f"tiq_core area {area_um2(drawn):.1f} um2")
    check_straps(kit, sizes_path, layout, order, drawn)

    bits = sizes_file.bits_of(cells_all)
    coder = layout.draw_encoder(drawn, bits)
    taps = sum(cell.cell == stdcells.TAP for cell in coder.cells)
    say(f"arum layout: tiq_encoder {len(coder.cells)} cells in one row, {taps} taps, "
        f"{microns(coder.bbox.width):.2f} x {microns(coder.bbox.height):.2f} um")
    top = layout.draw_adc(drawn, coder)
    say(f"arum layout: tiq_adc {top.tracks} jog tracks, encoder at y = {microns(top.encoder_y):.2f} um")
    box = top.bbox
    say(f"tiq_adc bounding box ({microns(box.x1):.2f}, {microns(box.y1):.2f}) to "
        f"({microns(box.x2):.2f}, {microns(box.y2):.2f}) um, {microns(box.width):.2f} x {microns(box.height):.2f} um")
    return 0
