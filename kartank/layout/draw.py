from __future__ import annotations

import gdstk

from kartank.kits import Cut, Kit
from kartank.layout.devices import Rect, snap, snap_up


class Drawing:
    def __init__(self, kit: Kit, cell: gdstk.Cell):
        self.kit = kit
        self.cell = cell

    # SHAPES
    def rect(self, layer: str, r: Rect) -> Rect:
        r = Rect(snap(r.x0), snap(r.y0), snap(r.x1), snap(r.y1))
        if r.x1 <= r.x0 or r.y1 <= r.y0:
            raise ValueError(f"empty rectangle on {layer}: {r}")
        lay, dt = self.kit.layer(layer)
        self.cell.add(gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1), layer=lay, datatype=dt))
        return r

    def metal(self, name: str, r: Rect) -> Rect:
        return self.rect(f"{name}.drawing", r)

    # VIAS
    def via(self, lower: str, x: float, y: float, columns: int = 1, rows: int = 1, narrow: bool = False) -> Rect:
        """One cut array from metal `lower` to the next metal, centred on (x, y), with both landings.

        A narrow landing takes the smaller enclosure left and right, so that it fits on a
        source or drain strip without crowding the next strip."""
        stack = self.kit.stack_metals
        upper = stack[stack.index(lower) + 1]
        c = self.kit.cut(lower)
        if narrow and not c.narrow:
            raise ValueError(f"{c.layer} has no narrow enclosure")
        pitch = snap_up(c.size + c.space)
        w = (columns - 1) * pitch + c.size
        h = (rows - 1) * pitch + c.size
        x0, y0 = snap(x - w / 2), snap(y - h / 2)
        for i in range(columns):
            for j in range(rows):
                self.rect(c.layer, Rect(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + c.size, y0 + j * pitch + c.size))
        side = c.narrow if narrow else c.below
        self.metal(lower, Rect(x0 - side, y0 - c.below, x0 + w + side, y0 + h + c.below))
        return self.metal(upper, Rect(x0 - c.above, y0 - c.above, x0 + w + c.above, y0 + h + c.above))

    # TAP RINGS
    def tap_ring(self, outer: Rect, width: float, kind: str, bars: list[tuple[float, float]] = ()) -> list[Rect]:
        """A closed tap ring (kind 'p' on the substrate, 'n' in a well) contacted up to metal 1 all round,
        with optional bars across it between the given y limits, so that no device lies far from a tap."""
        stack = self.kit.tap
        inner = Rect(outer.x0 + width, outer.y0 + width, outer.x1 - width, outer.y1 - width)
        # (piece, runs along x, cut-free length at each end)
        pieces = [
            (Rect(outer.x0, outer.y0, outer.x1, inner.y0), True, width),
            (Rect(outer.x0, inner.y1, outer.x1, outer.y1), True, width),
            (Rect(outer.x0, inner.y0, inner.x0, inner.y1), False, 0.0),
            (Rect(inner.x1, inner.y0, outer.x1, inner.y1), False, 0.0),
        ]
        pieces += [(Rect(inner.x0, y0, inner.x1, y1), True, 0.0) for y0, y1 in bars]
        for piece, _, _ in pieces:
            self.rect(stack.diffusion, piece)
            for layer, grow in stack.implants[kind]:
                self.rect(layer, Rect(piece.x0 - grow, piece.y0 - grow, piece.x1 + grow, piece.y1 + grow))
            for _, metal in stack.contacts:
                self.metal(metal, piece)
        for cut, _ in stack.contacts:
            for piece, along_x, end in pieces:
                self._contacts(piece, along_x, end, cut)
        return [piece for piece, _, _ in pieces]

    def _contacts(self, piece: Rect, along_x: bool, end: float, c: Cut) -> None:
        """A row of cuts down the middle of a ring piece, clear of its ends by `end` plus one spacing."""
        pitch = snap_up(c.size + c.space)
        length = piece.width if along_x else piece.height
        usable = length - 2 * (end + c.space)
        n = max(1, int((usable - c.size) // pitch) + 1)
        span = (n - 1) * pitch + c.size
        # Snap the first cut alone: a start on the half grid rounds each cut its own way otherwise, and the
        # pitch then alternates a grid step below and above the cut spacing.
        start = snap((piece.x0 if along_x else piece.y0) + (length - span) / 2)
        for i in range(n):
            a = snap(start + i * pitch)
            if along_x:
                y = snap(piece.cy - c.size / 2)
                self.rect(c.layer, Rect(a, y, a + c.size, y + c.size))
            else:
                x = snap(piece.cx - c.size / 2)
                self.rect(c.layer, Rect(x, a, x + c.size, a + c.size))

    # PORTS
    def port(self, name: str, metal: str, r: Rect) -> Rect:
        """A labelled port shape: drawing, pin purpose and the text at its centre."""
        self.metal(metal, r)
        self.rect(f"{metal}.pin", r)
        lay, dt = self.kit.layer(f"{metal}.{self.kit.label_purpose}")
        self.cell.add(gdstk.Label(name, (snap(r.cx), snap(r.cy)), layer=lay, texttype=dt))
        return r
