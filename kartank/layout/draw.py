from __future__ import annotations

import math
from dataclasses import dataclass

import gdstk

from kartank.kits import Kit
from kartank.layout.devices import GRID, Rect

METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]
CUTS = {"li1": "mcon", "met1": "via", "met2": "via2", "met3": "via3", "met4": "via4"}


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


def snap_up(v: float) -> float:
    return round(math.ceil(v / GRID - 1e-6) * GRID, 3)


@dataclass(frozen=True)
class Cut:
    size: float
    space: float
    below: float            # enclosure by the lower layer, on the two wide sides
    above: float            # enclosure by the upper layer, on the two wide sides
    narrow: float = 0.0     # enclosure by the lower layer on the other two sides

    def landing(self, lower: bool) -> float:
        """Side of a square pad that encloses the cut on every side by the larger enclosure."""
        return snap_up(self.size + 2 * (self.below if lower else self.above))


def cuts(kit: Kit) -> dict[str, Cut]:
    """Cut sizes and spacings from the kit's rules; each landing takes the two-edge enclosure on all four sides."""
    r = kit.rule
    return {
        "licon1": Cut(r("licon.1"), r("licon.2"), r("licon.7"), r("li.5")),
        "mcon": Cut(r("ct.1"), r("ct.2"), r("li.5"), r("m1.5")),
        "via": Cut(r("via.1a"), r("via.2"), r("via1.5a"), r("m2.5"), r("via.4a")),
        "via2": Cut(r("via2.1a"), r("via2.2"), r("m2.5"), r("via2.5")),
        "via3": Cut(r("via3.1a"), r("via3.2"), r("via3.5"), r("via3.5")),
    }


class Drawing:
    def __init__(self, kit: Kit, cell: gdstk.Cell):
        self.kit = kit
        self.cell = cell
        self.cuts = cuts(kit)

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
        upper = METALS[METALS.index(lower) + 1]
        cut_name = CUTS[lower]
        c = self.cuts[cut_name]
        if narrow and not c.narrow:
            raise ValueError(f"{cut_name} has no narrow enclosure")
        pitch = snap_up(c.size + c.space)
        w = (columns - 1) * pitch + c.size
        h = (rows - 1) * pitch + c.size
        x0, y0 = snap(x - w / 2), snap(y - h / 2)
        for i in range(columns):
            for j in range(rows):
                self.rect(f"{cut_name}.drawing", Rect(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + c.size, y0 + j * pitch + c.size))
        side = c.narrow if narrow else c.below
        self.metal(lower, Rect(x0 - side, y0 - c.below, x0 + w + side, y0 + h + c.below))
        return self.metal(upper, Rect(x0 - c.above, y0 - c.above, x0 + w + c.above, y0 + h + c.above))

    # TAP RINGS
    def tap_ring(self, outer: Rect, width: float, kind: str, bars: list[tuple[float, float]] = ()) -> list[Rect]:
        """A closed tap ring (kind 'p' on the substrate, 'n' in a well) contacted up to metal1 all round,
        with optional bars across it between the given y limits, so that no device lies far from a tap."""
        implant = "psdm.drawing" if kind == "p" else "nsdm.drawing"
        inner = Rect(outer.x0 + width, outer.y0 + width, outer.x1 - width, outer.y1 - width)
        # (piece, runs along x, cut-free length at each end)
        pieces = [
            (Rect(outer.x0, outer.y0, outer.x1, inner.y0), True, width),
            (Rect(outer.x0, inner.y1, outer.x1, outer.y1), True, width),
            (Rect(outer.x0, inner.y0, inner.x0, inner.y1), False, 0.0),
            (Rect(inner.x1, inner.y0, outer.x1, inner.y1), False, 0.0),
        ]
        pieces += [(Rect(inner.x0, y0, inner.x1, y1), True, 0.0) for y0, y1 in bars]
        grow = self.kit.rule("n/psdm.5a")
        for piece, _, _ in pieces:
            self.rect("tap.drawing", piece)
            self.rect(implant, Rect(piece.x0 - grow, piece.y0 - grow, piece.x1 + grow, piece.y1 + grow))
            self.metal("li1", piece)
            self.metal("met1", piece)
        for cut_name in ("licon1", "mcon"):
            for piece, along_x, end in pieces:
                self._contacts(piece, along_x, end, cut_name)
        return [piece for piece, _, _ in pieces]

    def _contacts(self, piece: Rect, along_x: bool, end: float, cut_name: str) -> None:
        """A row of cuts down the middle of a ring piece, clear of its ends by `end` plus one spacing."""
        c = self.cuts[cut_name]
        pitch = snap_up(c.size + c.space)
        length = piece.width if along_x else piece.height
        usable = length - 2 * (end + c.space)
        n = max(1, int((usable - c.size) // pitch) + 1)
        span = (n - 1) * pitch + c.size
        start = (piece.x0 if along_x else piece.y0) + (length - span) / 2
        for i in range(n):
            a = snap(start + i * pitch)
            if along_x:
                y = snap(piece.cy - c.size / 2)
                self.rect(f"{cut_name}.drawing", Rect(a, y, a + c.size, y + c.size))
            else:
                x = snap(piece.cx - c.size / 2)
                self.rect(f"{cut_name}.drawing", Rect(x, a, x + c.size, a + c.size))

    # PORTS
    def port(self, name: str, metal: str, r: Rect) -> Rect:
        """A labelled port shape: drawing, pin purpose and the text at its centre."""
        self.metal(metal, r)
        self.rect(f"{metal}.pin", r)
        lay, dt = self.kit.layer(f"{metal}.label")
        self.cell.add(gdstk.Label(name, (snap(r.cx), snap(r.cy)), layer=lay, texttype=dt))
        return r
