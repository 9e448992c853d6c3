from __future__ import annotations

import json
import math
import time
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from kartank import spiral as coil_model
from kartank import tables_varactor
from kartank import tank as tank_model
from kartank.kits import Kit
from kartank.layout.core import PAIR_NETS, TAIL_NETS, least_finger_width
from kartank.params import UNITS_PER_SIDE, ParamsError
from kartank.spec import Spec
from kartank.spiral import Geometry, Spiral, SpiralError
from kartank.tables import TEMPERATURES, Curve, Tables, TableError, mos_devices

# ENGINE RULES
GM_RP_MIN = 3.0                 # differential tank resistance with the pair's gds, at the gm point
# The pair is sized for 6% more, because the tables' reference device has 5 um fingers and a narrower
# finger reads less gm: 4.6% less with 2.88 um fingers on SKY130 in the operating-point check of
# `kartank bias`.
GM_RP_SIZING = 1.06 * GM_RP_MIN
HEADROOM_MIN_V = 0.05           # vdd - Vgs(I/2) - Vdsat(tail) at zero swing
OVERLAP_MIN = 0.30              # of the step between adjacent codes
BAND_MARGIN_PCT = 1.0           # the plain part of the band margin
AMPLITUDE_MARGIN = 1.1          # least predicted amplitude over the specification's
STRESS_MARGIN_V = 0.0           # greatest predicted stress below the device rating
SWITCH_TROUGH_MIN_V = -0.3      # lowest floating node of an off switch, before its junction conducts
PUSHING_MAX_MHZ_V = 20.0
PUSHING_STEP_V = 0.05
EXCESS_NOISE = 2.0              # F of the tank model

# The engine's ac resonance against ngspice, as the second checks of tests/test_sizing_second.py
# measured it on the sized tanks, rounded up to the next half percent: 0.23% on SKY130; 0.40% on IHP
# with the coarse switches in 5 um fingers, as the switch table's reference, and 0.9% with each switch
# in one finger, so 1% until the bank layout fixes the fingers. The running prediction's error is
# measured by the tuning bench once it exists.
PREDICTION_ERROR_PCT = {"sky130": 0.5, "ihp": 1.0}

# Locked corners: ss carries the high metal corner, ff the low one.
PROCESS_METAL = {"tt": 0, "ss": 1, "ff": -1}

# CORE DEFAULTS
REFERENCE_MA = 0.1
REF_UNITS = 2
CURRENT_STEP_MA = REFERENCE_MA / REF_UNITS * 2      # two output units, so the unit count stays even
CURRENT_LEAST_MA = 0.5
TAIL_VDSAT_V = 0.2              # at the headroom point
TAIL_FINGERS = {"sky130": 4, "ihp": 1}
TAIL_FINGER_W_UM = {"sky130": (1.0, 8.0), "ihp": (1.0, 10.0)}
PAIR_FINGER_W_UM = {"sky130": 5.0, "ihp": 6.0}      # widest finger the pair rows take
PAIR_FINGERS_MAX = 16
ENABLE = {"sky130": (4.0, 0.15, 3), "ihp": (8.0, 0.13, 2)}     # finger width, length, fingers
GRID_UM = 0.01

# BANKS
BITS = 3
BIAS_OHM = 100e3                # floating node of each coarse unit to ctap
VARACTOR_UNITS = tuple(range(4, 301, 4))
MIM_SIDES_UM = tuple(np.round(np.arange(4.0, 30.01, 0.5), 2))
SWITCH_Q = (15.0, 30.0, 60.0)   # on-state Q of a coarse unit at its worst point
VTUNE_POINTS = 9
PHASES = 32

# SPIRAL SEARCH
SPIRAL_GRID = {
    "sky130": {"turns": (2, 4, 6), "outer_um": tuple(range(160, 481, 10)),
               "width_um": (6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0), "space_um": (2.0,)},
    "ihp": {"turns": (2, 4, 6), "outer_um": tuple(range(160, 361, 10)),
            "width_um": (6.0, 8.0, 10.0, 12.0, 14.0, 16.0), "space_um": (5.0,)},     # TM2.bR
}
SPIRAL_OUTER_MAX_UM = {"ihp": 360.0}        # GFil.i: a nofill shape of at most 400 um with the clearance
KEEPOUT_UM = 20.0               # clearance around the spiral, kept by the LEF and the fill block
CORE_STRIP_UM = 120.0           # core beside the spiral, an allowance until the whole oscillator is drawn
FIXED_SHARE_MAX = 0.5           # spiral oxide and load, of the tank capacitance at the top of the band
SELF_RESONANCE_MIN = 2.0        # over the top band edge
INNER_SHARE_MIN = 0.3           # inner over outer size
SPIRAL_TRIES = 40
TRIES_AFTER_FALLBACK = 3        # spirals tried once a design fails only rows allowed to stay open

# The locked open-items list lets the oxide-stress rows stand unmet with their worst figure. A design that
# meets every other row is written even where the engine predicts this row unmet, and the row is printed
# as unmet with its figure.
OPEN_ROWS = frozenset({"oxide_stress"})
DESIGN_TRIES = 400
ITERATIONS = 4


class SizingError(ParamsError):
    """A specification, table or file the engine can't use."""


class BankError(SizingError):
    """No bank of the grid reaches past both band edges with the margin and overlaps its codes."""

    def __init__(self, point: str):
        self.point = point
        super().__init__(f"no bank of the grid reaches past both band edges with the margin and overlaps "
                         f"adjacent codes by {OVERLAP_MIN:.0%} of a step, from {point} on")


class NoDesign(SizingError):
    """No design meets every row; carries the rows that failed and the best figure of each."""

    def __init__(self, kit: str, failures: list["Row"], tried: int):
        self.kit = kit
        self.failures = failures
        self.tried = tried
        lines = [f"{kit}: no design meets every row ({tried} tried)"]
        lines += [f"  {row.name}: best {row.describe()}" for row in failures]
        super().__init__("\n".join(lines))


# POINTS
@dataclass(frozen=True)
class Point:
    process: str
    metal: int
    temp_c: float
    vdd: float

    @property
    def name(self) -> str:
        return f"{self.process} {self.temp_c:g} C {self.vdd:g} V"


def points(spec: Spec) -> list[Point]:
    for key, value in (("temperature.low_c", spec.temperature.low_c), ("temperature.high_c", spec.temperature.high_c)):
        if value not in TEMPERATURES:
            raise SizingError(f"'{key}' = {value:g} C: the device tables hold "
                              f"{', '.join(f'{t:g}' for t in TEMPERATURES)} C only")
    return [Point(process, metal, temp, vdd)
            for process, metal in PROCESS_METAL.items()
            for temp in (spec.temperature.low_c, spec.temperature.high_c)
            for vdd in (spec.supply.low_v, spec.supply.high_v)]


def gm_point(spec: Spec) -> Point:
    return Point("ss", PROCESS_METAL["ss"], spec.temperature.high_c, spec.supply.low_v)


def headroom_point(spec: Spec) -> Point:
    return Point("ss", PROCESS_METAL["ss"], spec.temperature.low_c, spec.supply.low_v)


# ROWS
@dataclass(frozen=True)
class Row:
    name: str
    value: float
    limit: float
    sense: str              # "min": value must be at least limit; "max": at most
    point: str
    unit: str = ""

    @property
    def passed(self) -> bool:
        return self.value >= self.limit if self.sense == "min" else self.value <= self.limit

    @property
    def slack(self) -> float:
        return self.value - self.limit if self.sense == "min" else self.limit - self.value

    def describe(self) -> str:
        bound = "at least" if self.sense == "min" else "at most"
        return f"{self.value:.4g}{self.unit} at {self.point}, {bound} {self.limit:.4g}{self.unit}"


def worst(values: dict[str, float], sense: str) -> tuple[str, float]:
    """The point whose value comes nearest to failing: least for a "min" row, greatest for a "max" row."""
    if not values:
        raise SizingError("no values to judge")
    if sense not in ("min", "max"):
        raise SizingError(f"sense {sense!r} is neither min nor max")
    for point, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise SizingError(f"value {value!r} at {point} is not a number")
    pick = min if sense == "min" else max
    point = pick(values, key=values.get)
    return point, values[point]


