from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from kartank.kits import GRID, Kit
from kartank.layout.devices import (CapacitorDevice, Device, DeviceSpec, LayoutError, Rect, ResistorDevice,
                                    generate)
from kartank.layout.draw import Drawing, snap, snap_up
from kartank.layout.lef import PortSpec
from kartank.netlist import CELL, PORTS, VTUNE, core_ports, floating_node, pair_source
from kartank.params import MAX_BITS, CoreParams

DIRECTIONS = {              # LEF direction and use of each port
    "outp": ("INOUT", "SIGNAL"),
    "outn": ("INOUT", "SIGNAL"),
    "ctap": ("INOUT", "SIGNAL"),
    VTUNE: ("INPUT", "SIGNAL"),
    **{f"band{bit}": ("INPUT", "SIGNAL") for bit in range(MAX_BITS)},
    "en": ("INPUT", "SIGNAL"),
    "ibias": ("INPUT", "SIGNAL"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
}
PORT_SPECS = [PortSpec(name, *DIRECTIONS[name]) for name in PORTS]      # a core without banks


def port_specs(params: CoreParams) -> list[PortSpec]:
    return [PortSpec(name, *DIRECTIONS[name]) for name in core_ports(params)]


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
BANK_CELL = "kt_bank"
TANK = "outp"               # the tank node in the bank cell, which the outn side mirrors
VARACTOR_FINGERS = 40       # most fingers in one varactor device
VARACTOR_COLUMNS = 2        # varactor devices a row
BANK_RING_SPACE = 2.0       # bank ring to the nearest device diffusion
TANK_STRAP_SPACE = 1.0      # top varactor row to the MIM top plates' strap
TANK_STRAP_WIDTH = 1.0
MIM_STRAP_SPACE = 1.0       # tank strap to the MIM columns
MIM_ROW_SPACE = 2.0         # switch rows to the first MIM column
MIM_SPACE = 1.2             # between MIM columns, the generator's own spacing in a column
MIM_LANDING_OFFSET = 0.45   # bottom plates' contact strip to the centre of a via onto the plates
PLATE_OVERLAP = 1.0         # metal3 joined onto a bottom plate
CONTROL_WIDTH = 1.0         # control verticals and channel lines
CONTROL_SPACE = 1.0         # between channel lines
CHANNEL_GAP = 2.0           # banks and pair ring to the lowest channel line
LIFT_TRIES = 4              # placements of a switch row before its node track is given up


def track_pitch(kit: Kit) -> float:
    """Least pitch of the metal2 tracks over a row, which also leaves room for the metal1 landings."""
    metal1, metal2 = kit.metal(1), kit.metal(2)
    return max(TRACK_WIDTH + kit.space(metal2) + 0.1, kit.cut(metal1).landing(True) + kit.space(metal1))


def track_centres(row: list["Placed"], count: int) -> list[float]:
    """Centres of `count` tracks spread evenly over a row's diffusion height, bottom to top."""
    y0 = min(p.diff.y0 for p in row)
    pitch = (max(p.diff.y1 for p in row) - y0) / (count + 1)
    return [snap(y0 + (k + 1) * pitch) for k in range(count)]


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
    if params.varactor and params.coarse:
        specs += bank_specs(kit, params)
    return specs


class CoreLayout:
    def __init__(self, kit: Kit, params: CoreParams, devices: dict[str, Device | ResistorDevice | CapacitorDevice],
                 name: str = CELL):
        self.kit = kit
        self.params = params
        self.devices = devices
        self.cell = gdstk.Cell(name)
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
                 tie: tuple[str, Rect] | None = None, starts: dict[str, float] | None = None) -> dict[str, Rect]:
        """Tracks over the row on metal2, one per net, and every strip and gate strap dropped onto its track.
        A track runs from the row's first gate strap to x_end unless `starts` and `ends` give its own. A
        device none of whose nets has a track is tied to the guard ring piece of `tie` instead, when all its
        nets are the net of `tie`."""
        d, kit = self.draw, self.kit
        metal1, metal2 = kit.metal(1), kit.metal(2)
        diff_y0 = min(p.diff.y0 for p in row)
        diff_y1 = max(p.diff.y1 for p in row)
        landing = self.strap_width
        if (diff_y1 - diff_y0) / (len(nets) + 1) < track_pitch(kit) - 1e-6:     # snapped heights carry float error
            raise LayoutError(f"fingers of {diff_y1 - diff_y0:.2f} um hold no {len(nets)} tracks")
        x0 = min(p.diff.x0 for p in row) - STRAP_GAP - landing      # left edge of the first gate strap
        ends, starts = ends or {}, starts or {}
        tracks = {}
        for net, yc in zip(nets, track_centres(row, len(nets))):
            tracks[net] = d.metal(metal2, Rect(starts.get(net, x0), yc - TRACK_WIDTH / 2, ends.get(net, x_end),
                                               yc + TRACK_WIDTH / 2))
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

    def move_block(self, block: Block, dy: float, dx: float = 0.0) -> None:
        for row in block.rows:
            for p in row:
                p.x, p.y = snap(p.x + dx), snap(p.y + dy)
        block.bars = [(snap(y0 + dy), snap(y1 + dy)) for y0, y1 in block.bars]
        if block.resistor:
            block.resistor.x, block.resistor.y = snap(block.resistor.x + dx), snap(block.resistor.y + dy)

    # ASSEMBLY
    def build(self) -> gdstk.Cell:
        if self.params.varactor and self.params.coarse:
            return self.build_with_banks()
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

    def build_with_banks(self) -> gdstk.Cell:
        """The pair in the middle with a tank bus on either side, outp left and outn right, each with the vss
        bus between it and the pair ring; the outp bank left of the outp bus and its mirror image right of the
        outn bus, about the pair's axis; the control lines above, and the mirror above them."""
        d, kit = self.draw, self.kit
        metal1, metal2, metal3 = kit.metal(1), kit.metal(2), kit.metal(3)
        pair = self.pair_block(0.0)
        pair_ring = self.ring_outline(pair, PAIR_RING_SPACE)
        d.tap_ring(pair_ring, RING_WIDTH, "p", pair.bars)
        units = [p for row in pair.rows for p in row if p.device is self.devices["kt_pair_unit"]]
        axis = snap((min(p.diff.x0 for p in units) + max(p.diff.x1 for p in units)) / 2)

        def mirrored(r: Rect) -> Rect:
            return Rect(snap(2 * axis - r.x1), r.y0, snap(2 * axis - r.x0), r.y1)

        # BUSES BESIDE THE PAIR
        half = max(axis - pair_ring.x0, pair_ring.x1 - axis)
        vss_x1 = snap(axis - half - BUS_SPACE)
        vss_left = Rect(snap(vss_x1 - BUS_WIDTH), pair_ring.y0, vss_x1, pair_ring.y1)
        tank_x1 = snap(vss_left.x0 - BUS_SPACE)

        bank = BankLayout(kit, self.params, self.devices).build()
        px, py = snap(tank_x1 - bank.tank.x1), snap(pair_ring.y0 - bank.ring.y0)
        self.cell.add(gdstk.Reference(bank.cell, (px, py)))
        self.cell.add(gdstk.Reference(bank.cell, (snap(2 * axis - px), py), rotation=math.pi, x_reflection=True))

        def placed(r: Rect) -> Rect:
            return r.moved(px, py)

        bank_ring = placed(bank.ring)
        bank_vias = [y + py for y in bank.tank_vias]
        reach = (max(max(p.diff.x1 for p in row) - axis for row in pair.rows),
                 max(axis - min(p.diff.x0 for p in row) + STRAP_GAP + self.strap_width for row in pair.rows))
        extent = snap(max(reach))
        source = pair_source(self.params)
        tank_left = placed(bank.tank).x0
        heights = [placed(bank.tank).y0, placed(bank.tank).y1]
        pieces = [Rect(pair_ring.x0, pair_ring.y0, pair_ring.x1, pair_ring.y0 + RING_WIDTH),
                  Rect(pair_ring.x0, pair_ring.y1 - RING_WIDTH, pair_ring.x1, pair_ring.y1)]
        for row, piece in zip(pair.rows, pieces):
            for p in row:
                self.cell.add(gdstk.Reference(p.device.cell, (p.x, p.y)))
            tracks = self.wire_row(row, ["outp", source, "outn"], snap(axis + extent),
                                   starts={"outp": tank_left, "outn": snap(axis - extent)},
                                   ends={"outn": snap(2 * axis - tank_left), source: max(p.diff.x1 for p in row)},
                                   tie=("vss", piece))
            for net, x in (("outp", snap(tank_left + BUS_WIDTH / 2)),
                           ("outn", snap(2 * axis - tank_left - BUS_WIDTH / 2))):
                y = tracks[net].cy
                near = [h for h in bank_vias if abs(h - y) < BUS_WIDTH]
                if near:            # a varactor row's track lands on the bus at nearly the same height
                    d.metal(metal2, Rect(snap(x - BUS_WIDTH / 2), min(near + [y]) - TRACK_WIDTH / 2,
                                         snap(x + BUS_WIDTH / 2), max(near + [y]) + TRACK_WIDTH / 2))
                else:
                    d.via(metal2, x, y, columns=3)
            heights += [tracks[net].cy + sign * BUS_WIDTH for net in ("outp", "outn") for sign in (-1, 1)]
        if pair.resistor:
            self.wire_resistor(pair.resistor, [self.row_tracks_at(row, source) for row in pair.rows], pair_ring,
                               mirrored(vss_left))
        tank = Rect(tank_left, snap(min(heights)), tank_x1, snap(max(heights)))
        d.port("outp", metal3, tank)
        d.port("outn", metal3, mirrored(tank))

        # VSS: BUSES ON THE PAIR RING, BANK RINGS JOINED TO IT
        for bus, side in ((vss_left, pair_ring.x0), (mirrored(vss_left), pair_ring.x1 - RING_WIDTH)):
            for y in (pair_ring.y0 + RING_WIDTH / 2, pair_ring.y1 - RING_WIDTH / 2):
                via = d.via(metal1, snap(side + RING_WIDTH / 2), snap(y))
                d.metal(metal2, Rect(min(via.x0, bus.x0), via.y0, max(via.x1, bus.x1), via.y1))
                d.via(metal2, bus.cx, snap(y), columns=3)
            d.port("vss", metal3, bus)
        # The pair ring is not symmetric about the axis (its gate straps lie left), so each joint is its own.
        d.metal(metal1, Rect(bank_ring.x1 - RING_WIDTH, pair_ring.y0, pair_ring.x0 + RING_WIDTH,
                             pair_ring.y0 + RING_WIDTH))
        d.metal(metal1, Rect(pair_ring.x1 - RING_WIDTH, pair_ring.y0, mirrored(bank_ring).x0 + RING_WIDTH,
                             pair_ring.y0 + RING_WIDTH))

        # CONTROL LINES
        top = max(bank_ring.y1, pair_ring.y1)
        lines = {}
        for k, (net, vertical) in enumerate(bank.controls.items()):
            vertical = placed(vertical)
            y0 = snap(top + CHANNEL_GAP + k * (CONTROL_WIDTH + CONTROL_SPACE))
            line = Rect(vertical.x0, y0, snap(2 * axis - vertical.x0), snap(y0 + CONTROL_WIDTH))
            riser = Rect(vertical.x0, vertical.y1 - CONTROL_WIDTH, vertical.x1, line.y1)
            d.metal(metal3, riser)
            d.metal(metal3, mirrored(riser))
            lines[net] = line
        channel_top = max(r.y1 for r in lines.values())

        # TAIL MIRROR ABOVE
        tail = self.tail_block(0.0)
        outline = self.ring_outline(tail, TAIL_RING_SPACE)
        self.move_block(tail, snap(channel_top + BLOCK_GAP + WELL_ENCLOSURE - outline.y0),
                        snap(axis - (outline.x0 + outline.x1) / 2))
        tail_ring = self.ring_outline(tail, TAIL_RING_SPACE)
        d.tap_ring(tail_ring, RING_WIDTH, "n", tail.bars)
        d.rect(kit.role("nwell"), Rect(tail_ring.x0 - WELL_ENCLOSURE, tail_ring.y0 - WELL_ENCLOSURE,
                                       tail_ring.x1 + WELL_ENCLOSURE, tail_ring.y1 + WELL_ENCLOSURE))
        buses = self.wire_block(tail, tail_ring, list(TAIL_NETS), list(TAIL_NETS), "vdd")
        ctap = buses["ctap"]
        line = lines["ctap"]
        lines["ctap"] = Rect(min(line.x0, ctap.x0), line.y0, max(line.x1, ctap.x1), line.y1)
        d.metal(metal3, Rect(ctap.x0, line.y0, ctap.x1, ctap.y0 + BUS_WIDTH))
        for net, line in lines.items():
            if net == "ctap":
                d.metal(metal3, line)
            else:
                d.port(net, metal3, line)
        return self.cell

    def row_tracks_at(self, row: list[Placed], net: str) -> dict[str, Rect]:
        """The track of `net` over a row, as wire_row placed it: the middle one of three."""
        y = middle_track(row)
        return {net: Rect(0.0, y - TRACK_WIDTH / 2, 0.0, y + TRACK_WIDTH / 2)}

    def wire_block(self, block: Block, ring: Rect, nets: list[str], ports: list[str], supply: str) -> dict[str, Rect]:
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
        return buses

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


