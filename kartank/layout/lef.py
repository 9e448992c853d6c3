from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from kartank.kits import Kit


class LefError(ValueError):
    """A layout whose abstract can't be written."""


@dataclass(frozen=True)
class PortSpec:
    name: str
    direction: str          # INPUT, OUTPUT, INOUT
    use: str                # SIGNAL, POWER, GROUND, ANALOG


def _fmt(v: int, dbu: float) -> str:
    return f"{v * dbu:.3f}".rstrip("0").rstrip(".")


def _rects(region: db.Region) -> list[db.Box]:
    boxes = []
    for poly in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not poly.is_box():
            raise LefError(f"a shape is not Manhattan: {poly}")
        boxes.append(poly.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def write_lef(kit: Kit, gds: Path, cell_name: str, ports: list[PortSpec], path: Path, metals: list[str]) -> Path:
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds} has no cell {cell_name}")
    dbu = layout.dbu
    box = cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{cell_name} does not start at the origin: {box}")

    def region(layer: str) -> db.Region:
        lay, dt = kit.layer(layer)
        index = layout.find_layer(lay, dt)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    # PORT SHAPES FROM LABELS
    pins: dict[str, list[tuple[str, db.Box]]] = {p.name: [] for p in ports}
    pin_region = {m: db.Region() for m in metals}
    labelled: dict[tuple[str, str], str] = {}      # (metal, shape) -> port
    for metal in metals:
        lay, dt = kit.layer(f"{metal}.{kit.label_purpose}")
        index = layout.find_layer(lay, dt)
        if index is None:
            continue
        shapes = region(f"{metal}.drawing").merged()
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            name = shape.text.string
            if name not in pins:
                raise LefError(f"label '{name}' on {metal} is not a port of {cell_name}")
            point = shape.text.trans.disp
            hits = [p for p in shapes.each() if p.inside(db.Point(point.x, point.y))]
            if len(hits) != 1:
                raise LefError(f"label '{name}' on {metal} is not on one drawn shape")
            key = (metal, str(hits[0]))
            if key in labelled:
                if labelled[key] != name:
                    raise LefError(f"one {metal} shape is labelled both '{labelled[key]}' and '{name}'")
                continue
            labelled[key] = name
            piece = db.Region(hits[0])
            pin_region[metal] += piece
            pins[name] += [(metal, b) for b in _rects(piece)]
    missing = [n for n, shapes in pins.items() if not shapes]
    if missing:
        raise LefError(f"{cell_name} has no labelled shape for port(s) {', '.join(missing)}")

    lines = [
        f"# Written by kartank build from the layout of {cell_name}; rebuild it rather than edit it.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {_fmt(box.width(), dbu)} BY {_fmt(box.height(), dbu)} ;",
    ]
    for port in ports:
        lines += [f"  PIN {port.name}", f"    DIRECTION {port.direction} ;", f"    USE {port.use} ;", "    PORT"]
        for metal in metals:
            rects = [b for m, b in pins[port.name] if m == metal]
            if rects:
                lines.append(f"      LAYER {metal} ;")
                lines += [f"        RECT {_fmt(b.left, dbu)} {_fmt(b.bottom, dbu)} {_fmt(b.right, dbu)} {_fmt(b.top, dbu)} ;"
                          for b in rects]
        lines += ["    END", f"  END {port.name}"]
    lines.append("  OBS")
    for metal in metals:
        rest = region(f"{metal}.drawing") - pin_region[metal]
        rects = _rects(rest)
        if rects:
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      RECT {_fmt(b.left, dbu)} {_fmt(b.bottom, dbu)} {_fmt(b.right, dbu)} {_fmt(b.top, dbu)} ;"
                      for b in rects]
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path