def row(name: str, values: dict[str, float], limit: float, sense: str, unit: str = "") -> Row:
    point, value = worst(values, sense)
    return Row(name, value, limit, sense, point, unit)


# SIZES
@dataclass(frozen=True)
class Pair:
    finger_w_um: float
    fingers: int            # per unit, four units a side
    l_um: float

    @property
    def width_um(self) -> float:
        return UNITS_PER_SIDE * self.fingers * self.finger_w_um


@dataclass(frozen=True)
class Mirror:
    finger_w_um: float
    fingers: int            # per unit
    l_um: float
    ref_units: int
    out_units: int

    @property
    def out_width_um(self) -> float:
        return self.out_units * self.fingers * self.finger_w_um


@dataclass(frozen=True)
class Banks:
    varactors: int          # units per side
    mim_side_um: float      # square MIM of one coarse unit
    switch_w_um: float      # switch of one coarse unit
    bits: int = BITS

    def units_on(self, code: int) -> int:
        return sum(1 << bit for bit in range(self.bits) if code >> bit & 1)

    @property
    def codes(self) -> int:
        return 1 << self.bits

    @property
    def units(self) -> int:
        return self.codes - 1


@dataclass(frozen=True)
class Design:
    spiral: Spiral
    itail_ma: float
    pair: Pair
    tail: Mirror
    banks: Banks

    @property
    def current_ma(self) -> float:
        return self.itail_ma + REFERENCE_MA


# KIT DATA AT ONE POINT
@dataclass
class Devices:
    """Everything the engine reads from the tables at one point."""

    pair: Curve
    tail: Curve
    varactor: object
    switch: object

    @classmethod
    def at(cls, tables: Tables, kit: Kit, point: Point, design: "Design") -> "Devices":
        return cls(tables.mos("pair", design.pair.l_um, point.process, point.temp_c),
                   tables.mos("tail", design.tail.l_um, point.process, point.temp_c),
                   tables.varactor(point.process, point.temp_c),
                   tables.switch(point.process, point.temp_c))


def coff_f_per_um(switch, drain_v: float) -> float:
    """Off capacitance at the floating node's bias, held at the table's end beyond it."""
    drains = switch.data["drain_v"]
    return switch.coff_f_per_um(min(max(drain_v, drains[0]), drains[-1]))


# SPIRAL
@dataclass(frozen=True)
class Coil:
    """The spiral's figures at one point, as its model gives them."""

    inductance_h: float
    series_ohm: float
    oxide_f: float          # differential


def coil_at(spiral: Spiral, kit: Kit, point: Point) -> Coil:
    return Coil(coil_model.inductance(spiral.geometry),
                coil_model.series_resistance(spiral, kit, point.metal, point.temp_c),
                coil_model.capacitance(spiral, kit, point.metal).differential_f)


def inductance_doubt_pct(spiral: Spiral, kit: Kit) -> float:
    """Half the disagreement of the current-sheet and segment-summation inductances, as a frequency share."""
    sheet = coil_model.inductance(spiral.geometry)
    summed = coil_model.segment_summation(spiral.geometry, coil_model.coil(kit).turns.thickness_um).differential_h
    return abs(sheet - summed) / sheet / 2 * 100


def spiral_from(base: Spiral, geometry: Geometry) -> Spiral:
    """A candidate drawn like the base: crossovers one pitch long and via landings scaled with the width."""
    scale = geometry.width_um / base.geometry.width_um
    cuts = max(1, int(base.via_cuts * scale * scale))
    return Spiral(geometry, crossover_span_um=geometry.pitch_um, lead_um=base.lead_um, via_cuts=cuts,
                  link=base.link)


def area_um2(spiral: Spiral) -> float:
    side = spiral.geometry.outer_um + 2 * KEEPOUT_UM
    return (side + CORE_STRIP_UM) * side


def spiral_candidates(base: Spiral, kit: Kit, spec: Spec) -> list[tuple[float, Spiral]]:
    """Every grid spiral inside the area limit that leaves capacitance for the banks, with its Rp at the
    high temperature and the high metal corner, largest first."""
    grid = SPIRAL_GRID[kit.name]
    hot = Point("ss", 1, spec.temperature.high_c, spec.supply.low_v)
    top = 2 * math.pi * spec.band.high_ghz * 1e9
    centre = 2 * math.pi * spec.band.centre_ghz * 1e9
    found = []
    for turns in grid["turns"]:
        for outer in grid["outer_um"]:
            if outer > SPIRAL_OUTER_MAX_UM.get(kit.name, math.inf):
                continue
            for width in grid["width_um"]:
                for space in grid["space_um"]:
                    try:
                        candidate = spiral_from(base, Geometry(turns, float(outer), width, space))
                    except SpiralError:
                        continue
                    if candidate.geometry.inner_um < INNER_SHARE_MIN * outer:
                        continue
                    if area_um2(candidate) > spec.area_max_mm2 * 1e6:
                        continue
                    coil = coil_at(candidate, kit, hot)
                    total = 1 / (top ** 2 * coil.inductance_h)
                    if coil.oxide_f + spec.load_ff * 1e-15 / 2 > FIXED_SHARE_MAX * total:
                        continue
                    own = 1 / math.sqrt(coil.inductance_h * coil.oxide_f) / (2 * math.pi)
                    if own < SELF_RESONANCE_MIN * spec.band.high_ghz * 1e9:
                        continue
                    reactance = centre * coil.inductance_h
                    rp = coil.series_ohm + reactance ** 2 / coil.series_ohm
                    found.append((rp, candidate))
    found.sort(key=lambda item: -item[0])
    return found


# PAIR
def pair_current(curve: Curve, width_um: float, vgs: np.ndarray, vds: np.ndarray) -> np.ndarray:
    """Large-signal drain current from the diode-connected table: saturation with the table's gds about
    Vds = Vgs, and below Vdsat the square-law triode fall to zero at Vds = 0. Below zero the drain acts as
    the source, so a node pulled under ground draws current back and clamps the trough."""
    vgs, vds = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
    reverse = vds < 0
    forward = _forward_current(curve, width_um, vgs, np.where(reverse, 0.0, vds))
    backward = _forward_current(curve, width_um, vgs - vds, np.where(reverse, -vds, 0.0))
    return np.where(reverse, -backward, forward)


def _forward_current(curve: Curve, width_um: float, vgs: np.ndarray, vds: np.ndarray) -> np.ndarray:
    axis = curve.vgs
    # log(Id) is close to straight between the table's rows, so the current follows the table's gm there
    current = np.exp(np.interp(vgs, axis, curve.log_id, left=-np.inf))
    lam = np.interp(vgs, axis, curve.columns["gds_s_per_um"] / curve.columns["id_a_per_um"])
    vdsat = np.maximum(np.interp(vgs, axis, curve.columns["vdsat_v"]), 1e-3)
    saturated = current * np.maximum(1 + lam * (vds - vgs), 0.0)
    at_edge = current * np.maximum(1 + lam * (vdsat - vgs), 0.0)
    share = np.clip(vds / vdsat, 0.0, 1.0)
    triode = at_edge * (1 - (1 - share) ** 2)
    return width_um * np.where(vds >= vdsat, saturated, triode)


def phases() -> np.ndarray:
    return 2 * np.pi * (np.arange(PHASES) + 0.5) / PHASES


def running_common_mode(curve: Curve, width_um: float, pair_a: float, amplitude_v: float, vdd: float) -> float:
    """ctap voltage at which each side carries half the pair current on average over a cycle."""
    swing = amplitude_v / 2 * np.cos(phases())

    def excess(common: float) -> float:
        return float(np.mean(pair_current(curve, width_um, common - swing, common + swing))) - pair_a / 2

    low, high = 0.0, vdd + 1.0
    if excess(high) < 0:
        raise SizingError(f"the pair can't carry {pair_a * 1e3:.3g} mA below {high:g} V ({curve.label})")
    if excess(low) >= 0:
        return low
    return brentq(excess, low, high, xtol=1e-5)


