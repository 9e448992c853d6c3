from __future__ import annotations

import math
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import gdstk

from kartank.kits import GRID, Kit

TIMEOUT_S = 300
RESISTOR_ROLES = ("poly_resistor", "bias_resistor")
CAPACITOR_ROLES = ("mim",)


class LayoutError(RuntimeError):
    """A device or layout that can't be generated or read back."""


@dataclass(frozen=True)
class DeviceSpec:
    name: str               # cell name in the assembled layout
    role: str               # kit device role: nmos, pmos, poly_resistor, bias_resistor, mim
    width: float            # um, per finger or segment
    length: float           # um
    fingers: int            # or a resistor's segments, or a capacitor's units in a column


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self) -> float:
        return self.x1 - self.x0

    @property
    def height(self) -> float:
        return self.y1 - self.y0

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2

    def moved(self, dx: float, dy: float) -> "Rect":
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def turned(self) -> "Rect":
        """The rectangle turned a quarter counter-clockwise about the origin."""
        return Rect(-self.y1, self.x0, -self.y0, self.x1)


@dataclass
class Device:
    """A generated device cell and the shapes that wiring lands on, in the cell's own coordinates."""

    spec: DeviceSpec
    cell: gdstk.Cell
    diff: Rect
    strips: list[Rect]      # source and drain metal, left to right
    top_pads: list[Rect]    # gate contacts above the diffusion
    bottom_pads: list[Rect]
    box: Rect               # every layer


@dataclass
class ResistorDevice:
    """A generated resistor cell, its segments side by side, in the cell's own coordinates."""

    spec: DeviceSpec
    cell: gdstk.Cell
    segments: list[Rect]    # poly of each segment, left to right
    ends: list[tuple[Rect, Rect]]   # metal 1 end pads of each segment, bottom then top
    box: Rect               # every layer


@dataclass
class CapacitorDevice:
    """A generated column of MIM units, their top plates joined and their bottom plates joined, in the cell's
    own coordinates."""

    spec: DeviceSpec
    cell: gdstk.Cell
    plates: list[Rect]      # bottom plate of each unit on metal 3, bottom to top
    top: list[Rect]         # top plate of each unit on metal 4, bottom to top
    strip: Rect             # the bottom plates' contact strip on metal 4, right of the top plates
    box: Rect               # every layer


def magic_script(kit: Kit, specs: list[DeviceSpec], gds_name: str) -> str:
    lines = []
    for spec in specs:
        model = kit.devices[spec.role]
        if spec.role in CAPACITOR_ROLES:
            sizes = f"nx 1 ny {spec.fingers}"     # a column, top and bottom plates joined along it
        elif spec.role in RESISTOR_ROLES:
            sizes = f"nx {spec.fingers} m 1 guard 0"
        else:
            sizes = f"nf {spec.fingers} m 1 guard 0"
        lines += [
            f"load {spec.name}",
            "box 0 0 0 0",
            f"magic::gencell sky130::{model} {spec.name}_0 w {spec.width:g} l {spec.length:g} {sizes}",
        ]
    lines += ["load kartank_devices", "box 0 0 0 0"]
    for i, spec in enumerate(specs):
        lines += [f"box {i * 40}um 0 {i * 40}um 0", f"getcell {spec.name}"]
    lines += [f"gds write {gds_name}", "quit -noprompt", ""]
    return "\n".join(lines)


def klayout_script(kit: Kit, specs: list[DeviceSpec], gds_name: str) -> str:
    """PCells of the kit's KLayout library, each copied flat into `<name>_0` under a cell `<name>`,
    without the PCell's texts."""
    library = kit.extras["pcell_library"]
    for spec in specs:
        if spec.role not in kit.extras["pcells"]:
            raise LayoutError(f"{spec.name}: kit {kit.name} names no PCell for the role {spec.role}")
    devices = [
        (spec.name, kit.extras["pcells"][spec.role],
         {"w": f"{spec.width * spec.fingers:g}u", "l": f"{spec.length:g}u", "ng": str(spec.fingers)})
        for spec in specs
    ]
    return "\n".join([
        "import klayout.db as db",
        "",
        "layout = db.Layout()",
        f"layout.technology_name = {kit.extras['technology']!r}",
        f"if db.Library.library_by_name({library!r}) is None:",
        f"    raise RuntimeError('the PCell library {library} is not registered')",
        "top = layout.create_cell('kartank_devices')",
        f"for index, (name, device, parameters) in enumerate({devices!r}):",
        f"    variant = layout.create_cell(device, {library!r}, parameters)",
        "    if variant is None:",
        f"        raise RuntimeError(f'no PCell {{device}} in the library {library}')",
        "    flat = layout.create_cell(name + '_0')",
        "    flat.copy_shapes(variant)",
        "    for layer in layout.layer_indexes():",
        "        for shape in list(flat.shapes(layer).each()):",
        "            if shape.is_text():",
        "                flat.shapes(layer).erase(shape)",
        "    layout.delete_cell(variant.cell_index())",
        "    cell = layout.create_cell(name)",
        "    cell.insert(db.CellInstArray(flat.cell_index(), db.Trans()))",
        "    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(index * 40000, 0))))",
        f"layout.write({gds_name!r})",
        "",
    ])


