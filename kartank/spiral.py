from __future__ import annotations

import math
from dataclasses import dataclass
from functools import cache, lru_cache
from pathlib import Path

import numpy as np

from kartank import spice
from kartank.kits import KITS, CoilMetal, CoilStack, Kit, KitError, load_kit
from kartank.kits.files import check_corners
from kartank.params import ParamsError, check_keys, read_document, sub_table

MU0 = 4e-7 * math.pi        # H/m
DESIGN_HZ = 2.44e9
FREQUENCY_RANGE_HZ = (0.1e9, 10e9)
TEMPERATURE_RANGE_C = (-40.0, 125.0)
METAL_CORNERS = (-1, 0, 1)
TAN_EIGHTH = math.tan(math.pi / 8)      # edge over flat-to-flat size of a regular octagon
SUBCIRCUIT = "kartank_spiral_model"
LEAST_DEVICE_LINK_UM = 40.0     # total width of a link device's parallel units
LINK_TNOM_C = 27.0
LINK_CURRENT_A = 1e-3
LINK_TEMPERATURES_C = (TEMPERATURE_RANGE_C[0], LINK_TNOM_C, TEMPERATURE_RANGE_C[1])

# Octagonal coefficients of "Simple Accurate Expressions for Planar Spiral Inductances"
CURRENT_SHEET = (1.07, 2.29, 0.0, 0.19)                     # c1, c2, c3, c4
WHEELER = (2.25, 3.55)                                      # K1, K2
MONOMIAL = (1.33e-3, -1.21, -0.163, 2.43, 1.75, -0.049)     # beta; d_out, w, d_avg, n, s exponents

# Segment summation
FILAMENTS = 3               # across each trace's width
GAUSS_ORDER = 8             # points per panel
PANEL_EDGES = (0.0, 1e-4, 1e-3, 1e-2, 0.05, 0.2, 0.5, 0.8, 0.95, 0.99, 0.999, 0.9999, 1.0)


class SpiralError(ParamsError):
    """A spiral geometry, parameter file or model input that is missing, mistyped or out of range."""


# GEOMETRY