def fundamental(curve: Curve, width_um: float, pair_a: float, amplitude_v: float, vdd: float) -> tuple[float, float]:
    """The pair's differential current at the fundamental, in phase with the swing, and ctap."""
    theta = phases()
    common = running_common_mode(curve, width_um, pair_a, amplitude_v, vdd)
    swing = amplitude_v / 2 * np.cos(theta)
    first = pair_current(curve, width_um, common - swing, common + swing)     # gate on outn, drain on outp
    second = pair_current(curve, width_um, common + swing, common - swing)
    return float(np.mean((second - first) * np.cos(theta))), common


def amplitude(curve: Curve, width_um: float, pair_a: float, rp_ohm: float, vdd: float) -> tuple[float, float]:
    """Differential peak amplitude where the tank's loss takes the pair's fundamental current, and the
    running ctap voltage; zero with the op ctap where the loop gain is below one."""
    def balance(a: float) -> float:
        return rp_ohm * fundamental(curve, width_um, pair_a, a, vdd)[0] - a

    small = 1e-3
    if balance(small) <= 0:
        return 0.0, running_common_mode(curve, width_um, pair_a, 0.0, vdd)
    high = 4 * vdd
    a = brentq(balance, small, high, xtol=1e-4)
    return a, fundamental(curve, width_um, pair_a, a, vdd)[1]


RP_SAMPLES = 7


class AmplitudeCurve:
    """Amplitude and running ctap against the tank's Rp at one point, solved at RP_SAMPLES values spaced
    evenly in log Rp and interpolated between them."""

    def __init__(self, curve: Curve, width_um: float, pair_a: float, vdd: float, rp_low: float, rp_high: float):
        self.rp = np.geomspace(rp_low, rp_high, RP_SAMPLES)
        solved = [amplitude(curve, width_um, pair_a, rp, vdd) for rp in self.rp]
        self.amplitude = np.array([a for a, _ in solved])
        self.common = np.array([c for _, c in solved])

    def __call__(self, rp_ohm) -> tuple[np.ndarray, np.ndarray]:
        rp = np.asarray(rp_ohm, dtype=float)
        if np.any(rp < self.rp[0] * (1 - 1e-9)) or np.any(rp > self.rp[-1] * (1 + 1e-9)):
            raise SizingError(f"Rp {rp.min():.4g} to {rp.max():.4g} ohm lies outside the solved "
                              f"{self.rp[0]:.4g} to {self.rp[-1]:.4g} ohm")
        x = np.log(rp)
        return np.interp(x, np.log(self.rp), self.amplitude), np.interp(x, np.log(self.rp), self.common)


# TANK AT ONE STATE
@dataclass(frozen=True)
class State:
    """Tank figures at one point, code and vtune."""

    f_hz: float
    capacitance_f: float
    rp_ohm: float           # without the pair's gds
    q: float


def resonance(coil: Coil, capacitance_f) -> np.ndarray:
    """Zero-phase frequency of the series RL in parallel with C."""
    square = 1 / (coil.inductance_h * capacitance_f) - (coil.series_ohm / coil.inductance_h) ** 2
    return np.sqrt(np.maximum(square, 0.0)) / (2 * np.pi)


def coil_conductance(coil: Coil, f_hz) -> np.ndarray:
    reactance = 2 * np.pi * f_hz * coil.inductance_h
    return coil.series_ohm / (coil.series_ohm ** 2 + reactance ** 2)


def varactor_unit(devices: Devices, vtune: np.ndarray, common: float, amplitude_v: float, vdd: float,
                  loss_setting: bool = False) -> tuple[np.ndarray, np.ndarray]:
    """One unit's C and parallel loss conductance at 2.44 GHz over vtune, averaged over the node's swing:
    C with the describing function's sin^2 weight, the conductance with cos^2. Node voltages past the
    table's ends take the value at the end."""
    table = devices.varactor
    theta = phases()
    low, high = table.grid[1][0], table.grid[1][-1]
    node = np.clip(common + amplitude_v / 2 * np.cos(theta), low, high)
    vdd_arg = vdd if table.has_vdd else None
    vt = np.asarray(vtune, dtype=float)[:, None]
    c = table.capacitance_loss(vt, node[None, :], vdd_arg) if loss_setting else \
        table.capacitance(vt, node[None, :], vdd_arg)
    c_loss = table.capacitance_loss(vt, node[None, :], vdd_arg)
    r = table.resistance(vt, node[None, :], vdd_arg)
    omega = 2 * np.pi * table.frequency_hz
    g = (omega * c_loss) ** 2 * r / (1 + (omega * c_loss * r) ** 2)
    weight_c = 2 * np.sin(theta) ** 2 / PHASES
    weight_g = 2 * np.cos(theta) ** 2 / PHASES
    return c @ weight_c, g @ weight_g


def coarse_unit(kit: Kit, devices: Devices, banks: Banks, point: Point, common: float,
                f_hz: float) -> tuple[complex, complex, float]:
    """Admittance of one coarse unit on and off, and the share of the tank swing on its floating node
    when off."""
    mim = kit.extras["mim"]
    omega = 2 * math.pi * f_hz
    c_mim = mim.capacitance(banks.mim_side_um, banks.mim_side_um, point.metal)
    c_node = coff_f_per_um(devices.switch, common) * banks.switch_w_um + \
        mim.bottom_f(banks.mim_side_um, banks.mim_side_um, point.metal)
    ron = devices.switch.ron_ohm_um(point.vdd) / banks.switch_w_um
    y_mim = 1j * omega * c_mim
    y_off = 1j * omega * c_node + 1 / BIAS_OHM
    y_on = y_off + 1 / ron
    return (1 / (1 / y_mim + 1 / y_on), 1 / (1 / y_mim + 1 / y_off), c_mim / (c_mim + c_node))


def pair_capacitance(curve: Curve, width_um: float, vgs: float) -> tuple[float, float]:
    """Differential capacitance of the cross-coupled pair (each gate on the other side's drain, so each
    cgd sits between the nodes) and its differential output conductance, at Vds = Vgs. A running ctap
    below the table's first Vgs takes the values there."""
    values = curve.at_vgs(min(max(vgs, curve.vgs[0]), curve.vgs[-1]))    # held at the table's ends
    cgd = values["cgd_f_per_um"]
    per_um = (values["cgg_f_per_um"] - cgd + values["cdb_f_per_um"]) / 2 + 2 * cgd
    return width_um * per_um, width_um * values["gds_s_per_um"] / 2


# EVALUATION
@dataclass
class PointFigures:
    point: Point
    vcm_op_v: float
    vcm_run_v: float
    headroom_v: float
    gm_rp: float
    rp_start_ohm: float     # least at the operating point, with the pair's gds
    rp_min_ohm: float
    rp_max_ohm: float
    q_min: float
    amplitude_min_v: float
    amplitude_max_v: float
    stress_v: float
    switch_trough_v: float
    phase_noise_dbc: float
    startup_ns: float
    band_low_ghz: float
    band_high_ghz: float
    margin_low_pct: float
    margin_high_pct: float
    margin_needed_pct: float
    rfmode_pct: float
    overlap: float
    codes: list[dict] = field(default_factory=list)


def frequency_grid(kit: Kit, design: Design, devices: Devices, coil: Coil, point: Point, spec: Spec,
                   common: float, amplitude_v: float, varactor_loss: bool = False,
                   vtune: np.ndarray | None = None, with_pair: bool = True) -> dict[str, np.ndarray]:
    """Frequency and Rp at every code and vtune (VTUNE_POINTS from 0 to vdd unless given) of one point,
    with the varactors averaged over the given swing about the given ctap voltage (zero swing is the
    en-high operating point). Without the pair, the tank is the spiral, the banks and the load alone."""
    banks = design.banks
    vtune = np.linspace(0.0, point.vdd, VTUNE_POINTS) if vtune is None else np.asarray(vtune, dtype=float)
    pair_c, pair_g = pair_capacitance(devices.pair, design.pair.width_um, common) if with_pair else (0.0, 0.0)
    unit_c, unit_g = varactor_unit(devices, vtune, common, amplitude_v, point.vdd, varactor_loss)
    fixed = coil.oxide_f + pair_c + banks.varactors * unit_c / 2
    guess = float(resonance(coil, fixed.mean() + 2e-13))
    y_on, y_off, _ = coarse_unit(kit, devices, banks, point, common, guess)
    omega = 2 * math.pi * guess
    codes = np.arange(banks.codes)
    on = np.array([banks.units_on(code) for code in codes], dtype=float)
    bank = (on * y_on + (banks.units - on) * y_off) / 2
    load = kit_load(spec)
    capacitance = fixed[None, :] + load + (bank.imag / omega)[:, None]
    f = resonance(coil, capacitance)
    g = coil_conductance(coil, f) + banks.varactors * unit_g[None, :] / 2 + bank.real[:, None]
    return {"vtune": vtune, "f": f, "rp": 1 / g, "c": capacitance, "pair_g": pair_g}