def generate(kit: Kit, specs: list[DeviceSpec], folder: Path) -> dict[str, Device]:
    """Run the kit's device generators once for all specs and read the devices back."""
    try:
        run = GENERATORS[kit.name]
    except KeyError:
        raise LayoutError(f"no device generator known for kit {kit.name}") from None
    names = [s.name for s in specs]
    if len(set(names)) != len(names):
        raise LayoutError(f"device names repeat: {names}")
    folder.mkdir(parents=True, exist_ok=True)
    gds = run(kit, specs, folder)
    return read_devices(kit, gds, specs)


def _run(command: list[str], folder: Path, what: str, env: dict | None = None) -> Path:
    if shutil.which(command[0]) is None:
        raise LayoutError(f"{command[0]} is not on PATH")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S, env=env)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"{what} ran longer than {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    (folder / "devices.out").write_text(output)
    gds = folder / "devices.gds"
    if result.returncode != 0 or not gds.exists():
        errors = [line.strip() for line in output.splitlines() if "error" in line.lower()][:3]
        detail = (": " + "; ".join(errors)) if errors else ""
        raise LayoutError(f"{what} failed{detail}, see {folder / 'devices.out'}")
    return gds


def _magic(kit: Kit, specs: list[DeviceSpec], folder: Path) -> Path:
    script = folder / "devices.tcl"
    script.write_text(magic_script(kit, specs, "devices.gds"))
    rc = str(kit.extras["magicrc"])
    return _run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script.name], folder, "Magic's device generators")


def _klayout(kit: Kit, specs: list[DeviceSpec], folder: Path) -> Path:
    script = folder / "devices.py"
    script.write_text(klayout_script(kit, specs, "devices.gds"))
    gds = _run(["klayout", "-zz", "-r", script.name], folder, "KLayout's PCells", klayout_env(kit, folder))
    add_gate_contacts(kit, gds, specs)
    return gds


def klayout_env(kit: Kit, folder: Path) -> dict:
    """KLayout's environment for one run folder. The IHP PCell library writes each preprocessed
    module to a fixed name in the temporary folder and deletes it after loading, so two runs that
    share that folder race and one fails; TMPDIR gives each run folder its own. Both paths are absolute,
    because KLayout runs inside the folder and Python's tempfile falls back to /tmp on a TMPDIR that
    does not resolve there."""
    folder = Path(folder).resolve()
    tmp = folder / "tmp"
    tmp.mkdir(parents=True, exist_ok=True)
    return {**os.environ, "KLAYOUT_PATH": kit.extras["klayout_path"], "KLAYOUT_HOME": str(folder),
            "TMPDIR": str(tmp)}


GENERATORS = {"sky130": _magic, "ihp": _klayout}


# GATE CONTACTS