# BANKS

@dataclass
class Bank:
    """The outp side's varactor and coarse bank, drawn with its tank side on the right; the outn side is its
    mirror image. Shapes are in the bank cell's own coordinates."""

    cell: gdstk.Cell
    ring: Rect              # outer edge of the bank's p-tap ring
    tank: Rect              # where the tank bus runs: its x range, and the y range the bank's tank wiring needs
    tank_vias: list[float]  # heights of the metal2 tracks that land on the tank bus
    controls: dict[str, Rect]       # vertical metal3 of each control net left of the ring, up to the ring's top


class BankLayout(CoreLayout):
    """Varactor rows at the bottom, the coarse switches in rows above them with the MIM columns to their right,
    and the bias resistors above, all inside one p-tap ring. The tank net (outp) leaves on the right: the
    varactor rows' tracks on metal2 and the MIM top plates' strap on metal4. The controls leave on the left,
    each on a vertical of its own."""

    def __init__(self, kit: Kit, params: CoreParams, devices: dict):
        super().__init__(kit, params, devices, BANK_CELL)

    def build(self) -> Bank:
        d, kit, coarse = self.draw, self.kit, self.params.coarse
        metal1, metal2, metal3, metal4 = (kit.metal(n) for n in (1, 2, 3, 4))

        # PLACEMENT
        resistor = self.devices["kt_bias_resistor"]
        turned = resistor.box.turned()
        right = snap(turned.width)          # the resistors span the bank; the coarse bank sits at its right end

        # Varactor rows end at the right, so that their tank tracks run the shortest way to the tank bus.
        rows, y = [], 0.0
        for entries in varactor_rows(self.devices, self.params.varactor.fingers):
            row = self.place_row([(device, TANK, VTUNE, VTUNE) for device in entries], 0.0, y)
            shift = snap(right + RESISTOR_RING_SPACE - BANK_RING_SPACE - max(p.diff.x1 for p in row))
            for p in row:
                p.x = snap(p.x + shift)
            rows.append(row)
            y = self.next_row(row)
        varactor_top = max(p.box.y1 for row in rows for p in row)
        strap = Rect(0.0, snap(varactor_top + TANK_STRAP_SPACE),
                     0.0, snap(varactor_top + TANK_STRAP_SPACE + TANK_STRAP_WIDTH))
        mim_bottom = snap(max(strap.y1 + MIM_STRAP_SPACE, varactor_top + 2 * BAR_SPACE + RING_WIDTH))
        bars = [(snap(varactor_top + BAR_SPACE), snap(varactor_top + BAR_SPACE + RING_WIDTH))]

        widths = [self.devices[f"kt_mim{bit}"].box.width for bit in range(coarse.bits)]
        x = snap(right - sum(widths) - MIM_SPACE * (coarse.bits - 1))
        columns = []
        for bit in range(coarse.bits):
            mim = self.devices[f"kt_mim{bit}"]
            origin = (snap(x + mim.box.x1), snap(mim_bottom - mim.box.y0))     # mirrored: strip on the left
            columns.append(MirroredColumn(mim, *origin))
            x = snap(x + mim.box.width + MIM_SPACE)

        switch_rows = self.place_switches(columns, mim_bottom)
        for lower, upper in zip(switch_rows, switch_rows[1:]):     # a bar between rows, for the latch-up rule
            middle = (max(p.box.y1 for p in lower) + min(p.box.y0 for p in upper)) / 2
            bars.append((snap(middle - RING_WIDTH / 2), snap(middle + RING_WIDTH / 2)))
        switch_top = max(p.box.y1 for row in switch_rows for p in row)
        bars.append((snap(switch_top + BAR_SPACE), snap(switch_top + BAR_SPACE + RING_WIDTH)))    # under the MIMs
        section_top = max(bars[-1][1] + BAR_SPACE, max(c.box.y1 for c in columns))
        placed = PlacedResistor(resistor, snap(-turned.x0), snap(section_top + RESISTOR_GAP - turned.y0), "ctap",
                                "xp")         # each bit's feet on its own floating node

        devices = [p for row in rows + switch_rows for p in row]
        strap_left = self.strap_width + STRAP_GAP
        inner = Rect(min(min(p.diff.x0 for p in devices) - strap_left - BANK_RING_SPACE,
                         placed.box.x0 - RESISTOR_RING_SPACE),
                     min(p.diff.y0 for p in rows[0]) - BANK_RING_SPACE,
                     max([p.diff.x1 + BANK_RING_SPACE for p in devices] + [c.box.x1 + RESISTOR_RING_SPACE for c in columns]
                         + [placed.box.x1 + RESISTOR_RING_SPACE]),
                     placed.box.y1 + RESISTOR_RING_SPACE)
        ring = Rect(snap(inner.x0 - RING_WIDTH), snap(inner.y0 - RING_WIDTH), snap(inner.x1 + RING_WIDTH),
                    snap(inner.y1 + RING_WIDTH))
        d.tap_ring(ring, RING_WIDTH, "p", bars)        # bars above and below the switches, for the latch-up rule
        tank_x0 = snap(ring.x1 + BUS_SPACE)
        tank_x1 = snap(tank_x0 + BUS_WIDTH)

        # CONTROL VERTICALS, INNERMOST FIRST
        order = [*coarse.bands, VTUNE, "ctap"]
        controls = {}
        for k, net in enumerate(order):
            x1 = snap(ring.x0 - BUS_SPACE - k * (CONTROL_WIDTH + BUS_SPACE))
            controls[net] = Rect(snap(x1 - CONTROL_WIDTH), ring.y0, x1, ring.y1)
        reach: dict[str, list[float]] = {net: [] for net in controls}

        # ROWS
        for p in [p for row in rows + switch_rows for p in row]:
            self.cell.add(gdstk.Reference(p.device.cell, (p.x, p.y)))
        track_heights = []
        for row in rows:
            tracks = self.wire_row(row, [VTUNE, TANK], tank_x1, starts={VTUNE: controls[VTUNE].x0},
                                   ends={VTUNE: row[-1].diff.x1})
            d.via(metal2, controls[VTUNE].cx, tracks[VTUNE].cy)
            d.via(metal2, snap((tank_x0 + tank_x1) / 2), tracks[TANK].cy, columns=3)
            track_heights.append(tracks[TANK].cy)
            reach[VTUNE].append(tracks[VTUNE].cy)
        for bit, (row, column) in enumerate(zip(switch_rows, columns)):
            band, node = f"band{bit}", floating_node("p", bit)
            landing = column.landing_x
            tracks = self.wire_row(row, switch_nets(bit), landing + TRACK_WIDTH,
                                   starts={band: controls[band].x0, "vss": ring.x0},
                                   ends={band: row[-1].diff.x1, "vss": row[-1].diff.x1})
            d.via(metal2, controls[band].cx, tracks[band].cy)
            reach[band].append(tracks[band].cy)
            d.via(metal1, snap(ring.x0 + RING_WIDTH / 2), tracks["vss"].cy)
            if tracks[node].y0 < self.clearance(columns[:bit]) - 1e-6:
                raise LayoutError(f"the {node} track runs under the MIM column of a lower bit")
            self.drop_to_column(column, landing, tracks[node].cy)

        # MIM TOP PLATES TO THE TANK STRAP
        for column in columns:
            self.cell.add(gdstk.Reference(column.device.cell, (column.x, column.y), rotation=math.pi,
                                          x_reflection=True))
            plate = column.shift(column.device.top[0])
            d.metal(metal4, Rect(plate.x0, strap.y0, plate.x1, plate.y0 + PLATE_OVERLAP))
            if column.box.y0 < strap.y1 + kit.rule("m4.2"):
                raise LayoutError("the MIM columns' bottom strip comes within the metal4 space of the tank strap")
        strap = d.metal(metal4, Rect(min(c.shift(c.device.top[0]).x0 for c in columns), strap.y0, tank_x1, strap.y1))
        d.via(metal3, snap((tank_x0 + tank_x1) / 2), strap.cy, columns=3, rows=2)
        tank_heights = [*track_heights, strap.cy]

        # BIAS RESISTORS
        reach["ctap"].append(self.wire_bias_resistor(placed, columns, controls["ctap"]))

        for net, r in controls.items():
            controls[net] = d.metal(metal3, Rect(r.x0, snap(min(reach[net]) - CONTROL_WIDTH), r.x1, r.y1))
        tank = Rect(tank_x0, snap(min(tank_heights) - BUS_WIDTH), tank_x1, snap(max(tank_heights) + BUS_WIDTH))
        return Bank(self.cell, ring, tank, track_heights, controls)

    def place_switches(self, columns: list["MirroredColumn"], bottom: float) -> list[list[Placed]]:
        """One row a bit, stacked upwards from `bottom` with room for a tap bar between two rows, each ending
        MIM_ROW_SPACE left of the first MIM column. Each bit's floating-node track runs over the lower bits'
        columns, clear of their tops by the metal2 space, to a via wholly on one bottom plate of its own
        column, because metal3 across the gap between two units comes within the MIM spacing (capm.11) of
        their capacitor layer. A row is lifted until its track meets both, so the rows spread apart where the
        MIM units are taller than the switch rows."""
        kit = self.kit
        half = snap_up(kit.cut(kit.metal(2)).landing(False) / 2)     # the via's metal3 landing, half its side
        rows, floor = [], bottom
        for bit, column in enumerate(columns):
            device = self.devices[f"kt_switch{bit}"]
            entries = [(device, f"band{bit}", "vss", floating_node("p", bit))]
            y = snap(floor - device.box.y0 + device.diff.y0)
            least = self.clearance(columns[:bit]) + TRACK_WIDTH / 2
            for _ in range(LIFT_TRIES):
                row = self.place_row(entries, 0.0, y)
                track = track_centres(row, len(switch_nets(bit)))[0]
                target = column.landing_height(max(track, least), half)
                if track >= target - 1e-6:
                    break
                y = snap_up(y + target - track)
            else:
                raise LayoutError(f"the {floating_node('p', bit)} track finds no place on its MIM column")
            shift = snap(columns[0].box.x0 - MIM_ROW_SPACE - max(p.box.x1 for p in row))
            for p in row:
                p.x = snap(p.x + shift)
            rows.append(row)
            floor = snap(max(p.box.y1 for p in row) + 2 * BAR_SPACE + RING_WIDTH)
        return rows

    def clearance(self, columns: list["MirroredColumn"]) -> float:
        """Least bottom edge of a metal2 track that runs over the given MIM columns."""
        if not columns:
            return -math.inf
        return snap(max(c.box.y1 for c in columns) + self.kit.space(self.kit.metal(2)))

    def next_row(self, row: list[Placed]) -> float:
        below = min(p.box.y0 - p.diff.y0 for p in row)
        return snap(max(p.box.y1 for p in row) + ROW_GAP - below)

    def drop_to_column(self, column: "MirroredColumn", x: float, y: float) -> None:
        """A via from a metal2 track onto a column's bottom plates beside their contact strip, wholly on one
        plate, or above the column with metal3 down onto its top plate."""
        d, metal3 = self.draw, self.kit.metal(3)
        landing = self.draw.via(self.kit.metal(2), x, y)
        plates = column.plates
        if any(p.y0 <= landing.y0 and landing.y1 <= p.y1 for p in plates):
            return
        if landing.y0 < plates[-1].y1:
            raise LayoutError(f"a via at y = {y:g} um lands off the bottom plates of a MIM column")
        d.metal(metal3, Rect(landing.x0, plates[-1].y1 - PLATE_OVERLAP, landing.x1, landing.y1))

    def wire_bias_resistor(self, resistor: PlacedResistor, columns: list["MirroredColumn"], ctap: Rect) -> float:
        """Every head joined in metal1 and run on metal2 to the ctap vertical; each bit's feet joined in metal1
        and run on metal2 to above its MIM column, then down in metal3 onto the column's top unit. Returns the
        height of the heads' track."""
        d, kit, coarse = self.draw, self.kit, self.params.coarse
        metal1, metal2, metal3 = kit.metal(1), kit.metal(2), kit.metal(3)
        self.cell.add(gdstk.Reference(resistor.device.cell, (resistor.x, resistor.y), rotation=math.pi / 2))
        heads, feet = resistor.heads, resistor.feet
        head = d.metal(metal1, Rect(min(r.x0 for r in heads), min(r.y0 for r in heads),
                                    max(r.x1 for r in heads), max(r.y1 for r in heads)))
        d.via(metal1, head.cx, head.cy, rows=2)
        d.metal(metal2, Rect(ctap.x0, snap(head.cy - TRACK_WIDTH / 2), head.cx, snap(head.cy + TRACK_WIDTH / 2)))
        d.via(metal2, ctap.cx, head.cy)
        landing = kit.cut(metal1).landing(True)
        for bit, column in enumerate(columns):
            first = coarse.units(bit) - 1
            group = feet[first:first + coarse.units(bit)]
            y0, y1 = min(r.y0 for r in group), max(r.y1 for r in group)
            yc = snap((y0 + y1) / 2)
            bar = d.metal(metal1, Rect(min(r.x0 for r in group), min(y0, snap(yc - landing / 2)),
                                       max(r.x1 for r in group), max(y1, snap(yc + landing / 2))))
            d.via(metal1, bar.cx, yc)
            x = column.landing_x
            d.metal(metal2, Rect(x, snap(yc - TRACK_WIDTH / 2), bar.cx, snap(yc + TRACK_WIDTH / 2)))
            top = column.plates[-1]
            via = d.via(metal2, x, yc)
            d.metal(metal3, Rect(via.x0, top.y1 - PLATE_OVERLAP, via.x1, via.y1))
        return head.cy