def kit_load(spec: Spec) -> float:
    return spec.load_ff * 1e-15 / 2


def spans(f: np.ndarray) -> tuple[float, float, float]:
    """Reach below, reach above, and the least overlap of adjacent codes as a share of their step."""
    low, high = f.min(axis=1), f.max(axis=1)
    middle = (low + high) / 2
    order = np.argsort(-middle)
    least = math.inf
    for upper, lower in zip(order[:-1], order[1:]):
        step = middle[upper] - middle[lower]
        overlap = high[lower] - low[upper]
        least = min(least, overlap / step if step > 0 else -math.inf)
    return float(low.min()), float(high.max()), least


def evaluate_point(kit: Kit, design: Design, devices: Devices, point: Point, spec: Spec,
                   doubt_pct: float) -> PointFigures:
    coil = coil_at(design.spiral, kit, point)
    pair_a = design.itail_ma * 1e-3
    width = design.pair.width_um

    # OPERATING POINT
    op = devices.pair.at_current(pair_a / 2 / width)
    vcm_op = op["vgs_v"]
    tail_density = pair_a / design.tail.out_width_um
    tail_vdsat = devices.tail.at_current(tail_density)["vdsat_v"]
    headroom = point.vdd - vcm_op - tail_vdsat
    ac = frequency_grid(kit, design, devices, coil, point, spec, vcm_op, 0.0)
    gm = op["gm_s_per_um"] * width
    rp_start = 1 / (1 / ac["rp"] + ac["pair_g"])

    # RUNNING STATE
    solve = AmplitudeCurve(devices.pair, width, pair_a, point.vdd, 0.5 * float(ac["rp"].min()),
                           2.0 * float(ac["rp"].max()))
    amplitude_v, common = (float(x) for x in solve(float(np.median(ac["rp"]))))
    for _ in range(ITERATIONS):
        run = frequency_grid(kit, design, devices, coil, point, spec, common, amplitude_v)
        new_amplitude, common = (float(x) for x in solve(float(np.median(run["rp"]))))
        settled = abs(new_amplitude - amplitude_v) < 1e-3
        amplitude_v = new_amplitude
        if settled:
            break
    run = frequency_grid(kit, design, devices, coil, point, spec, common, amplitude_v)

    # BAND
    banks = design.banks
    low, high, overlap = spans(run["f"])
    lossy = frequency_grid(kit, design, devices, coil, point, spec, common, amplitude_v, varactor_loss=True)
    rfmode_pct = float(np.max(np.abs(lossy["f"] - run["f"]) / run["f"]) * 100)
    needed = PREDICTION_ERROR_PCT[kit.name] + doubt_pct + BAND_MARGIN_PCT + rfmode_pct
    band_low, band_high = spec.band.low_ghz * 1e9, spec.band.high_ghz * 1e9
    inside = (run["f"] >= band_low * (1 - needed / 100)) & (run["f"] <= band_high * (1 + needed / 100))
    start_states = rp_start[inside] if inside.any() else rp_start
    gm_rp = float(gm * start_states.min())

    # AMPLITUDE OVER THE TUNING STATES, EACH CODE'S PAIR CURRENT LESS ITS BIAS RESISTORS' SHARE, WHICH
    # SCALES THE AMPLITUDE AS IN THE CURRENT-LIMITED REGIME. The least counts only states inside the band
    # with its margin, as the amplitude row does; stress counts every state the tuning bench visits.
    drawn = np.array([2 * banks.units_on(code) * common / BIAS_OHM for code in range(banks.codes)])
    state_amplitude, state_common = solve(run["rp"])
    state_amplitude = state_amplitude * ((pair_a - drawn) / pair_a)[:, None]
    if inside.any():
        masked = np.where(inside, state_amplitude, np.inf)
        i, k = np.unravel_index(int(np.argmin(masked)), masked.shape)
        a_min, rp_min, f_min, c_min = (float(state_amplitude[i, k]), float(run["rp"][i, k]), float(run["f"][i, k]),
                                       float(run["c"][i, k]))
    else:
        a_min, rp_min, f_min, c_min = 0.0, float(run["rp"].min()), band_low, float(run["c"].max())
    i, k = np.unravel_index(int(np.argmax(state_amplitude)), state_amplitude.shape)
    a_max, rp_max, f_max = float(state_amplitude[i, k]), float(run["rp"][i, k]), float(run["f"][i, k])

    # STRESS
    _, _, share = coarse_unit(kit, devices, banks, point, common, f_max)
    peak, trough = state_common + state_amplitude / 2, state_common - state_amplitude / 2
    stresses = [state_amplitude, peak, point.vdd - trough[:, -1]]     # pair; varactor gate to vtune at vdd
    if devices.varactor.has_vdd:
        stresses += [point.vdd - trough, peak - point.vdd]             # varactor gate to its well on vdd
    stresses.append(state_common + share * state_amplitude / 2)        # off switch, drain to gate
    stress = float(max(np.max(item) for item in stresses))
    switch_trough = float(np.min(state_common - share * state_amplitude / 2))

    # NOISE AND START
    q = rp_min * math.sqrt(c_min / coil.inductance_h)
    noise = tank_model.phase_noise_dbc(q, rp_min, max(a_min, 1e-6), f_min, spec.phase_noise.offset_mhz * 1e6,
                                       point.temp_c, EXCESS_NOISE) if a_min > 0 else math.inf
    net = gm / 2 - 1 / float(start_states.min())
    startup = 2 * float(ac["c"].max()) / net * math.log(max(spec.amplitude_min_mv, 1.0)) * 1e9 \
        if net > 0 else math.inf

    codes = []
    for code in range(banks.codes):
        codes.append({
            "code": code,
            "f_ac_ghz": [float(ac["f"][code, 0]) / 1e9, float(ac["f"][code, -1]) / 1e9],
            "f_run_ghz": [float(run["f"][code, 0]) / 1e9, float(run["f"][code, -1]) / 1e9],
        })
    return PointFigures(
        point=point, vcm_op_v=vcm_op, vcm_run_v=common, headroom_v=headroom, gm_rp=gm_rp,
        rp_start_ohm=float(start_states.min()),
        rp_min_ohm=rp_min, rp_max_ohm=rp_max, q_min=q, amplitude_min_v=a_min, amplitude_max_v=a_max,
        stress_v=stress, switch_trough_v=switch_trough, phase_noise_dbc=noise, startup_ns=startup,
        band_low_ghz=low / 1e9, band_high_ghz=high / 1e9,
        margin_low_pct=(band_low - low) / band_low * 100, margin_high_pct=(high - band_high) / band_high * 100,
        margin_needed_pct=needed, rfmode_pct=rfmode_pct, overlap=overlap, codes=codes)


@dataclass
class Evaluation:
    design: Design
    figures: list[PointFigures]
    rows: list[Row]
    pushing: dict[str, float]
    doubt_pct: float

    @property
    def passed(self) -> bool:
        return all(item.passed for item in self.rows)

    @property
    def failed(self) -> list[Row]:
        return [item for item in self.rows if not item.passed]

    @property
    def binding_passed(self) -> bool:
        return all(item.passed for item in self.rows if item.name not in OPEN_ROWS)

    @property
    def unmet(self) -> list[Row]:
        return [item for item in self.failed if item.name in OPEN_ROWS]


