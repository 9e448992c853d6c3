from __future__ import annotations

import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import gdstk

from kartank.kits import Kit

GRID = 0.005


class LayoutError(RuntimeError):
    """A device or layout that can't be generated or read back."""


@dataclass(frozen=True)
class DeviceSpec:
    name: str               # cell name in the assembled layout
    role: str               # kit device role: nmos, pmos
    width: float            # um, per finger
    length: float           # um
    fingers: int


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


def magic_script(kit: Kit, specs: list[DeviceSpec], gds_name: str) -> str:
    lines = []
    for spec in specs:
        model = kit.devices[spec.role]
        lines += [
            f"load {spec.name}",
            "box 0 0 0 0",
            f"magic::gencell sky130::{model} {spec.name}_0 w {spec.width:g} l {spec.length:g} "
            f"nf {spec.fingers} m 1 guard 0",
        ]
    lines += ["load kartank_devices", "box 0 0 0 0"]
    for i, spec in enumerate(specs):
        lines += [f"box {i * 40}um 0 {i * 40}um 0", f"getcell {spec.name}"]
    lines += [f"gds write {gds_name}", "quit -noprompt", ""]
    return "\n".join(lines)


def generate(kit: Kit, specs: list[DeviceSpec], folder: Path) -> dict[str, Device]:
    """Run Magic's generators once for all specs and read the devices back."""
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    names = [s.name for s in specs]
    if len(set(names)) != len(names):
        raise LayoutError(f"device names repeat: {names}")
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "devices.tcl"
    script.write_text(magic_script(kit, specs, "devices.gds"))
    rc = str(kit.extras["magicrc"])
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", rc, script.name],
        cwd=folder, capture_output=True, text=True, timeout=300,
    )
    (folder / "devices.out").write_text(result.stdout + result.stderr)
    gds = folder / "devices.gds"
    if result.returncode != 0 or not gds.exists():
        raise LayoutError(f"Magic's device generators failed, see {folder / 'devices.out'}")
    return read_devices(kit, gds, specs)


def read_devices(kit: Kit, gds: Path, specs: list[DeviceSpec]) -> dict[str, Device]:
    library = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in library.cells}
    diff = kit.layer("diff.drawing")
    met1 = kit.layer("met1.drawing")
    devices = {}
    for spec in specs:
        if spec.name not in cells:
            raise LayoutError(f"{gds} has no cell {spec.name}")
        cell = cells[spec.name]
        flat = cell.copy(spec.name + "_flat").flatten()
        diffs = _boxes(flat, diff)
        if len(diffs) != 1:
            raise LayoutError(f"{spec.name}: expected one diffusion, found {len(diffs)}")
        d = diffs[0]
        strips, top, bottom = [], [], []
        for r in _boxes(flat, met1):
            if r.y0 <= d.y0 + GRID and r.y1 >= d.y1 - GRID:
                strips.append(r)
            elif r.y0 >= d.y1:
                top.append(r)
            elif r.y1 <= d.y0:
                bottom.append(r)
            else:
                raise LayoutError(f"{spec.name}: metal1 shape {r} is neither a strip nor a gate pad")
        strips.sort(key=lambda r: r.x0)
        if len(strips) != spec.fingers + 1:
            raise LayoutError(f"{spec.name}: {len(strips)} source and drain strips for {spec.fingers} fingers")
        if len(top) + len(bottom) < spec.fingers:
            raise LayoutError(f"{spec.name}: {len(top) + len(bottom)} gate contacts for {spec.fingers} fingers")
        (x0, y0), (x1, y1) = flat.bounding_box()
        devices[spec.name] = Device(
            spec, cell, d, strips, sorted(top, key=lambda r: r.x0), sorted(bottom, key=lambda r: r.x0),
            Rect(_snap(x0), _snap(y0), _snap(x1), _snap(y1)),
        )
    return devices


def _snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


def _boxes(cell: gdstk.Cell, layer: tuple[int, int]) -> list[Rect]:
    out = []
    for p in cell.polygons:
        if (p.layer, p.datatype) != layer:
            continue
        (x0, y0), (x1, y1) = p.bounding_box()
        if len(p.points) != 4:
            raise LayoutError(f"{cell.name}: a shape on {layer} is not a rectangle")
        out.append(Rect(_snap(x0), _snap(y0), _snap(x1), _snap(y1)))
    return out


