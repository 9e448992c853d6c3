from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from kartank.kits import GRID, Kit
from kartank.layout.devices import Device, DeviceSpec, LayoutError, Rect, ResistorDevice, generate
from kartank.layout.draw import Drawing, snap
from kartank.layout.lef import PortSpec
from kartank.netlist import CELL, PORTS, pair_source
from kartank.params import CoreParams

DIRECTIONS = {              # LEF direction and use of each port
    "outp": ("INOUT", "SIGNAL"),
    "outn": ("INOUT", "SIGNAL"),
    "ctap": ("INOUT", "SIGNAL"),
    "en": ("INPUT", "SIGNAL"),
    "ibias": ("INPUT", "SIGNAL"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
}
PORT_SPECS = [PortSpec(name, *DIRECTIONS[name]) for name in PORTS]

PAIR_ROWS = (("D", "A", "B", "B", "A", "D"), ("D", "B", "A", "A", "B", "D"))
STRAP_GAP = 0.3             # gate strap to the first source strip
DEVICE_GAP = 1.2            # diffusion to diffusion along a row
ROW_GAP = 1.0               # device box to device box between rows
TRACK_WIDTH = 0.4
RING_WIDTH = 0.5
PAIR_RING_SPACE = 2.0       # guard ring to the nearest pair diffusion
TAIL_RING_SPACE = 2.0
BUS_WIDTH = 2.0
BUS_SPACE = 1.0
BLOCK_GAP = 3.0             # pair ring to mirror well
WELL_ENCLOSURE = 0.5        # n-well beyond the n-tap ring
TAIL_COLUMNS = 13           # preferred mirror units per row
TAIL_COLUMN_RANGE = range(8, 21)
ROWS_PER_BAR = 2            # mirror rows between n-tap bars, for the latch-up rule on tap distance
BAR_SPACE = 1.0             # tap bar to device box
RESISTOR_GAP = 1.0          # pair device box to resistor box
RESISTOR_RING_SPACE = 1.0   # resistor box to the inner edge of the guard ring
FOOT_STRAP = 1.0            # width of the metal2 from the resistor's foot to its bus
PAIR_NETS = ("outp", "vss", "outn")
TAIL_NETS = ("vdd", "ctap", "ibias", "en")


def track_pitch(kit: Kit) -> float:
    """Least pitch of the metal2 tracks over a row, which also leaves room for the metal1 landings."""
    metal1, metal2 = kit.metal(1), kit.metal(2)
    return max(TRACK_WIDTH + kit.space(metal2) + 0.1, kit.cut(metal1).landing(True) + kit.space(metal1))


def least_finger_width(kit: Kit, nets: int) -> float:
    """Narrowest finger whose row holds a track for each of `nets` nets."""
    return math.ceil(track_pitch(kit) * (nets + 1) / 0.01 - 1e-6) * 0.01


@dataclass
class Placed:
    device: Device
    x: float                # offset of the device cell
    y: float
    gate: str
    source: str
    drain: str

    def shift(self, r: Rect) -> Rect:
        return r.moved(self.x, self.y)

    @property
    def diff(self) -> Rect:
        return self.shift(self.device.diff)

    @property
    def box(self) -> Rect:
        return self.shift(self.device.box)


@dataclass
class PlacedResistor:
    """A resistor turned a quarter counter-clockwise, so that its segments stack upwards with the top ends
    on the left (the head) and the bottom ends on the right (the foot)."""

    device: ResistorDevice
    x: float                # offset of the turned device cell
    y: float
    head: str
    foot: str

    def shift(self, r: Rect) -> Rect:
        return r.turned().moved(self.x, self.y)

    @property
    def box(self) -> Rect:
        return self.shift(self.device.box)

    @property
    def heads(self) -> list[Rect]:
        return [self.shift(top) for _, top in self.device.ends]

    @property
    def feet(self) -> list[Rect]:
        return [self.shift(bottom) for bottom, _ in self.device.ends]


@dataclass
class Block:
    """One group of device rows with its tap bars and ring."""

    rows: list[list[Placed]] = field(default_factory=list)
    bars: list[tuple[float, float]] = field(default_factory=list)     # tap bars across the ring, y limits
    resistor: PlacedResistor | None = None


def device_specs(kit: Kit, params: CoreParams) -> list[DeviceSpec]:
    pair, dummy, tail, enable = params.pair, params.dummy, params.tail, params.enable
    specs = [
        DeviceSpec("kt_pair_unit", "nmos", pair.finger_w_um, pair.l_um, pair.fingers),
        DeviceSpec("kt_pair_dummy", "nmos", pair.finger_w_um, pair.l_um, dummy.fingers),
        DeviceSpec("kt_tail_unit", "pmos", tail.finger_w_um, tail.l_um, tail.fingers),
        DeviceSpec("kt_enable", "pmos", enable.finger_w_um, enable.l_um, enable.fingers),
    ]
    if params.trickle:
        trickle = params.trickle
        specs.append(DeviceSpec("kt_trickle", "pmos", trickle.finger_w_um, trickle.l_um, trickle.fingers))
    if params.source_resistor:
        resistor = params.source_resistor
        specs.append(DeviceSpec("kt_source_resistor", "poly_resistor", kit.limits["poly_resistor"].min_width,
                                resistor.l_um, resistor.segments))
    return specs


class CoreLayout:
    def __init__(self, kit: Kit, params: CoreParams, devices: dict[str, Device | ResistorDevice]):
        self.kit = kit
        self.params = params
        self.devices = devices
        self.cell = gdstk.Cell(CELL)
        self.draw = Drawing(kit, self.cell)
        self.strap_width = kit.cut(kit.metal(1)).landing(True)    # gate strap, as wide as a via landing

    # ROWS OF DEVICES
    def place_row(self, entries: list[tuple[Device, str, str, str]], x: float, y: float) -> list[Placed]:
        """Place devices left to right with their diffusion bottoms on y; x is the first gate strap's left edge."""
        placed = []
        strap = self.strap_width
        for device, gate, source, drain in entries:
            dx = x + strap + STRAP_GAP - device.diff.x0
            dy = y - device.diff.y0
            placed.append(Placed(device, snap(dx), snap(dy), gate, source, drain))
            x = snap(dx + device.diff.x1 + DEVICE_GAP - STRAP_GAP - strap)
        return placed

    def wire_row(self, row: list[Placed], nets: list[str], x_end: float, ends: dict[str, float] | None = None,
                 tie: tuple[str, Rect] | None = None) -> dict[str, Rect]:
        """Tracks over the row on metal2, one per net, and every strip and gate strap dropped onto its track.
        A track runs to x_end unless `ends` gives its own end. A device none of whose nets has a track is
        tied to the guard ring piece of `tie` instead, when all its nets are the net of `tie`."""
        d, kit = self.draw, self.kit
        metal1, metal2 = kit.metal(1), kit.metal(2)
        diff_y0 = min(p.diff.y0 for p in row)
        diff_y1 = max(p.diff.y1 for p in row)
        landing = self.strap_width
        pitch = (diff_y1 - diff_y0) / (len(nets) + 1)
        if pitch < track_pitch(kit) - 1e-6:            # a row height of snapped coordinates carries float error
            raise LayoutError(f"fingers of {diff_y1 - diff_y0:.2f} um hold no {len(nets)} tracks")
        x0 = min(p.diff.x0 for p in row) - STRAP_GAP - landing      # left edge of the first gate strap
        ends = ends or {}
        tracks = {}
        for k, net in enumerate(nets):
            yc = snap(diff_y0 + (k + 1) * pitch)
            tracks[net] = d.metal(metal2, Rect(x0, yc - TRACK_WIDTH / 2, ends.get(net, x_end), yc + TRACK_WIDTH / 2))
        for p in row:
            terminals = {p.gate, p.source, p.drain}
            if not terminals & set(tracks):
                if tie is None or terminals != {tie[0]}:
                    raise LayoutError(f"{p.device.spec.name}: none of its nets has a track, and it has no tie")
                self.tie(p, tie[1])
                continue
            for i, strip in enumerate(p.device.strips):
                s = p.shift(strip)
                net = p.source if i % 2 == 0 else p.drain
                y = tracks[net].cy
                if not s.y0 + landing / 2 <= y <= s.y1 - landing / 2:
                    raise LayoutError(f"{p.device.spec.name}: its fingers are too short to reach the {net} track")
                d.via(metal1, s.cx, y, narrow=True)
            self.gate_strap(p, tracks[p.gate].cy)
        return tracks

    def gate_strap(self, p: Placed, y_via: float | None) -> None:
        """Join the gate contacts above and below the diffusion with a metal1 strap left of the device,
        with a via up to the gate's track at y_via. The strap reaches the via where a taller device in
        the row puts the track above this device's gate contacts."""
        d, metal1 = self.draw, self.kit.metal(1)
        w = self.strap_width
        sx1 = p.diff.x0 - STRAP_GAP
        sx0 = sx1 - w
        tops = [p.shift(r) for r in p.device.top_pads]
        bottoms = [p.shift(r) for r in p.device.bottom_pads]
        y0 = min(r.y0 for r in bottoms) if bottoms else p.diff.y0
        y1 = max(r.y1 for r in tops) if tops else p.diff.y1
        if y_via is not None:
            y0, y1 = min(y0, snap(y_via - w / 2)), max(y1, snap(y_via + w / 2))
        d.metal(metal1, Rect(sx0, y0, sx1, y1))
        for pads in (tops, bottoms):
            if pads:
                d.metal(metal1, Rect(sx0, min(r.y0 for r in pads), max(r.x1 for r in pads), max(r.y1 for r in pads)))
        if y_via is not None:
            d.via(metal1, (sx0 + sx1) / 2, y_via)

    def tie(self, p: Placed, piece: Rect) -> None:
        """Join a device's strips to its gate strap across the middle of its diffusion, and run the strap on
        in metal1 to the ring piece above or below it."""
        metal1 = self.kit.metal(1)
        w = self.strap_width
        sx1 = p.diff.x0 - STRAP_GAP
        sx0 = sx1 - w
        right = max(p.shift(strip).x1 for strip in p.device.strips)
        self.draw.metal(metal1, Rect(sx0, p.diff.cy - w / 2, right, p.diff.cy + w / 2))
        self.gate_strap(p, None)
        if piece.y1 <= p.diff.y0:
            self.draw.metal(metal1, Rect(sx0, piece.y0, sx1, p.diff.y0))
        else:
            self.draw.metal(metal1, Rect(sx0, p.diff.y1, sx1, piece.y1))

    # BLOCKS
    def pair_block(self, y: float) -> Block:
        """The pair's two rows, and the common-source resistor, where there is one, centred between them
        with its head on the pair's axis."""
        unit, dummy = self.devices["kt_pair_unit"], self.devices["kt_pair_dummy"]
        resistor = self.devices.get("kt_source_resistor")
        source = pair_source(self.params)
        nets = {"A": ("outn", source, "outp"), "B": ("outp", source, "outn"), "D": ("vss", "vss", "vss")}
        block = Block()
        for pattern in PAIR_ROWS:
            entries = [(dummy if c == "D" else unit, *nets[c]) for c in pattern]
            row = self.place_row(entries, 0.0, y)
            block.rows.append(row)
            below = min(p.box.y0 - p.diff.y0 for p in row)
            if resistor is None:
                y = snap(max(p.box.y1 for p in row) + ROW_GAP - below)
            else:
                y = snap(y + self.resistor_row_step(row, resistor))
        if resistor is not None:
            block.resistor = self.place_resistor(block, resistor, source)
        return block

    def resistor_row_step(self, row: list[Placed], resistor: ResistorDevice) -> float:
        """Least distance between the two pair rows that leaves RESISTOR_GAP between the devices and the
        turned resistor centred between the rows' middles. The step is a whole number of double grid
        steps, so that the middle between the rows lies on the grid."""
        y = min(p.diff.y0 for p in row)
        height = max(p.diff.y1 for p in row) - y
        top = max(p.box.y1 for p in row) - y
        below = min(p.box.y0 for p in row) - y
        body = [segment.turned() for segment in resistor.segments]
        centre = (min(r.y0 for r in body) + max(r.y1 for r in body)) / 2
        box = resistor.box.turned()
        step = 2 * max(top + RESISTOR_GAP + centre - box.y0 - height / 2,
                       box.y1 - centre + RESISTOR_GAP + height / 2 - below)
        return math.ceil(step / (2 * GRID) - 1e-6) * 2 * GRID

    def place_resistor(self, block: Block, resistor: ResistorDevice, head: str) -> PlacedResistor:
        """The turned resistor with its segments centred between the middle tracks of the two rows, where
        the sources run, and its head on the pair's axis, the middle of the pair units."""
        first, last = block.rows[0], block.rows[-1]
        middle = (middle_track(first) + middle_track(last)) / 2
        units = [p for p in first if p.device is self.devices["kt_pair_unit"]]
        axis = (min(p.diff.x0 for p in units) + max(p.diff.x1 for p in units)) / 2
        body = [segment.turned() for segment in resistor.segments]
        heads = [top.turned() for _, top in resistor.ends]
        x = axis - (min(r.x0 for r in heads) + max(r.x1 for r in heads)) / 2
        y = middle - (min(r.y0 for r in body) + max(r.y1 for r in body)) / 2
        return PlacedResistor(resistor, snap(x), snap(y), head, "vss")

    def tail_block(self, y: float) -> Block:
        """Mirror units in rows with the reference units nearest the array's centre, and the enable switch
        in a row of its own, with the trickle beside it where there is one."""
        tail, enable = self.devices["kt_tail_unit"], self.devices["kt_enable"]
        ref_units, out_units = self.params.tail.ref_units, self.params.tail.out_units
        rows = [[(tail, "ibias", "vdd", "ctap")] * len(r) for r in tail_grid(ref_units + out_units)]
        for row, column in reference_places(ref_units, out_units):
            rows[row][column] = (tail, "ibias", "vdd", "ibias")
        rows.append([(enable, "en", "vdd", "ibias")])
        if "kt_trickle" in self.devices:
            rows[-1].append((self.devices["kt_trickle"], "en", "vdd", "ctap"))
        block = Block()
        for k, entries in enumerate(rows):
            row = self.place_row(entries, 0.0, y)
            block.rows.append(row)
            top = max(p.box.y1 for p in row)
            below = min(p.box.y0 - p.diff.y0 for p in row)
            if k in bars_after(len(rows) - 1):
                bar = snap(top + BAR_SPACE)
                block.bars.append((bar, snap(bar + RING_WIDTH)))
                y = snap(bar + RING_WIDTH + BAR_SPACE - below)
            else:
                y = snap(top + ROW_GAP - below)
        return block

    def ring_outline(self, block: Block, space: float) -> Rect:
        """Outer edge of a tap ring whose inner edge lies `space` beyond the outermost diffusions
        (and beyond the gate straps on the left), and RESISTOR_RING_SPACE beyond a resistor."""
        placed = [p for row in block.rows for p in row]
        strap = self.strap_width + STRAP_GAP
        x0 = min(p.diff.x0 for p in placed) - strap - space
        x1 = max(p.diff.x1 for p in placed) + space
        y0 = min(p.diff.y0 for p in placed) - space
        y1 = max(p.diff.y1 for p in placed) + space
        if block.resistor:
            box = block.resistor.box
            x0, y0 = min(x0, box.x0 - RESISTOR_RING_SPACE), min(y0, box.y0 - RESISTOR_RING_SPACE)
            x1, y1 = max(x1, box.x1 + RESISTOR_RING_SPACE), max(y1, box.y1 + RESISTOR_RING_SPACE)
        return Rect(snap(x0 - RING_WIDTH), snap(y0 - RING_WIDTH), snap(x1 + RING_WIDTH), snap(y1 + RING_WIDTH))

    def move_block(self, block: Block, dy: float) -> None:
        for row in block.rows:
            for p in row:
                p.y = snap(p.y + dy)
        block.bars = [(snap(y0 + dy), snap(y1 + dy)) for y0, y1 in block.bars]
        if block.resistor:
            block.resistor.y = snap(block.resistor.y + dy)

    # ASSEMBLY
    def build(self) -> gdstk.Cell:
        pair = self.pair_block(0.0)
        pair_ring = self.ring_outline(pair, PAIR_RING_SPACE)
        self.draw.tap_ring(pair_ring, RING_WIDTH, "p", pair.bars)

        tail = self.tail_block(0.0)
        self.move_block(tail, snap(pair_ring.y1 + BLOCK_GAP + WELL_ENCLOSURE - self.ring_outline(tail, TAIL_RING_SPACE).y0))
        tail_ring = self.ring_outline(tail, TAIL_RING_SPACE)
        self.draw.tap_ring(tail_ring, RING_WIDTH, "n", tail.bars)
        self.draw.rect(self.kit.role("nwell"), Rect(tail_ring.x0 - WELL_ENCLOSURE, tail_ring.y0 - WELL_ENCLOSURE,
                                             tail_ring.x1 + WELL_ENCLOSURE, tail_ring.y1 + WELL_ENCLOSURE))
        sources = pair_source(self.params)
        pair_tracks = [sources if net == "vss" else net for net in PAIR_NETS]     # sources on the middle track
        self.wire_block(pair, pair_ring, pair_tracks, list(PAIR_NETS), "vss")
        self.wire_block(tail, tail_ring, list(TAIL_NETS), list(TAIL_NETS), "vdd")
        return self.cell

    def wire_block(self, block: Block, ring: Rect, nets: list[str], ports: list[str], supply: str) -> None:
        """Tracks of `nets` over the rows, and metal3 buses right of the ring, one per port, each labelled as
        its port. Every track of a port runs to the last bus, so that the two tank nodes see wiring of the
        same length; the track of an internal net ends at its row. Devices on the supply alone are tied to
        the ring above the last row or below the first."""
        buses = {}
        for k, net in enumerate(ports):
            x0 = snap(ring.x1 + BUS_SPACE + k * (BUS_WIDTH + BUS_SPACE))
            buses[net] = Rect(x0, ring.y0, x0 + BUS_WIDTH, ring.y1)
        pieces = {0: Rect(ring.x0, ring.y0, ring.x1, ring.y0 + RING_WIDTH),
                  len(block.rows) - 1: Rect(ring.x0, ring.y1 - RING_WIDTH, ring.x1, ring.y1)}
        row_tracks = []
        for k, row in enumerate(block.rows):
            for p in row:
                self.cell.add(gdstk.Reference(p.device.cell, (p.x, p.y)))
            row_nets = [n for n in nets if any(n in (p.gate, p.source, p.drain) for p in row)]
            ends = {n: max(p.diff.x1 for p in row) for n in row_nets if n not in buses}
            tie = (supply, pieces[k]) if k in pieces else None
            tracks = self.wire_row(row, row_nets, max(b.x1 for b in buses.values()), ends, tie)
            for net, track in tracks.items():
                if net in buses:
                    self.draw.via(self.kit.metal(2), buses[net].cx, track.cy, columns=3)
            if supply in tracks:
                self.draw.via(self.kit.metal(1), snap(ring.x1 - RING_WIDTH / 2), tracks[supply].cy)
            row_tracks.append(tracks)
        if block.resistor:
            self.wire_resistor(block.resistor, row_tracks, ring, buses[block.resistor.foot])
        for net, bus in buses.items():
            self.draw.port(net, self.kit.metal(3), bus)

    def wire_resistor(self, resistor: PlacedResistor, row_tracks: list[dict[str, Rect]], ring: Rect,
                      bus: Rect) -> None:
        """The head's pads joined in metal1 and stacked up to a metal3 riser on the pair's axis, which joins
        the head's track of the row below and of the row above; the foot's pads joined in metal1 and run in
        metal2 across the ring, which it ties, to the foot's bus."""
        d, kit = self.draw, self.kit
        metal1, metal2, metal3 = kit.metal(1), kit.metal(2), kit.metal(3)
        self.cell.add(gdstk.Reference(resistor.device.cell, (resistor.x, resistor.y), rotation=math.pi / 2))
        heads, feet = resistor.heads, resistor.feet
        head = d.metal(metal1, Rect(min(r.x0 for r in heads), min(r.y0 for r in heads),
                                    max(r.x1 for r in heads), max(r.y1 for r in heads)))
        foot = d.metal(metal1, Rect(min(r.x0 for r in feet), min(r.y0 for r in feet),
                                    max(r.x1 for r in feet), max(r.y1 for r in feet)))
        middle = snap(sum(tracks[resistor.head].cy for tracks in row_tracks) / len(row_tracks))

        d.via(metal1, head.cx, middle, columns=3, rows=3)
        d.via(metal2, head.cx, middle, columns=3, rows=3)
        ends = [d.via(metal2, head.cx, tracks[resistor.head].cy, columns=3) for tracks in row_tracks]
        d.metal(metal3, Rect(min(r.x0 for r in ends), min(r.y0 for r in ends),
                             max(r.x1 for r in ends), max(r.y1 for r in ends)))

        d.via(metal1, foot.cx, middle, columns=3, rows=3)
        d.metal(metal2, Rect(foot.cx, middle - FOOT_STRAP / 2, bus.x1, middle + FOOT_STRAP / 2))
        d.via(metal1, snap(ring.x1 - RING_WIDTH / 2), middle)
        d.via(metal2, bus.cx, middle, columns=3, rows=2)


def middle_track(row: list[Placed]) -> float:
    """Height of the middle track of a row with an odd number of tracks, as wire_row places it."""
    y0 = min(p.diff.y0 for p in row)
    return snap(y0 + (max(p.diff.y1 for p in row) - y0) / 2)


def bars_after(mirror_rows: int) -> set[int]:
    """Mirror rows that a tap bar follows: every ROWS_PER_BAR-th row, and the same gaps counted from the
    array's far end, so that the rows lie symmetric about the centre that the reference units take.
    The last mirror row may take a bar before the enable switch's row."""
    after = {k for k in range(mirror_rows) if k % ROWS_PER_BAR == ROWS_PER_BAR - 1}
    return after | {mirror_rows - 2 - k for k in after if k < mirror_rows - 1}


def tail_columns(units: int) -> int:
    """Mirror units per row: the divisor of the unit count nearest TAIL_COLUMNS, so that every row is full,
    or TAIL_COLUMNS with a short last row where no divisor lies in TAIL_COLUMN_RANGE."""
    fits = [c for c in TAIL_COLUMN_RANGE if units % c == 0]
    return min(fits, key=lambda c: (abs(c - TAIL_COLUMNS), c)) if fits else TAIL_COLUMNS


def tail_grid(units: int) -> list[list[int]]:
    """Rows of the mirror array, each a list of column indices; the last row may be short."""
    columns = tail_columns(units)
    return [list(range(min(columns, units - start))) for start in range(0, units, columns)]


def reference_places(ref_units: int, out_units: int) -> list[tuple[int, int]]:
    """(row, column) of the reference units: the places nearest the centre of the full rows, taken in
    point-symmetric pairs, with the centre itself only for an odd count. The reference and output units
    then share a centroid whenever every row is full and the count is even or the grid has a centre."""
    grid = tail_grid(ref_units + out_units)
    full = [r for r in range(len(grid)) if len(grid[r]) == tail_columns(ref_units + out_units)] or [0]
    cy = (full[0] + full[-1]) / 2
    cx = (len(grid[full[0]]) - 1) / 2
    places = [(r, c) for r in full for c in grid[r]]
    places.sort(key=lambda rc: ((rc[0] - cy) ** 2 + (rc[1] - cx) ** 2, rc[0], rc[1]))
    has_centre = (cy, cx) in places
    chosen: list[tuple[int, int]] = []
    for r, c in places:
        left = ref_units - len(chosen)
        if left == 0:
            break
        if (r, c) in chosen:
            continue
        mirror = (round(2 * cy - r), round(2 * cx - c))
        if mirror == (r, c):
            if left % 2 == 1:
                chosen.append((r, c))
        elif left >= 2:
            chosen += [(r, c), mirror]
        elif not has_centre:
            chosen.append((r, c))
    return sorted(chosen)


def build_core(kit: Kit, params: CoreParams, folder: Path) -> Path:
    """Generate the devices, assemble kartank_core and write its GDS into folder."""
    devices = generate(kit, device_specs(kit, params), folder / "devices")
    layout = CoreLayout(kit, params, devices)
    cell = layout.build()
    move_to_origin(cell)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    gds = folder / f"{CELL}.gds"
    library.write_gds(str(gds))
    return gds


def move_to_origin(cell: gdstk.Cell) -> None:
    """Shift the cell's contents so that its bounding box starts at (0, 0)."""
    (x0, y0), _ = cell.bounding_box()
    dx, dy = -snap(x0), -snap(y0)
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for reference in cell.references:
        ox, oy = reference.origin
        reference.origin = (snap(ox + dx), snap(oy + dy))
    for label in cell.labels:
        lx, ly = label.origin
        label.origin = (snap(lx + dx), snap(ly + dy))