def judge(kit: Kit, spec: Spec, design: Design, figures: list[PointFigures], pushing: dict[str, float]) -> list[Row]:
    by = {figure.point.name: figure for figure in figures}
    rating = kit.extras["oxide_rating_v"]

    def each(attribute: str) -> dict[str, float]:
        return {name: getattr(figure, attribute) for name, figure in by.items()}

    gm_name = gm_point(spec).name
    rows = [
        row("band_low_margin", {n: f.margin_low_pct - f.margin_needed_pct for n, f in by.items()}, 0.0, "min", " %"),
        row("band_high_margin", {n: f.margin_high_pct - f.margin_needed_pct for n, f in by.items()}, 0.0, "min", " %"),
        row("code_overlap", each("overlap"), OVERLAP_MIN, "min"),
        row("gm_rp", {gm_name: by[gm_name].gm_rp} if gm_name in by else each("gm_rp"), GM_RP_MIN, "min"),
        row("headroom", each("headroom_v"), HEADROOM_MIN_V, "min", " V"),
        row("amplitude", {n: f.amplitude_min_v * 1e3 for n, f in by.items()},
            spec.amplitude_min_mv * AMPLITUDE_MARGIN, "min", " mV"),
        row("oxide_stress", each("stress_v"), rating - STRESS_MARGIN_V, "max", " V"),
        row("switch_trough", each("switch_trough_v"), SWITCH_TROUGH_MIN_V, "min", " V"),
        row("phase_noise", each("phase_noise_dbc"), spec.phase_noise.max_dbc_hz, "max", " dBc/Hz"),
        row("current", {"every point": design.current_ma}, spec.current_max_ma, "max", " mA"),
        row("area", {"layout estimate": area_um2(design.spiral) / 1e6}, spec.area_max_mm2, "max", " mm2"),
        row("pushing", {name: abs(value) for name, value in pushing.items()}, PUSHING_MAX_MHZ_V, "max", " MHz/V"),
    ]
    return rows


def _running(kit: Kit, tables: Tables, design: Design, spec: Spec, point: Point,
             vtune: np.ndarray | None) -> dict[str, np.ndarray]:
    devices = Devices.at(tables, kit, point, design)
    coil = coil_at(design.spiral, kit, point)
    width, pair_a = design.pair.width_um, design.itail_ma * 1e-3
    ac = frequency_grid(kit, design, devices, coil, point, spec,
                        devices.pair.at_current(pair_a / 2 / width)["vgs_v"], 0.0, vtune=vtune)
    a, common = amplitude(devices.pair, width, pair_a, float(np.median(ac["rp"])), point.vdd)
    grid = frequency_grid(kit, design, devices, coil, point, spec, common, a, vtune=vtune)
    return grid | {"common": common}


def middle_of_band(kit: Kit, tables: Tables, design: Design, spec: Spec, process: str) -> tuple[int, float, float]:
    """Code, vtune and running ctap nearest the middle of the band at 27 C and the nominal supply."""
    point = Point(process, PROCESS_METAL[process], 27.0, spec.supply.nominal_v)
    middle = _running(kit, tables, design, spec, point, None)
    code, k = np.unravel_index(int(np.argmin(np.abs(middle["f"] - spec.band.centre_ghz * 1e9))),
                               middle["f"].shape)
    return int(code), float(middle["vtune"][k]), float(middle["common"])


def pushing_at(kit: Kit, tables: Tables, design: Design, spec: Spec) -> dict[str, float]:
    """df/dvdd at 27 C and the nominal supply on each process, at the code and vtune nearest the middle of
    the band, through the supply's effect on the varactors (the IHP well), the switches and the swing.
    The tail current is taken as the mirror's ratio at both supplies."""
    result = {}
    nominal = spec.supply.nominal_v
    for process, metal in PROCESS_METAL.items():
        code, vtune, _ = middle_of_band(kit, tables, design, spec, process)
        low, high = (_running(kit, tables, design, spec, Point(process, metal, 27.0, vdd), [vtune])
                     for vdd in (nominal - PUSHING_STEP_V, nominal + PUSHING_STEP_V))
        result[f"{process} 27 C {nominal:g} V"] = \
            float((high["f"][code, 0] - low["f"][code, 0]) / (2 * PUSHING_STEP_V) / 1e6)
    return result


def evaluate(kit: Kit, tables: Tables, spec: Spec, design: Design, doubt_pct: float | None = None) -> Evaluation:
    if doubt_pct is None:
        doubt_pct = inductance_doubt_pct(design.spiral, kit)
    figures = [evaluate_point(kit, design, Devices.at(tables, kit, point, design), point, spec, doubt_pct)
               for point in points(spec)]
    pushing = pushing_at(kit, tables, design, spec)
    return Evaluation(design, figures, judge(kit, spec, design, figures, pushing), pushing, doubt_pct)


# SIZING STEPS
def snap_up(value: float) -> float:
    return math.ceil(value / GRID_UM - 1e-9) * GRID_UM


def size_tail(kit: Kit, tables: Tables, spec: Spec, itail_ma: float) -> Mirror:
    """Longest tail length in the tables, wide enough for TAIL_VDSAT_V at the headroom point."""
    point = headroom_point(spec)
    lengths = [device.l_um for device in mos_devices(kit) if device.role == "tail"]
    l_um = max(lengths)
    curve = tables.mos("tail", l_um, point.process, point.temp_c)
    density = float(np.interp(TAIL_VDSAT_V, curve.columns["vdsat_v"], curve.columns["id_a_per_um"]))
    out_units = round(itail_ma / REFERENCE_MA * REF_UNITS)
    fingers = TAIL_FINGERS[kit.name]
    least, most = TAIL_FINGER_W_UM[kit.name]
    finger = snap_up(itail_ma * 1e-3 / density / out_units / fingers)
    while finger > most:
        fingers += 1
        finger = snap_up(itail_ma * 1e-3 / density / out_units / fingers)
    least = max(least, kit.limits["pmos"].min_width, least_finger_width(kit, len(TAIL_NETS)))
    return Mirror(max(finger, least), fingers, l_um, REF_UNITS, out_units)


def size_pair(kit: Kit, tables: Tables, spec: Spec, itail_ma: float, rp_ohm: float, tail: Mirror,
              pair_l: float) -> Pair:
    """Narrowest pair of the given length with gm Rp at the gm point and the headroom rule."""
    half = itail_ma * 1e-3 / 2
    hot = gm_point(spec)
    gm_curve = tables.mos("pair", pair_l, hot.process, hot.temp_c)

    density = gm_curve.columns["id_a_per_um"]
    # gm/Id falls as the density rises, so the widest density that still meets the gm rule sets the width
    needed = GM_RP_SIZING / rp_ohm / half
    meets = gm_curve.columns["gm_id_per_v"] >= needed
    if not meets.any():
        return Pair(PAIR_FINGER_W_UM[kit.name], PAIR_FINGERS_MAX, pair_l)
    width_gm = half / float(density[meets].max())

    # headroom at zero swing on the slow process and the low supply, cold (largest Vgs) and hot (largest
    # tail Vdsat)
    width_room = 0.0
    for point in (headroom_point(spec), hot):
        curve = tables.mos("pair", pair_l, point.process, point.temp_c)
        tail_curve = tables.mos("tail", tail.l_um, point.process, point.temp_c)
        tail_vdsat = tail_curve.at_current(itail_ma * 1e-3 / tail.out_width_um)["vdsat_v"]
        room = curve.vgs <= point.vdd - tail_vdsat - HEADROOM_MIN_V
        least = half / float(curve.columns["id_a_per_um"][room].max()) if room.any() else math.inf
        width_room = max(width_room, least)
    width = max(width_gm, width_room)
    finger = PAIR_FINGER_W_UM[kit.name]
    fingers = max(1, math.ceil(width / (UNITS_PER_SIDE * finger) - 1e-9))
    if fingers > PAIR_FINGERS_MAX:
        return Pair(finger, PAIR_FINGERS_MAX, pair_l)
    least = max(kit.limits["nmos"].min_width, least_finger_width(kit, len(PAIR_NETS)))
    return Pair(max(snap_up(width / (UNITS_PER_SIDE * fingers)), least), fingers, pair_l)