@dataclass
class MirroredColumn:
    """A MIM column placed mirrored about its own vertical, so that the bottom plates' contact side lies on
    the left, towards the switches."""

    device: CapacitorDevice
    x: float                # origin of the mirrored reference
    y: float

    def shift(self, r: Rect) -> Rect:
        return Rect(snap(self.x - r.x1), snap(self.y + r.y0), snap(self.x - r.x0), snap(self.y + r.y1))

    @property
    def box(self) -> Rect:
        return self.shift(self.device.box)

    @property
    def plates(self) -> list[Rect]:
        return [self.shift(p) for p in self.device.plates]

    def landing_height(self, least: float, half: float) -> float:
        """Lowest centre at or above `least` for a via landing of half side `half` wholly on one bottom plate;
        `least` itself above the column, where the landing is joined down onto the top plate."""
        fits = [max(least, p.y0 + half) for p in self.plates if max(least, p.y0 + half) <= p.y1 - half + 1e-6]
        return min(fits, default=max(least, self.plates[-1].y1 + half))

    @property
    def landing_x(self) -> float:
        """Centre of the vias onto the bottom plates: beside the plates' own contact strip, clear of the
        capacitor layer."""
        strip = self.shift(self.device.strip)
        return snap(strip.x1 + MIM_LANDING_OFFSET)