def add_gate_contacts(kit: Kit, gds: Path, specs: list[DeviceSpec]) -> None:
    """Join each device's gate fingers above and below the diffusion with a poly bar, contacts and a
    metal 1 pad, for PCells that draw no gate contacts. The pads clear the source and drain strips,
    which run the diffusion's full height, by the metal 1 spacing."""
    rules = kit.gate_contact
    if rules is None:
        raise LayoutError(f"kit {kit.name} gives no rules for drawn gate contacts")
    library = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in library.cells}
    contact, enclosure, endcap = rules.size, rules.poly_enclosure, rules.metal_endcap
    pitch = snap_up(contact + rules.space)
    for spec in specs:
        cell, flat, diff = _device_cell(kit, cells, spec, gds)
        fingers = _gates(kit, flat, diff)
        if len(fingers) != spec.fingers:
            raise LayoutError(f"{spec.name}: {len(fingers)} gate fingers for {spec.fingers}")
        x0, x1 = min(g.x0 for g in fingers), max(g.x1 for g in fingers)
        least = contact + 2 * enclosure
        if x1 - x0 < least:
            x0, x1 = snap((x0 + x1 - least) / 2), snap((x0 + x1 + least) / 2)
        count = int((x1 - x0 - 2 * enclosure - contact) / pitch + 1e-6) + 1
        start = snap((x0 + x1 - (count - 1) * pitch - contact) / 2)
        offset = max(rules.metal_space, rules.to_diffusion - endcap) + endcap     # diffusion edge to contact edge
        for sign, edge in ((1, diff.y1), (-1, diff.y0)):
            near = edge + sign * offset
            far = near + sign * contact
            c0, c1 = sorted((near, far))
            bar0, bar1 = sorted((edge + sign * rules.poly_to_diffusion, far + sign * enclosure))
            _add(cell, kit, kit.role("poly"), Rect(x0, bar0, x1, bar1))
            for i in range(count):
                _add(cell, kit, kit.role("contact"), Rect(start + i * pitch, c0, start + i * pitch + contact, c1))
            _add(cell, kit, f"{kit.metal(1)}.drawing", Rect(x0, c0 - endcap, x1, c1 + endcap))
    library.write_gds(str(gds))


def _add(cell: gdstk.Cell, kit: Kit, layer: str, r: Rect) -> None:
    lay, dt = kit.layer(layer)
    cell.add(gdstk.rectangle((snap(r.x0), snap(r.y0)), (snap(r.x1), snap(r.y1)), layer=lay, datatype=dt))


# READ-BACK

def read_devices(kit: Kit, gds: Path, specs: list[DeviceSpec]) -> dict[str, Device | ResistorDevice | CapacitorDevice]:
    library = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in library.cells}
    metal1 = kit.layer(f"{kit.metal(1)}.drawing")
    devices = {}
    for spec in specs:
        if spec.role in RESISTOR_ROLES:
            devices[spec.name] = _read_resistor(kit, cells, spec, gds)
            continue
        if spec.role in CAPACITOR_ROLES:
            devices[spec.name] = _read_capacitor(kit, cells, spec, gds)
            continue
        cell, flat, d = _device_cell(kit, cells, spec, gds)
        strips, top, bottom = [], [], []
        for r in _merged(flat, metal1):
            if r.y0 <= d.y0 + GRID and r.y1 >= d.y1 - GRID:
                strips.append(r)
            elif r.y0 >= d.y1:
                top.append(r)
            elif r.y1 <= d.y0:
                bottom.append(r)
            else:
                raise LayoutError(f"{spec.name}: metal 1 shape {r} is neither a strip nor a gate pad")
        strips.sort(key=lambda r: r.x0)
        if len(strips) != spec.fingers + 1:
            raise LayoutError(f"{spec.name}: {len(strips)} source and drain strips for {spec.fingers} fingers")
        for g in _gates(kit, flat, d):
            if not any(p.x0 < g.x1 and g.x0 < p.x1 for p in top + bottom):
                raise LayoutError(f"{spec.name}: the gate finger at x = {g.x0:g} um has no contact")
        (x0, y0), (x1, y1) = flat.bounding_box()
        devices[spec.name] = Device(
            spec, cell, d, strips, sorted(top, key=lambda r: r.x0), sorted(bottom, key=lambda r: r.x0),
            Rect(snap(x0), snap(y0), snap(x1), snap(y1)),
        )
    return devices


def _read_resistor(kit: Kit, cells: dict[str, gdstk.Cell], spec: DeviceSpec, gds: Path) -> ResistorDevice:
    """Segments of a resistor side by side along x, each with one metal 1 pad at either end."""
    cell, flat = _flat_cell(cells, spec, gds)
    segments = sorted(_merged(flat, kit.layer(kit.role("poly"))), key=lambda r: r.x0)
    if len(segments) != spec.fingers:
        raise LayoutError(f"{spec.name}: {len(segments)} poly segments for {spec.fingers}")
    pads = _merged(flat, kit.layer(f"{kit.metal(1)}.drawing"))
    ends = []
    for segment in segments:
        mine = sorted((r for r in pads if segment.x0 <= r.cx <= segment.x1), key=lambda r: r.y0)
        if len(mine) != 2 or not mine[0].y1 < segment.cy < mine[1].y0:
            raise LayoutError(f"{spec.name}: a segment has {len(mine)} metal 1 pads, not one at either end")
        ends.append((mine[0], mine[1]))
    (x0, y0), (x1, y1) = flat.bounding_box()
    return ResistorDevice(spec, cell, segments, ends, Rect(snap(x0), snap(y0), snap(x1), snap(y1)))