def _bank_grid(kit: Kit, tables: Tables, spec: Spec, design: Design, point: Point, common: float,
               amplitude_v: float, switch_w: np.ndarray, varactor_vdd: float | None = None) -> dict[str, np.ndarray]:
    """Frequency and Rp of every bank of the grid at one point, on axes (varactor count, MIM side, switch Q,
    code, vtune), and the frequency shift of the varactors' loss setting. varactor_vdd, where given,
    takes the varactor table at that supply instead of the point's."""
    sides = np.array(MIM_SIDES_UM)
    counts = np.array(VARACTOR_UNITS, dtype=float)[:, None, None, None, None]
    devices = Devices.at(tables, kit, point, design)
    coil = coil_at(design.spiral, kit, point)
    vtune = np.linspace(0.0, point.vdd, VTUNE_POINTS)
    supply = point.vdd if varactor_vdd is None else varactor_vdd
    pair_c, _ = pair_capacitance(devices.pair, design.pair.width_um, common)
    unit_c, unit_g = varactor_unit(devices, vtune, common, amplitude_v, supply)
    lossy_c, _ = varactor_unit(devices, vtune, common, amplitude_v, supply, loss_setting=True)
    mim = kit.extras["mim"]
    omega = 2 * math.pi * spec.band.centre_ghz * 1e9
    c_mim = np.array([mim.capacitance(side, side, point.metal) for side in sides])[:, None]
    c_node = coff_f_per_um(devices.switch, common) * switch_w + \
        np.array([mim.bottom_f(side, side, point.metal) for side in sides])[:, None]
    ron = devices.switch.ron_ohm_um(point.vdd) / switch_w
    y_mim = 1j * omega * c_mim
    y_off = 1j * omega * c_node + 1 / BIAS_OHM
    unit_on = 1 / (1 / y_mim + 1 / (y_off + 1 / ron))
    unit_off = 1 / (1 / y_mim + 1 / y_off)
    on = np.arange(1 << BITS, dtype=float)[:, None, None]         # binary weights: code k turns on k units
    bank = ((on * unit_on[None] + ((1 << BITS) - 1 - on) * unit_off[None]) / 2).transpose(1, 2, 0)[None, ..., None]
    base = coil.oxide_f + pair_c + kit_load(spec)
    cap = base + counts * unit_c / 2 + bank.imag / omega
    f = resonance(coil, cap)
    lossy = resonance(coil, cap + counts * (lossy_c - unit_c) / 2)
    g = coil_conductance(coil, f) + counts * unit_g / 2 + bank.real
    return {"f": f, "rp": 1 / g, "rfmode": np.max(np.abs(lossy - f) / f, axis=(3, 4))}


def search_banks(kit: Kit, tables: Tables, spec: Spec, design: Design, states: dict[str, tuple[float, float]],
                 doubt_pct: float) -> Banks:
    """Every bank of the grid at once, each point's varactors averaged over the swing given in states
    (point name -> ctap, amplitude): keep the banks that reach past both band edges with the margin,
    overlap adjacent codes at every point and push less than PUSHING_MAX_MHZ_V at the middle of the band,
    and take the one whose least Rp inside the band is closest to its greatest Rp anywhere."""
    band_low, band_high = spec.band.low_ghz * 1e9, spec.band.high_ghz * 1e9
    needed = (PREDICTION_ERROR_PCT[kit.name] + doubt_pct + BAND_MARGIN_PCT) / 100

    # switch width per unit for each on-state Q, Q = 1 / (omega Ron Cmim), at the slow, hot, low supply
    worst = gm_point(spec)
    ron_worst = Devices.at(tables, kit, worst, design).switch.ron_ohm_um(worst.vdd)
    omega = 2 * math.pi * spec.band.centre_ghz * 1e9
    c_mim = np.array([kit.extras["mim"].capacitance(side, side, worst.metal) for side in MIM_SIDES_UM])
    switch_w = np.array(SWITCH_Q)[None, :] * omega * ron_worst * c_mim[:, None]

    feasible = least = most = None
    blocked = None
    for point in points(spec):
        grid = _bank_grid(kit, tables, spec, design, point, *states[point.name], switch_w)
        f, rp = grid["f"], grid["rp"]
        margin = needed + grid["rfmode"]
        lows, highs = f.min(axis=4), f.max(axis=4)
        middle = (lows + highs) / 2
        # codes run from high frequency at code 0 to low at the top code
        step = middle[..., :-1] - middle[..., 1:]
        overlap = highs[..., 1:] - lows[..., :-1]
        ratio = np.where(step > 0, overlap / np.where(step > 0, step, 1.0), -np.inf).min(axis=3)
        ok = (lows.min(axis=3) <= band_low * (1 - margin)) & (highs.max(axis=3) >= band_high * (1 + margin)) \
            & (ratio >= OVERLAP_MIN)
        inside = (f >= band_low * (1 - margin)[..., None, None]) & (f <= band_high * (1 + margin)[..., None, None])
        feasible = ok if feasible is None else feasible & ok
        if blocked is None and not feasible.any():
            blocked = point.name
        rp_inside = np.where(inside, rp, np.inf).min(axis=(3, 4))
        least = rp_inside if least is None else np.minimum(least, rp_inside)
        most = rp.max(axis=(3, 4)) if most is None else np.maximum(most, rp.max(axis=(3, 4)))

    # PUSHING AT THE MIDDLE OF THE BAND, FROM THE VARACTORS' SUPPLY SENSE, WITH THE SWING AND CTAP OF THE
    # PROCESS'S FOUR POINTS AVERAGED
    centre = spec.band.centre_ghz * 1e9
    for process, metal in PROCESS_METAL.items():
        point = Point(process, metal, 27.0, spec.supply.nominal_v)
        running = [states[item.name] for item in points(spec) if item.process == process]
        common, amplitude_v = (float(np.mean(values)) for values in zip(*running))
        low, high = (_bank_grid(kit, tables, spec, design, point, common, amplitude_v, switch_w, vdd)["f"]
                     for vdd in (point.vdd - PUSHING_STEP_V, point.vdd + PUSHING_STEP_V))
        slope = np.abs(high - low) / (2 * PUSHING_STEP_V) / 1e6
        nearest = np.abs(low - centre).reshape(*low.shape[:3], -1).argmin(axis=3)
        pushing = np.take_along_axis(slope.reshape(*slope.shape[:3], -1), nearest[..., None], axis=3)[..., 0]
        feasible = feasible & (pushing <= PUSHING_MAX_MHZ_V)
        if blocked is None and not feasible.any():
            blocked = f"{point.name} (supply pushing)"

    if not feasible.any():
        raise BankError(blocked or "every point")
    # The amplitude row takes the least Rp inside the band and the stress rows the greatest anywhere, so
    # the bank that keeps them closest together leaves the widest window for the tail current.
    score = np.where(feasible, least / most, -np.inf)
    i, j, k = np.unravel_index(int(np.argmax(score)), score.shape)
    return Banks(VARACTOR_UNITS[i], float(MIM_SIDES_UM[j]), snap_up(float(switch_w[j, k])))