def varactor_split(fingers: int) -> list[int]:
    """Fingers of each varactor device a side: the fewest devices of at most VARACTOR_FINGERS each, as equal
    as the count allows."""
    devices = -(-fingers // VARACTOR_FINGERS)
    base, extra = divmod(fingers, devices)
    return [base + 1] * extra + [base] * (devices - extra)


def varactor_name(fingers: int, split: list[int]) -> str:
    """Cell of a varactor device: kt_varactor, and kt_varactor_long for the devices that take one finger more."""
    return "kt_varactor_long" if fingers > min(split) else "kt_varactor"


def varactor_rows(devices: dict, fingers: int) -> list[list[Device]]:
    """The varactor devices of one side, VARACTOR_COLUMNS a row."""
    split = varactor_split(fingers)
    units = [devices[varactor_name(n, split)] for n in split]
    return [units[k:k + VARACTOR_COLUMNS] for k in range(0, len(units), VARACTOR_COLUMNS)]


def switch_nets(bit: int) -> list[str]:
    """Tracks over a switch row, bottom to top: the floating node first, so that it runs lowest."""
    return [floating_node("p", bit), "vss", f"band{bit}"]


def bank_specs(kit: Kit, params: CoreParams) -> list[DeviceSpec]:
    """Each varactor device's cell, each bit's switch and MIM column, and the bias resistors of a side."""
    varactor, coarse = params.varactor, params.coarse
    split = varactor_split(varactor.fingers)
    specs = [DeviceSpec(varactor_name(n, split), "varactor", varactor.finger_w_um, varactor.l_um, n)
             for n in sorted(set(split))]
    specs += [DeviceSpec(f"kt_switch{bit}", "nmos", coarse.switch_finger_w_um, coarse.switch_l_um,
                         coarse.switch_fingers * coarse.units(bit)) for bit in range(coarse.bits)]
    specs += [DeviceSpec(f"kt_mim{bit}", "mim", coarse.mim_side_um, coarse.mim_side_um, coarse.units(bit))
              for bit in range(coarse.bits)]
    units = sum(coarse.units(bit) for bit in range(coarse.bits))
    specs.append(DeviceSpec("kt_bias_resistor", "bias_resistor", kit.limits["bias_resistor"].min_width,
                            coarse.bias_l_um, units))
    return specs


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