def _read_capacitor(kit: Kit, cells: dict[str, gdstk.Cell], spec: DeviceSpec, gds: Path) -> CapacitorDevice:
    """A column of units: one bottom plate each on metal 3, and on metal 4 a top plate each, the spine that
    joins them, and beside them the strip that contacts and joins the bottom plates."""
    cell, flat = _flat_cell(cells, spec, gds)
    plates = sorted(_merged(flat, kit.layer(f"{kit.metal(3)}.drawing")), key=lambda r: r.y0)
    if len(plates) != spec.fingers:
        raise LayoutError(f"{spec.name}: {len(plates)} bottom plates for {spec.fingers} units")
    if len({(round(r.width, 3), round(r.height, 3)) for r in plates}) != 1:
        raise LayoutError(f"{spec.name}: the units' bottom plates differ in size")
    upper = []
    for polygon in flat.polygons:
        if (polygon.layer, polygon.datatype) == kit.layer(f"{kit.metal(4)}.drawing"):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            upper.append(Rect(snap(x0), snap(y0), snap(x1), snap(y1)))
    top = sorted((r for r in upper if r.width > spec.width / 2), key=lambda r: r.y0)
    if len(top) != spec.fingers:
        raise LayoutError(f"{spec.name}: {len(top)} top plates for {spec.fingers} units")
    beside = [r for r in upper if r.x0 >= max(t.x1 for t in top)]
    if not beside:
        raise LayoutError(f"{spec.name}: no bottom plate contact beside the top plates")
    strip = Rect(min(r.x0 for r in beside), min(r.y0 for r in beside), max(r.x1 for r in beside),
                 max(r.y1 for r in beside))
    (x0, y0), (x1, y1) = flat.bounding_box()
    return CapacitorDevice(spec, cell, plates, top, strip, Rect(snap(x0), snap(y0), snap(x1), snap(y1)))


def _flat_cell(cells: dict[str, gdstk.Cell], spec: DeviceSpec, gds: Path) -> tuple[gdstk.Cell, gdstk.Cell]:
    if spec.name not in cells:
        raise LayoutError(f"{gds} has no cell {spec.name}")
    cell = cells[spec.name]
    return cell, cell.copy(spec.name + "_flat").flatten()


def _device_cell(kit: Kit, cells: dict[str, gdstk.Cell], spec: DeviceSpec, gds: Path) -> tuple[gdstk.Cell, gdstk.Cell, Rect]:
    """A device's cell, a flat copy of it, and its one diffusion."""
    cell, flat = _flat_cell(cells, spec, gds)
    return cell, flat, _one(_merged(flat, kit.layer(kit.role("diff"))), spec.name, "diffusion")


def _one(boxes: list[Rect], name: str, what: str) -> Rect:
    if len(boxes) != 1:
        raise LayoutError(f"{name}: expected one {what}, found {len(boxes)}")
    return boxes[0]


def _merged(cell: gdstk.Cell, layer: tuple[int, int], within: Rect | None = None) -> list[Rect]:
    """Rectangles of a layer (inside `within`, if given) after overlapping shapes are merged;
    a merged shape that is no rectangle fails."""
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == layer]
    if within is not None:
        box = gdstk.rectangle((within.x0, within.y0), (within.x1, within.y1))
        shapes = gdstk.boolean(shapes, box, "and")
    out = []
    for p in gdstk.boolean(shapes, [], "or") if shapes else []:
        (x0, y0), (x1, y1) = p.bounding_box()
        if abs(p.area() - (x1 - x0) * (y1 - y0)) > 1e-6:
            raise LayoutError(f"{cell.name}: a shape on {layer} is not a rectangle")
        out.append(Rect(snap(x0), snap(y0), snap(x1), snap(y1)))
    return out


def _gates(kit: Kit, cell: gdstk.Cell, diff: Rect) -> list[Rect]:
    """Channels: poly over the diffusion, left to right."""
    return sorted(_merged(cell, kit.layer(kit.role("poly")), diff), key=lambda g: g.x0)


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


def snap_up(v: float) -> float:
    return round(math.ceil(v / GRID - 1e-6) * GRID, 3)