def size_design(kit: Kit, tables: Tables, spec: Spec, spiral: Spiral, itail_ma: float, pair_l: float,
                doubt_pct: float, rp_guess: float) -> Design:
    """Pair, tail and banks for one spiral, tail current and pair length, repeated until the swing the
    banks were chosen for settles."""
    tail = size_tail(kit, tables, spec, itail_ma)
    pair = size_pair(kit, tables, spec, itail_ma, rp_guess, tail, pair_l)
    design = Design(spiral, itail_ma, pair, tail, Banks(VARACTOR_UNITS[0], MIM_SIDES_UM[0], 1.0))
    states = {}
    for point in points(spec):
        devices = Devices.at(tables, kit, point, design)
        states[point.name] = amplitude(devices.pair, pair.width_um, itail_ma * 1e-3, rp_guess, point.vdd)[::-1]
    margin = (PREDICTION_ERROR_PCT[kit.name] + doubt_pct + BAND_MARGIN_PCT) / 100
    for _ in range(ITERATIONS):
        design = replace(design, banks=search_banks(kit, tables, spec, design, states, doubt_pct))
        hot = gm_point(spec)
        devices = Devices.at(tables, kit, hot, design)
        op = devices.pair.at_current(itail_ma * 1e-3 / 2 / design.pair.width_um)
        coil = coil_at(spiral, kit, hot)
        ac = frequency_grid(kit, design, devices, coil, hot, spec, op["vgs_v"], 0.0)
        run = frequency_grid(kit, design, devices, coil, hot, spec, *states[hot.name])
        lossy = frequency_grid(kit, design, devices, coil, hot, spec, *states[hot.name], varactor_loss=True)
        widened = margin + float(np.max(np.abs(lossy["f"] - run["f"]) / run["f"]))
        inside = (run["f"] >= spec.band.low_ghz * 1e9 * (1 - widened)) & \
            (run["f"] <= spec.band.high_ghz * 1e9 * (1 + widened))
        rp_start = 1 / (1 / ac["rp"] + ac["pair_g"])
        rp_new = float((rp_start[inside] if inside.any() else rp_start).min())
        resized = replace(design, pair=size_pair(kit, tables, spec, itail_ma, rp_new, tail, pair_l))
        moved = 0.0
        for point in points(spec):
            devices = Devices.at(tables, kit, point, resized)
            coil = coil_at(spiral, kit, point)
            vcm = devices.pair.at_current(itail_ma * 1e-3 / 2 / resized.pair.width_um)["vgs_v"]
            grid = frequency_grid(kit, resized, devices, coil, point, spec, vcm, 0.0)
            a, common = amplitude(devices.pair, resized.pair.width_um, itail_ma * 1e-3,
                                  float(np.median(grid["rp"])), point.vdd)
            moved = max(moved, abs(a - states[point.name][1]))
            states[point.name] = (common, a)
        settled = resized.pair == design.pair and moved < 0.02
        design = resized
        if settled:
            break
    return design


# SEARCH
@dataclass
class Result:
    kit: str
    spec: Spec
    evaluation: Evaluation
    tried: int
    seconds: float


def size(kit: Kit, tables: Tables, spec: Spec, base: Spiral) -> Result:
    """Spirals in order of their Rp; for each, tail currents from the least that the amplitude row asks
    for, upward. The first design that meets every row is taken; failing that, the design that meets
    every row but those in OPEN_ROWS and falls least short on them, once TRIES_AFTER_FALLBACK more
    spirals have been tried."""
    started = time.process_time()
    if spec.kit != kit.name:
        raise SizingError(f"the specification is for {spec.kit}, the kit is {kit.name}")
    points(spec)
    candidates = spiral_candidates(base, kit, spec)
    if not candidates:
        raise NoDesign(kit.name, [Row("area", area_um2(base) / 1e6, spec.area_max_mm2, "max", "any spiral",
                                      " mm2")], 0)
    best: dict[str, Row] = {}
    tried = 0
    top_ma = spec.current_max_ma - REFERENCE_MA

    # The best spiral alone, taken at the top of the band and 10% above, bounds the tank's Rp inside the
    # band from above, so the amplitude at the highest current the limit allows bounds every design's
    target_mv = spec.amplitude_min_mv * AMPLITUDE_MARGIN
    hot = gm_point(spec)
    rp_bound = candidates[0][0] * (spec.band.high_ghz / spec.band.centre_ghz) ** 2 * 1.1
    bound_mv = 0.0
    if top_ma >= CURRENT_STEP_MA:
        tail = size_tail(kit, tables, spec, top_ma)
        pair = size_pair(kit, tables, spec, top_ma, rp_bound, tail, kit.limits["nmos"].min_length)
        curve = tables.mos("pair", pair.l_um, hot.process, hot.temp_c)
        try:
            bound_mv = amplitude(curve, pair.width_um, top_ma * 1e-3, rp_bound, hot.vdd)[0] * 1e3
        except SizingError:
            bound_mv = math.inf         # a pair that can't carry the current bounds nothing
    if bound_mv < target_mv:
        point = f"{hot.name}, the best spiral alone at {max(top_ma, 0.0):g} mA"
        raise NoDesign(kit.name, [Row("amplitude", bound_mv, target_mv, "min", point, " mV")], 0)
    pair_l = kit.limits["nmos"].min_length
    fallback = None
    spirals_after = 0
    for rp_coil, spiral in candidates[:SPIRAL_TRIES]:
        if fallback is not None:
            if spirals_after >= TRIES_AFTER_FALLBACK:
                break
            spirals_after += 1
        doubt = inductance_doubt_pct(spiral, kit)
        rp_guess = 0.7 * rp_coil
        least_ma = spec.amplitude_min_mv * 1e-3 * AMPLITUDE_MARGIN * math.pi / (2 * rp_coil) * 1e3
        current = max(CURRENT_LEAST_MA, math.floor(least_ma / CURRENT_STEP_MA) * CURRENT_STEP_MA)
        current = min(current, math.floor(top_ma / CURRENT_STEP_MA + 1e-9) * CURRENT_STEP_MA)
        while CURRENT_STEP_MA - 1e-9 <= current <= top_ma + 1e-9 and tried < DESIGN_TRIES:
            tried += 1
            try:
                design = size_design(kit, tables, spec, spiral, round(current, 3), pair_l, doubt, rp_guess)
            except BankError as error:
                _keep_best(best, [Row("banks", 0.0, 1.0, "min", error.point, " (1 where some bank fits)")])
                break
            result = evaluate(kit, tables, spec, design, doubt)
            _keep_best(best, result.rows)
            if result.passed:
                return Result(kit.name, spec, result, tried, time.process_time() - started)
            if result.binding_passed and (fallback is None or _shortfall(result) < _shortfall(fallback)):
                fallback = result
            # only the amplitude and phase-noise rows improve with more current
            if not {item.name for item in result.failed} & {"amplitude", "phase_noise"}:
                break
            current += CURRENT_STEP_MA
    if fallback is not None:
        return Result(kit.name, spec, fallback, tried, time.process_time() - started)
    failures = [item for item in best.values() if not item.passed]
    raise NoDesign(kit.name, failures or list(best.values()), tried)


def _shortfall(evaluation: Evaluation) -> float:
    return sum(-item.slack for item in evaluation.unmet)


def _keep_best(best: dict[str, Row], rows: list[Row]) -> None:
    for item in rows:
        if item.name not in best or item.slack > best[item.name].slack:
            best[item.name] = item


# OUTPUT
def to_json(result: Result, kit: Kit) -> dict:
    evaluation = result.evaluation
    design = evaluation.design
    geometry = design.spiral.geometry
    mim = kit.extras["mim"]
    return {
        "generator": "kartank size (kartank/sizing.py)",
        "kit": result.kit,
        "seconds": result.seconds,
        "designs_tried": result.tried,
        "spiral": {"turns": geometry.turns, "outer_um": geometry.outer_um, "width_um": geometry.width_um,
                   "space_um": geometry.space_um, "crossover_span_um": design.spiral.crossover_span_um,
                   "lead_um": design.spiral.lead_um, "via_cuts": design.spiral.via_cuts,
                   "inductance_nh": coil_model.inductance(geometry) * 1e9,
                   "inductance_doubt_pct": evaluation.doubt_pct},
        "itail_ma": design.itail_ma,
        "iref_ma": REFERENCE_MA,
        "pair": asdict(design.pair) | {"width_um": design.pair.width_um},
        "tail": asdict(design.tail),
        "enable": dict(zip(("finger_w_um", "l_um", "fingers"), ENABLE[kit.name])),
        "banks": asdict(design.banks) | {
            "varactor_unit": asdict(tables_varactor.unit(kit)),
            "mim_ff": mim.capacitance(design.banks.mim_side_um, design.banks.mim_side_um, 0) * 1e15,
            "bias_ohm": BIAS_OHM,
        },
        "rows": [asdict(item) | {"passed": bool(item.passed), "open_allowed": item.name in OPEN_ROWS}
                 for item in evaluation.rows],
        "pushing_mhz_v": evaluation.pushing,
        "points": [_figures_json(figure) for figure in evaluation.figures],
    }