@dataclass(frozen=True)
class Geometry:
    """A symmetric octagonal spiral with a centre tap, sizes in um (outer size flat to flat)."""

    turns: int
    outer_um: float
    width_um: float
    space_um: float

    def __post_init__(self):
        if isinstance(self.turns, bool) or not isinstance(self.turns, int) or self.turns < 2 or self.turns % 2:
            raise SpiralError(f"turns = {self.turns!r} must be an even count of at least 2")
        for name in ("outer_um", "width_um", "space_um"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpiralError(f"{name} = {value!r} must be a finite number")
            if value <= 0:
                raise SpiralError(f"{name} = {value:g} must be above zero")
        if self.inner_um <= 0:
            least = self.outer_um - self.inner_um
            raise SpiralError(f"outer_um = {self.outer_um:g} must exceed {least:g} um, the width of "
                              f"{self.turns} turns of {self.width_um:g} um with {self.space_um:g} um spaces")

    @property
    def pitch_um(self) -> float:
        return self.width_um + self.space_um

    @property
    def inner_um(self) -> float:
        return self.outer_um - 2 * self.turns * self.width_um - 2 * (self.turns - 1) * self.space_um

    @property
    def average_um(self) -> float:
        return (self.outer_um + self.inner_um) / 2

    @property
    def fill_ratio(self) -> float:
        return (self.outer_um - self.inner_um) / (self.outer_um + self.inner_um)

    def centre_line_um(self, turn: int) -> float:
        """Flat-to-flat size of a turn's centre line, turn 1 outermost."""
        return self.outer_um - self.width_um - 2 * (turn - 1) * self.pitch_um


@dataclass(frozen=True)
class MetalLink:
    """A link drawn in the turn metal under the kit's metal-resistor marker."""

    width_um: float
    length_um: float


@dataclass(frozen=True)
class DeviceLink:
    """A link drawn as the kit's link resistor, in units of equal size placed in parallel."""

    device: str
    width_um: float             # each unit
    length_um: float
    units: int

    @property
    def total_width_um(self) -> float:
        return self.width_um * self.units


@dataclass(frozen=True)
class Spiral:
    geometry: Geometry
    crossover_span_um: float    # along the edge, over which each path steps one pitch inward
    lead_um: float              # turn metal from the outer turn to the link, each side
    via_cuts: int               # per landing
    link: MetalLink | DeviceLink

    def __post_init__(self):
        geometry = self.geometry
        if self.crossover_span_um <= 0:
            raise SpiralError(f"crossover_span_um = {self.crossover_span_um:g} must be above zero")
        inner_edge = (geometry.centre_line_um(geometry.turns) - geometry.width_um) * TAN_EIGHTH
        if self.crossover_extent_um > inner_edge:
            raise SpiralError(
                f"crossover_span_um = {self.crossover_span_um:g} makes a crossover {self.crossover_extent_um:g} um "
                f"long, longer than the {inner_edge:.3f} um inner edge of the innermost turn")
        if self.lead_um < 0:
            raise SpiralError(f"lead_um = {self.lead_um:g} must not be negative")
        if self.via_cuts < 1:
            raise SpiralError(f"via_cuts = {self.via_cuts} must be at least 1")

    @property
    def landing_offset_um(self) -> float:
        """Landing centre past each end of the span, so the straight tracks keep their space."""
        return self.geometry.width_um / 2 + self.geometry.space_um

    @property
    def diagonal_um(self) -> float:
        return math.hypot(self.crossover_span_um, self.geometry.pitch_um)

    @property
    def crossover_extent_um(self) -> float:
        return self.crossover_span_um + 2 * self.landing_offset_um + self.geometry.width_um


# PARAMETER FILE
SPIRAL_KEYS = {"turns": "integer", "outer_um": "number", "width_um": "number", "space_um": "number",
               "crossover_span_um": "number", "lead_um": "number", "via_cuts": "integer", "link": "table"}
METAL_LINK_KEYS = {"width_um": "number", "length_um": "number"}
DEVICE_LINK_KEYS = {"device": "name", "width_um": "number", "length_um": "number", "units": "integer"}


def load_spiral(path: str | Path, kit_name: str) -> Spiral:
    path = Path(path)
    return parse_spiral(read_document(path, "spiral file"), kit_name, str(path))


def parse_spiral(document: dict, kit_name: str, source: str = "spiral") -> Spiral:
    for key in document:
        if key not in KITS:
            raise SpiralError(f"{source}: unknown key '{key}' (kit tables: {', '.join(KITS)})")
    table = sub_table(document, kit_name, kit_name, source)
    check_keys(table, kit_name, list(SPIRAL_KEYS), source)
    values = {key: _value(table, key, kind, kit_name, source)
              for key, kind in SPIRAL_KEYS.items() if kind != "table"}

    prefix = f"{kit_name}.link"
    link_table = sub_table(table, "link", prefix, source)
    keys = DEVICE_LINK_KEYS if "device" in link_table else METAL_LINK_KEYS
    check_keys(link_table, prefix, list(keys), source)
    link_values = {key: _value(link_table, key, kind, prefix, source) for key, kind in keys.items()}
    for key in ("width_um", "length_um", "units"):
        if key in link_values and link_values[key] <= 0:
            raise SpiralError(f"{source}: '{prefix}.{key}' = {link_values[key]:g} must be above zero")
    link = DeviceLink(**link_values) if "device" in link_values else MetalLink(**link_values)
    if isinstance(link, DeviceLink) and link.total_width_um < LEAST_DEVICE_LINK_UM:
        raise SpiralError(f"{source}: '{prefix}.width_um' = {link.width_um:g} um in {link.units} unit(s) gives "
                          f"{link.total_width_um:g} um, below the {LEAST_DEVICE_LINK_UM:g} um a link device must "
                          f"have in total")

    try:
        geometry = Geometry(values.pop("turns"), values.pop("outer_um"), values.pop("width_um"),
                            values.pop("space_um"))
        return Spiral(geometry, link=link, **values)
    except SpiralError as error:
        raise SpiralError(f"{source}: [{kit_name}] {error}") from None


def _value(table: dict, key: str, kind: str, prefix: str, source: str) -> float | int | str:
    value = table[key]
    if kind == "name":
        if not isinstance(value, str) or not value.strip():
            raise SpiralError(f"{source}: '{prefix}.{key}' must be a device name, got {value!r}")
        return value
    if kind == "integer" and (isinstance(value, bool) or not isinstance(value, int)):
        raise SpiralError(f"{source}: '{prefix}.{key}' must be an integer, got {value!r}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpiralError(f"{source}: '{prefix}.{key}' must be a number, got {value!r}")
    return value if kind == "integer" else float(value)


# MODEL INPUTS

def check_corner(name: str, value: int) -> int:
    if isinstance(value, bool) or value not in METAL_CORNERS:
        raise SpiralError(f"{name} must be -1, 0 or 1, not {value!r}")
    return int(value)


def check_temperature(temperature_c: float) -> float:
    return _in_range(temperature_c, TEMPERATURE_RANGE_C, "temperature", "C")


def check_frequency(frequency_hz: float) -> float:
    return _in_range(frequency_hz, FREQUENCY_RANGE_HZ, "frequency", "Hz")


def _in_range(value: float, limits: tuple[float, float], name: str, unit: str) -> float:
    low, high = limits
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
        raise SpiralError(f"{name} {value!r} {unit} is outside {low:g} to {high:g} {unit}")
    return float(value)


def coil(kit: Kit) -> CoilStack:
    """The kit's spiral metals, each with a value at every metal corner."""
    stack = kit.coil
    if stack is None:
        raise KitError(f"kit {kit.name} carries no coil metals, so it has no spiral model")
    for metal in (stack.turns, stack.underpass):
        for field in ("sheet_ohm", "area_af_um2", "perimeter_af_um"):
            _corners(getattr(metal, field), f"{metal.name} {field}", kit)
    _corners(stack.via_ohm, "via_ohm", kit)
    _corners(stack.overlap_af_um2, "overlap_af_um2", kit)
    return stack


def _corners(values: dict[int, float], name: str, kit: Kit) -> None:
    for corner in METAL_CORNERS:
        if corner not in values:
            raise KitError(f"kit {kit.name} has no {name} at metal corner {corner}")


# INDUCTANCE

def inductance(geometry: Geometry) -> float:
    """Differential inductance (la to lb) by the current-sheet expression, in H."""
    c1, c2, c3, c4 = CURRENT_SHEET
    rho = geometry.fill_ratio
    return (MU0 * geometry.turns ** 2 * geometry.average_um * 1e-6 * c1 / 2
            * (math.log(c2 / rho) + c3 * rho + c4 * rho ** 2))


# SECOND METHODS

def wheeler_inductance(geometry: Geometry) -> float:
    """Modified Wheeler expression of the same paper, in H."""
    k1, k2 = WHEELER
    return k1 * MU0 * geometry.turns ** 2 * geometry.average_um * 1e-6 / (1 + k2 * geometry.fill_ratio)


def monomial_inductance(geometry: Geometry) -> float:
    """Monomial fit of the same paper (nH from lengths in um), in H."""
    beta, a_out, a_width, a_average, a_turns, a_space = MONOMIAL
    return 1e-9 * (beta * geometry.outer_um ** a_out * geometry.width_um ** a_width
                   * geometry.average_um ** a_average * geometry.turns ** a_turns * geometry.space_um ** a_space)


@dataclass(frozen=True)
class Summation:
    half_a_h: float
    half_b_h: float
    mutual_h: float             # between the halves, positive when their fields add

    @property
    def coupling(self) -> float:
        return self.mutual_h / math.sqrt(self.half_a_h * self.half_b_h)

    @property
    def differential_h(self) -> float:
        return self.half_a_h + self.half_b_h + 2 * self.mutual_h


def bar_inductance(length_um: float, width_um: float, thickness_um: float) -> float:
    """Self inductance of a straight rectangular bar (Grover, as used by Greenhouse), in H."""
    size = width_um + thickness_um
    return MU0 * length_um * 1e-6 / (2 * math.pi) * (
        math.log(2 * length_um / size) + 0.50049 + size / (3 * length_um))


def filament_mutual(starts_a, ends_a, starts_b, ends_b) -> np.ndarray:
    """Neumann's integral between straight filaments a and b (arrays of end points in um, one pair a row),
    in H. The integral along b is done in closed form, the one along a by panels of Gauss-Legendre points
    crowded towards both ends, where touching filaments have their log singularity."""
    starts_a, ends_a = np.atleast_2d(starts_a).astype(float), np.atleast_2d(ends_a).astype(float)
    starts_b, ends_b = np.atleast_2d(starts_b).astype(float), np.atleast_2d(ends_b).astype(float)
    nodes, weights = _panel_rule()

    span_a = ends_a - starts_a
    length_a = np.linalg.norm(span_a, axis=1)
    span_b = ends_b - starts_b
    length_b = np.linalg.norm(span_b, axis=1)
    direction_a = span_a / length_a[:, None]
    direction_b = span_b / length_b[:, None]

    points = starts_a[:, None, :] + nodes[None, :, None] * span_a[:, None, :]
    offset = points - starts_b[:, None, :]
    along = np.einsum("pqi,pi->pq", offset, direction_b)
    across_sq = np.einsum("pqi,pqi->pq", offset, offset) - along ** 2
    floor = (1e-9 * length_b[:, None]) ** 2
    across = np.sqrt(np.maximum(across_sq, floor))
    inner = np.arcsinh((length_b[:, None] - along) / across) + np.arcsinh(along / across)

    cosine = np.einsum("pi,pi->p", direction_a, direction_b)
    return MU0 / (4 * math.pi) * 1e-6 * cosine * length_a * (inner @ weights)


@lru_cache(maxsize=1)
def _panel_rule() -> tuple[np.ndarray, np.ndarray]:
    x, w = np.polynomial.legendre.leggauss(GAUSS_ORDER)
    edges = np.array(PANEL_EDGES)
    low, high = edges[:-1, None], edges[1:, None]
    return (low + (high - low) * (x + 1) / 2).ravel(), ((high - low) * w / 2).ravel()


def half_turn(size_um: float, side: str) -> np.ndarray:
    """Corner points of one side of an octagon with flat top and bottom, from axis to axis, in the
    clockwise sense that the tank current takes in every turn."""
    radius = size_um / 2 / math.cos(math.pi / 8)
    angles = (247.5, 202.5, 157.5, 112.5) if side == "left" else (67.5, 22.5, -22.5, -67.5)
    corners = [(radius * math.cos(math.radians(a)), radius * math.sin(math.radians(a))) for a in angles]
    ends = [(0.0, -size_um / 2), (0.0, size_um / 2)]
    if side == "right":
        ends.reverse()
    return np.array([ends[0], *corners, ends[1]])


@lru_cache(maxsize=32)
def segment_summation(geometry: Geometry, thickness_um: float, filaments: int = FILAMENTS) -> Summation:
    """Inductance of the two halves and their mutual inductance from concentric octagons, with crossovers
    and leads left out. Half A runs on the left of odd turns and the right of even turns."""
    owners, lengths, starts, ends = [], [], [], []
    offsets = geometry.width_um * ((np.arange(filaments) + 0.5) / filaments - 0.5)
    for turn in range(1, geometry.turns + 1):
        size = geometry.centre_line_um(turn)
        for side in ("left", "right"):
            owner = "a" if (side == "left") == (turn % 2 == 1) else "b"
            centre = half_turn(size, side)
            tracks = [half_turn(size + 2 * offset, side) for offset in offsets]
            for index in range(len(centre) - 1):
                owners.append(owner)
                lengths.append(float(np.linalg.norm(centre[index + 1] - centre[index])))
                starts.append([track[index] for track in tracks])
                ends.append([track[index + 1] for track in tracks])
    starts, ends = np.array(starts), np.array(ends)         # segment, filament, xy

    count = len(owners)
    first, second = np.triu_indices(count, k=1)
    fa, fb = np.meshgrid(np.arange(filaments), np.arange(filaments), indexing="ij")
    fa, fb = fa.ravel(), fb.ravel()
    pair_first = np.repeat(first, filaments ** 2)
    pair_second = np.repeat(second, filaments ** 2)
    fil_first = np.tile(fa, len(first))
    fil_second = np.tile(fb, len(first))
    mutual = filament_mutual(starts[pair_first, fil_first], ends[pair_first, fil_first],
                             starts[pair_second, fil_second], ends[pair_second, fil_second])
    mutual = mutual.reshape(len(first), filaments ** 2).mean(axis=1)

    matrix = np.zeros((count, count))
    matrix[first, second] = mutual
    matrix += matrix.T
    matrix[np.diag_indices(count)] = [bar_inductance(length, geometry.width_um, thickness_um) for length in lengths]

    half_a = np.array([owner == "a" for owner in owners])
    half_b = ~half_a
    return Summation(
        half_a_h=float(matrix[np.ix_(half_a, half_a)].sum()),
        half_b_h=float(matrix[np.ix_(half_b, half_b)].sum()),
        mutual_h=float(matrix[np.ix_(half_a, half_b)].sum()),
    )


def coupling(spiral: Spiral, kit: Kit) -> float:
    """Coupling factor k of the two halves, by segment summation."""
    return segment_summation(spiral.geometry, coil(kit).turns.thickness_um).coupling


def half_inductance(spiral: Spiral, kit: Kit) -> float:
    """Inductance of each half, so that the coupled halves give the current-sheet value."""
    return inductance(spiral.geometry) / (2 * (1 + coupling(spiral, kit)))


# DRAWN METAL

@dataclass(frozen=True)
class Drawn:
    """Centre-line lengths and shapes of the drawn spiral, both halves together, in um."""

    turn_um: float              # turn metal, leads included, a metal link excluded
    underpass_um: float         # landing centre to landing centre, all crossovers
    underpass_area_um2: float
    underpass_perimeter_um: float
    overlap_um2: float          # turns over one underpass
    crossings: tuple[float, ...]    # share of each half's length from its port to each crossover
    landings: int


def drawn(spiral: Spiral) -> Drawn:
    """Each crossover steps both paths one pitch inward as straight diagonals over the span. One path
    stays on the turn metal, the other drops to the underpass through landings set one landing offset
    past each end of the span, where the tracks are straight. The outer turn opens by one pitch on the
    axis for the two leads."""
    geometry = spiral.geometry
    width, pitch = geometry.width_um, geometry.pitch_um
    crossovers = geometry.turns - 1
    span, offset, diagonal = spiral.crossover_span_um, spiral.landing_offset_um, spiral.diagonal_um

    perimeters = [8 * TAN_EIGHTH * geometry.centre_line_um(turn) for turn in range(1, geometry.turns + 1)]
    replaced = 2 * (span + 2 * offset)          # both tracks, in the octagons, over a crossover
    turn = sum(perimeters) - pitch - crossovers * (replaced - (2 * offset + diagonal)) + 2 * spiral.lead_um

    each = 2 * offset + diagonal
    sine = 2 * span * pitch / (span ** 2 + pitch ** 2)
    half_lengths = np.cumsum(perimeters) / 2
    return Drawn(
        turn_um=turn,
        underpass_um=crossovers * each,
        underpass_area_um2=crossovers * (each + width) * width,
        underpass_perimeter_um=crossovers * 2 * (each + 2 * width),
        overlap_um2=width ** 2 / sine,
        crossings=tuple(float(x) for x in half_lengths[:-1] / half_lengths[-1]),
        landings=2 * crossovers,
    )


# SERIES RESISTANCE

@dataclass(frozen=True)
class Resistor:
    """One series element of each half, at the corner and design frequency, referred to tnom."""

    name: str
    ohm: float
    tc1: float
    tc2: float
    tnom_c: float

    def at(self, temperature_c: float) -> float:
        rise = temperature_c - self.tnom_c
        return self.ohm * (1 + self.tc1 * rise + self.tc2 * rise ** 2)


def skin_factor(thickness_um: float, sheet_ohm: float, frequency_hz: float) -> float:
    """AC over DC resistance of a strip carrying current on one face, t / (delta (1 - exp(-t/delta)))."""
    thickness = thickness_um * 1e-6
    depth = math.sqrt(sheet_ohm * thickness / (math.pi * frequency_hz * MU0))
    return thickness / (depth * (1 - math.exp(-thickness / depth)))


def metal_resistor(name: str, metal: CoilMetal, squares: float, metal_res: int, frequency_hz: float) -> Resistor:
    """Sheet resistance times squares times the skin factor, both at temperature. The skin depth grows
    with the resistivity, so the AC resistance rises more slowly than the sheet resistance. The element
    carries coefficients that meet that rise exactly at both ends of the temperature range."""
    def exact(temperature_c: float) -> float:
        rise = temperature_c - metal.tnom_c
        sheet = metal.sheet_ohm[metal_res] * (1 + metal.tc1 * rise + metal.tc2 * rise ** 2)
        return sheet * squares * skin_factor(metal.thickness_um, sheet, frequency_hz)

    return fitted(name, {t: exact(t) for t in (metal.tnom_c, *TEMPERATURE_RANGE_C)}, metal.tnom_c)


def fitted(name: str, ohm_at: dict[float, float], tnom_c: float) -> Resistor:
    """A resistor at tnom whose tc1 and tc2 meet the given values exactly at both ends of the
    temperature range."""
    ohm = ohm_at[tnom_c]
    rises = [t - tnom_c for t in TEMPERATURE_RANGE_C]
    matrix = np.array([[rise, rise ** 2] for rise in rises])
    ratios = np.array([ohm_at[t] / ohm - 1 for t in TEMPERATURE_RANGE_C])
    tc1, tc2 = np.linalg.solve(matrix, ratios)
    return Resistor(name, ohm, float(tc1), float(tc2), tnom_c)


# LINK DEVICE

def link_device(kit: Kit):
    """The kit module's link device (name, resistor library lines per metal_res corner, unit limits)."""
    device = kit.extras.get("link_device")
    if device is None:
        raise KitError(f"kit {kit.name} has no link device, so a link in units can't be modelled on it")
    return device


def check_link(link: MetalLink | DeviceLink, kit: Kit) -> MetalLink | DeviceLink:
    """Refuse a link the kit can't hold: a device other than the kit's, a unit its PCell can't draw,
    or turn metal on a kit whose links must be devices."""
    if isinstance(link, MetalLink):
        if "link_device" in kit.extras:
            name = link_device(kit).name
            raise SpiralError(f"kit {kit.name} links its spiral with the device {name}, not with turn metal: "
                              f"a metal link there joins la, lb and lc in LVS")
        return link
    device = link_device(kit)
    if link.device != device.name:
        raise SpiralError(f"link device '{link.device}' is not the link device of kit {kit.name} ('{device.name}')")
    for name, value, (least, greatest) in (("width_um", link.width_um, device.width_um),
                                           ("length_um", link.length_um, device.length_um)):
        if not least <= value <= greatest:
            raise SpiralError(f"link {name} = {value:g} is outside {least:g} to {greatest:g} um, the size of one "
                              f"{device.name} unit in kit {kit.name}")
    return link


def link_resistor(link: DeviceLink, kit: Kit, metal_res: int) -> Resistor:
    """The link's units in parallel, from the kit's own models in ngspice at -40 C, tnom and 125 C."""
    check_link(link, kit)
    metal_res = check_corner("metal_res", metal_res)
    return fitted("link", link_ohms(kit.name, kit.root.parent, link)[metal_res], LINK_TNOM_C)


def link_deck(link: DeviceLink, kit: Kit, metal_res: int) -> str:
    device = link_device(kit)
    units = "".join(f"X{index} a 0 0 {device.name} w={link.width_um:.12g}u l={link.length_um:.12g}u\n"
                    for index in range(1, link.units + 1))
    points = "".join(f"set temp={t:g}\nop\nlet r{index} = v(a) / {LINK_CURRENT_A:g}\nprint r{index}\n"
                     for index, t in enumerate(LINK_TEMPERATURES_C))
    return (f"kartank {device.name} link, metal_res {metal_res}\n{device.lines[metal_res]}\n{units}"
            f"I1 0 a {LINK_CURRENT_A:g}\n.control\nset numdgt=12\n{points}.endc\n.end\n")


@cache
def link_ohms(kit_name: str, pdk_root: Path, link: DeviceLink) -> dict[int, dict[float, float]]:
    """Resistance of the link at each metal_res corner and temperature. Cached per process, because
    every model figure asks for it."""
    kit = load_kit(kit_name, pdk_root)
    values = {}
    for corner in METAL_CORNERS:
        output = spice.run(link_deck(link, kit, corner), kit=kit, name=f"link_{kit_name}")
        printed = spice.printed(output, [f"r{index}" for index in range(len(LINK_TEMPERATURES_C))])
        values[corner] = {t: printed[f"r{index}"] for index, t in enumerate(LINK_TEMPERATURES_C)}
    nominal = {corner: values[corner][LINK_TNOM_C] for corner in METAL_CORNERS}
    check_corners(nominal, f"{link_device(kit).name} link resistance at {LINK_TNOM_C:g} C",
                  f"kit {kit_name} resistor library")
    return values


def resistors(spiral: Spiral, kit: Kit, metal_res: int = 0, frequency_hz: float = DESIGN_HZ) -> tuple[Resistor, ...]:
    """Series elements of each half. The two halves share the turn metal and the underpasses evenly."""
    metal_res = check_corner("metal_res", metal_res)
    frequency_hz = check_frequency(frequency_hz)
    stack = coil(kit)
    shape = drawn(spiral)
    width = spiral.geometry.width_um

    turns, underpass = stack.turns, stack.underpass
    elements = [
        metal_resistor("turns", turns, shape.turn_um / 2 / width, metal_res, frequency_hz),
        metal_resistor("underpass", underpass, shape.underpass_um / 2 / width, metal_res, frequency_hz),
        Resistor("vias", stack.via_ohm[metal_res] / spiral.via_cuts * shape.landings / 2,
                 stack.via_tc1 or 0.0, stack.via_tc2 or 0.0, stack.via_tnom_c),
    ]
    link = check_link(spiral.link, kit)
    if isinstance(link, MetalLink):
        elements.append(metal_resistor("link", turns, link.length_um / link.width_um, metal_res, frequency_hz))
    else:
        elements.append(link_resistor(link, kit, metal_res))
    return tuple(elements)


def series_resistance(spiral: Spiral, kit: Kit, metal_res: int = 0, temperature_c: float = 27.0,
                      frequency_hz: float = DESIGN_HZ) -> float:
    """Differential series resistance (la to lb), in ohm."""
    temperature_c = check_temperature(temperature_c)
    return 2 * sum(part.at(temperature_c) for part in resistors(spiral, kit, metal_res, frequency_hz))


# OXIDE CAPACITANCE

@dataclass(frozen=True)
class Capacitance:
    port_f: float               # la to substrate, and lb to substrate
    tap_f: float                # lc to substrate
    between_f: float            # la to lb, the underpass crossings

    @property
    def differential_f(self) -> float:
        return self.port_f / 2 + self.between_f

    @property
    def total_f(self) -> float:
        return 2 * self.port_f + self.tap_f


def capacitance(spiral: Spiral, kit: Kit, metal_cap: int = 0) -> Capacitance:
    """Oxide capacitance of the drawn metal to substrate, each half's share split half to its port and half
    to the centre tap. Each crossing counts between la and lb with the square of the share of the port
    voltage left at its place along the halves, so that it stores the same energy there."""
    metal_cap = check_corner("metal_cap", metal_cap)
    stack = coil(kit)
    shape = drawn(spiral)
    geometry = spiral.geometry
    crossovers = geometry.turns - 1

    turn_area = shape.turn_um * geometry.width_um - crossovers * shape.overlap_um2
    turn_perimeter = 2 * shape.turn_um
    if isinstance(check_link(spiral.link, kit), MetalLink):
        turn_area += 2 * spiral.link.width_um * spiral.link.length_um
        turn_perimeter += 4 * spiral.link.length_um
    turns, underpass = stack.turns, stack.underpass
    substrate_af = (turn_area * turns.area_af_um2[metal_cap] + turn_perimeter * turns.perimeter_af_um[metal_cap]
                    + shape.underpass_area_um2 * underpass.area_af_um2[metal_cap]
                    + shape.underpass_perimeter_um * underpass.perimeter_af_um[metal_cap])
    crossing_af = shape.overlap_um2 * stack.overlap_af_um2[metal_cap]
    between_af = sum(crossing_af * (1 - share) ** 2 for share in shape.crossings)
    half = substrate_af / 2
    return Capacitance(port_f=half / 2 * 1e-18, tap_f=half * 1e-18, between_f=between_af * 1e-18)


# TANK FIGURES

def impedance(spiral: Spiral, kit: Kit, metal_res: int = 0, metal_cap: int = 0, temperature_c: float = 27.0,
              frequency_hz: float = DESIGN_HZ) -> complex:
    """Differential impedance of the subcircuit's own elements, lc at the tank's virtual ground, in ohm."""
    omega = 2 * math.pi * frequency_hz
    series = series_resistance(spiral, kit, metal_res, temperature_c, frequency_hz) \
        + 1j * omega * inductance(spiral.geometry)
    shunt = 1j * omega * capacitance(spiral, kit, metal_cap).differential_f
    return 1 / (1 / series + shunt)


def quality_factor(spiral: Spiral, kit: Kit, metal_res: int = 0, temperature_c: float = 27.0,
                   frequency_hz: float = DESIGN_HZ) -> float:
    """omega L / R of the differential spiral."""
    resistance = series_resistance(spiral, kit, metal_res, temperature_c, frequency_hz)
    return 2 * math.pi * frequency_hz * inductance(spiral.geometry) / resistance


def quality_factor_full(spiral: Spiral, kit: Kit, metal_res: int = 0, metal_cap: int = 0,
                        temperature_c: float = 27.0, frequency_hz: float = DESIGN_HZ) -> float:
    """Im Z over Re Z of the subcircuit's own elements."""
    z = impedance(spiral, kit, metal_res, metal_cap, temperature_c, frequency_hz)
    return z.imag / z.real


def self_resonance(spiral: Spiral, kit: Kit, metal_res: int = 0, metal_cap: int = 0, temperature_c: float = 27.0,
                   frequency_hz: float = DESIGN_HZ) -> float:
    """Frequency where the subcircuit's differential reactance crosses zero, with the series resistance it
    holds (taken at frequency_hz), in Hz."""
    resistance = series_resistance(spiral, kit, metal_res, temperature_c, frequency_hz)
    henry = inductance(spiral.geometry)
    farad = capacitance(spiral, kit, metal_cap).differential_f
    square = 1 / (henry * farad) - (resistance / henry) ** 2
    if square <= 0:
        raise SpiralError(f"the spiral is overdamped ({resistance:.3g} ohm, {henry:.3g} H, {farad:.3g} F): "
                          f"it has no self-resonance")
    return math.sqrt(square) / (2 * math.pi)


# SUBCIRCUIT

def _select(name: str, values: dict[int, float]) -> str:
    """A value other than -1, 0 or 1 gives 1/0, which ngspice refuses as 'unknown parameter (inf)', so an
    unknown corner stops the run instead of falling back to typical."""
    if values[-1] == values[0] == values[1]:
        return f"{values[0]:.6e}"
    return (f"{{{name} == 1 ? {values[1]:.6e} : {name} == -1 ? {values[-1]:.6e} : "
            f"{name} == 0 ? {values[0]:.6e} : 1/0}}")


def subcircuit(spiral: Spiral, kit: Kit, frequency_hz: float = DESIGN_HZ) -> str:
    """ngspice subcircuit with ports la, lb and lc. It selects values with the global parameters metal_res
    and metal_cap and carries no default for them, because a default would override the caller's value."""
    frequency_hz = check_frequency(frequency_hz)
    geometry = spiral.geometry
    by_corner = {corner: resistors(spiral, kit, corner, frequency_hz) for corner in METAL_CORNERS}
    caps = {corner: capacitance(spiral, kit, corner) for corner in METAL_CORNERS}
    half_h = half_inductance(spiral, kit)
    k = coupling(spiral, kit)

    lines = [
        f"* kartank.spiral generated this model of the {kit.name} spiral ({geometry.turns} turns, "
        f"{geometry.outer_um:g} um outer, {geometry.width_um:g} um wide, {geometry.space_um:g} um space), "
        f"resistance at {frequency_hz / 1e9:g} GHz",
        f".subckt {SUBCIRCUIT} la lb lc",
    ]
    for part in by_corner[0]:
        lines.append(f".model r{part.name} r tnom={part.tnom_c:g}")

    lines.append("* SERIES")
    for half, port in (("a", "la"), ("b", "lb")):
        node = port
        for index, part in enumerate(by_corner[0]):
            following = f"{half}{index + 1}"
            values = {name: {corner: getattr(by_corner[corner][index], attribute) for corner in METAL_CORNERS}
                      for name, attribute in (("r", "ohm"), ("tc1", "tc1"), ("tc2", "tc2"))}
            selected = " ".join(f"{name}={_select('metal_res', values[name])}" for name in values)
            lines.append(f"R{part.name}_{half} {node} {following} r{part.name} {selected}")
            node = following
        lines.append(f"L{half} {node} lc {half_h:.6e}" if half == "a" else f"L{half} lc {node} {half_h:.6e}")
    lines.append(f"Kab La Lb {k:.6f}")

    lines.append("* OXIDE")
    for name, node_p, node_n, attribute in (("Cla", "la", "0", "port_f"), ("Clb", "lb", "0", "port_f"),
                                            ("Clc", "lc", "0", "tap_f"), ("Cab", "la", "lb", "between_f")):
        values = {corner: getattr(caps[corner], attribute) for corner in METAL_CORNERS}
        lines.append(f"{name} {node_p} {node_n} {_select('metal_cap', values)}")
    lines.append(f".ends {SUBCIRCUIT}")
    return "\n".join(lines) + "\n"