def _figures_json(figure: PointFigures) -> dict:
    values = asdict(figure)
    values["point"] = asdict(figure.point) | {"name": figure.point.name}
    return values


def _plain(value):
    """numpy scalars as Python numbers; nothing else is expected in the record."""
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} in the sizing record")


def write(result: Result, kit: Kit, folder: Path) -> Path:
    path = folder / result.kit / "sizing.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(to_json(result, kit), indent=1, default=_plain) + "\n")
    return path


# CORE PARAMETERS FOR THE LAYOUT
CORE_HEADER = ("# Written by `kartank size` (kartank/sizing.py) from the specification and the device tables.\n"
               "# Edit the specification and size again; the layout reads this file.\n")


def core_table(result: Result, kit: Kit) -> str:
    design = result.evaluation.design
    hot = next(figure for figure in result.evaluation.figures if figure.point == gm_point(result.spec))
    pair, tail = design.pair, design.tail
    finger_w, l_um, fingers = ENABLE[kit.name]
    return "\n".join([
        f"[{kit.name}]",
        f"rp_ohm = {hot.rp_start_ohm:.1f}            # differential, with the pair's gds, at {hot.point.name}",
        f"gm_rp_min = {GM_RP_MIN:g}",
        f"iref_ma = {REFERENCE_MA:g}",
        f"itail_ma = {design.itail_ma:g}",
        "",
        f"[{kit.name}.pair]",
        f"finger_w_um = {pair.finger_w_um:g}",
        f"l_um = {pair.l_um:g}",
        f"fingers = {pair.fingers}                 # per unit, four units a side",
        "",
        f"[{kit.name}.dummy]",
        "fingers = 1                 # per dummy",
        "",
        f"[{kit.name}.tail]",
        f"finger_w_um = {tail.finger_w_um:g}",
        f"l_um = {tail.l_um:g}",
        f"fingers = {tail.fingers}                 # per unit",
        f"ref_units = {tail.ref_units}",
        f"out_units = {tail.out_units}",
        "",
        f"[{kit.name}.enable]",
        f"finger_w_um = {finger_w:g}",
        f"l_um = {l_um:g}",
        f"fingers = {fingers}",
    ]) + "\n"


def core_file(results: list[tuple[Result, Kit]]) -> str:
    return CORE_HEADER + "\n" + "\n".join(core_table(result, kit) for result, kit in results)


# REPORT
def describe(result: Result, kit: Kit) -> str:
    design = result.evaluation.design
    geometry = design.spiral.geometry
    pair, tail, banks = design.pair, design.tail, design.banks
    unit = tables_varactor.unit(kit)
    mim = kit.extras["mim"]
    sense = "rises" if _tuning_rises(result) else "falls"
    lines = [
        f"spiral: {geometry.turns} turns, {geometry.outer_um:g} um outer, {geometry.width_um:g} um wide, "
        f"{geometry.space_um:g} um space, L {coil_model.inductance(geometry) * 1e9:.3f} nH "
        f"(segment summation differs by {2 * result.evaluation.doubt_pct:.2f}%)",
        f"tail current {design.itail_ma:g} mA, reference {REFERENCE_MA:g} mA, core current {design.current_ma:g} mA",
        f"pair: {UNITS_PER_SIDE} units a side of {pair.fingers} x {pair.finger_w_um:g} um, L {pair.l_um:g} um "
        f"({pair.width_um:g} um a side)",
        f"tail mirror: {tail.ref_units} reference and {tail.out_units} output units of {tail.fingers} x "
        f"{tail.finger_w_um:g} um, L {tail.l_um:g} um",
        f"varactors: {banks.varactors} units a side of {kit.devices[unit.role]} {unit.fingers} x "
        f"{unit.finger_w_um:g} um, L {unit.l_um:g} um; frequency {sense} with vtune",
        f"coarse bank: {banks.bits} bits of 1, 2 and 4 units a side, each a {banks.mim_side_um:g} um square "
        f"{kit.devices['mim']} ({mim.capacitance(banks.mim_side_um, banks.mim_side_um) * 1e15:.1f} fF) and a "
        f"{banks.switch_w_um:g} um {kit.devices['nmos']} switch, off node to ctap through {BIAS_OHM / 1e3:g} kohm",
        f"load {result.spec.load_ff:g} fF on each output; {result.tried} designs tried in "
        f"{result.seconds:.1f} s of CPU",
        "",
        "| point | reached (GHz) | margin below, above (%) | needed (%) | overlap | gm Rp | headroom (V) | "
        "amplitude (mV) | stress (V) | phase noise (dBc/Hz) | current (mA) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for figure in result.evaluation.figures:
        lines.append(
            f"| {figure.point.name} | {figure.band_low_ghz:.3f} to {figure.band_high_ghz:.3f} | "
            f"{figure.margin_low_pct:.2f}, {figure.margin_high_pct:.2f} | {figure.margin_needed_pct:.2f} | "
            f"{figure.overlap:.2f} | {figure.gm_rp:.2f} | {figure.headroom_v:.3f} | "
            f"{figure.amplitude_min_v * 1e3:.0f} to {figure.amplitude_max_v * 1e3:.0f} | {figure.stress_v:.2f} | "
            f"{figure.phase_noise_dbc:.1f} | {design.current_ma:g} |")
    lines += ["", "| row | worst | at | limit | |", "|---|---|---|---|---|"]
    for item in result.evaluation.rows:
        bound = ">=" if item.sense == "min" else "<="
        verdict = "met" if item.passed else "UNMET, allowed open" if item.name in OPEN_ROWS else "FAILED"
        lines.append(f"| {item.name} | {item.value:.4g}{item.unit} | {item.point} | "
                     f"{bound} {item.limit:.4g}{item.unit} | {verdict} |")
    return "\n".join(lines)


def _tuning_rises(result: Result) -> bool:
    figure = result.evaluation.figures[0]
    first = figure.codes[0]["f_ac_ghz"]
    return first[1] > first[0]


# ONE STATE
def running_state(kit: Kit, design: Design, devices: Devices, point: Point, spec: Spec, code: int,
                  vtune: float) -> dict[str, float]:
    """The running frequency, amplitude, ctap and Rp of one code and vtune, iterated as the point's are."""
    coil = coil_at(design.spiral, kit, point)
    width = design.pair.width_um
    common = devices.pair.at_current(design.itail_ma * 1e-3 / 2 / width)["vgs_v"]
    pair_a = design.itail_ma * 1e-3 - 2 * design.banks.units_on(code) * common / BIAS_OHM
    a = 0.0
    for _ in range(ITERATIONS + 1):
        grid = frequency_grid(kit, design, devices, coil, point, spec, common, a, vtune=[vtune])
        rp = float(grid["rp"][code, 0])
        new, common = amplitude(devices.pair, width, pair_a, rp, point.vdd)
        settled = abs(new - a) < 1e-3
        a = new
        if settled:
            break
    grid = frequency_grid(kit, design, devices, coil, point, spec, common, a, vtune=[vtune])
    return {"f_hz": float(grid["f"][code, 0]), "amplitude_v": a, "common_v": common,
            "rp_ohm": float(grid["rp"][code, 0])}


def load_design(path: Path, base: Spiral) -> Design:
    """The design a sizing record holds, its spiral drawn with the base spiral's settings."""
    try:
        record = json.loads(Path(path).read_text())
        coil = record["spiral"]
        spiral = spiral_from(base, Geometry(coil["turns"], coil["outer_um"], coil["width_um"], coil["space_um"]))
        return Design(spiral, record["itail_ma"],
                      Pair(**{key: record["pair"][key] for key in ("finger_w_um", "fingers", "l_um")}),
                      Mirror(**record["tail"]),
                      Banks(**{key: record["banks"][key]
                               for key in ("varactors", "mim_side_um", "switch_w_um", "bits")}))
    except OSError as error:
        raise SizingError(f"can't read sizing record {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise SizingError(f"sizing record {path} is garbled: {error!r}") from None
