from __future__ import annotations

import json
import math
import re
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
from kartank.params import BANK_KITS, UNITS_PER_SIDE, ParamsError
from kartank.spec import Spec
from kartank.spice import SpiceError, run
from kartank.spiral import Geometry, Spiral, SpiralError
from kartank.tables import BODY_BIAS_V, TEMPERATURES, TRICKLE_LENGTHS_UM, Curve, Tables, TableError, mos_devices
from kartank.wiring import Wiring

# ENGINE RULES
GM_RP_MIN = 3.0                 # differential tank resistance with the pair's gds, at the gm point
# The pair is sized for 6% more, a margin for the tables' gm against the operating-point check of
# `kartank bias`, which once read 4.6% less for narrow SKY130 fingers before the tables took the
# pair's own finger width.
GM_RP_SIZING = 1.06 * GM_RP_MIN
HEADROOM_MIN_V = 0.05           # vdd - Vgs(I/2) - I Rs - Vdsat(tail) at zero swing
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
# On SKY130 the bias resistors also tie the disabled tank to ground through every switch that is on, and
# the trickle must hold the tank up against them, so they are raised there.
BIAS_OHM_RAISED = {"sky130": 400e3}
SWITCH_FINGER_UM = 5.0          # coarse switch fingers as wide as the switch table's reference device
BIAS_FIT_UM = (20.0, 80.0)      # body lengths at which the bias resistor's model is read for its straight line
VARACTOR_UNITS = tuple(range(4, 301, 4))
MIM_SIDES_UM = tuple(np.round(np.arange(4.0, 30.01, 0.5), 2))
SWITCH_Q = (15.0, 30.0, 60.0)   # on-state Q of a coarse unit at its worst point
VTUNE_POINTS = 9
PHASES = 32

# TROUGH LIFT
LIFT_KITS = ("sky130",)         # pair's sources on a poly resistor, and a trickle into ctap while en is low
RS_STEP_UM = 0.01
RS_SEGMENTS_MAX = 8
LIFT_TRIES = 4                  # resizings of Rs for one spiral and current
LIFT_TOLERANCE_V = 0.005        # stress below its target that counts as the least lift
TRICKLE_FINGERS_MAX = 8
DISABLED_LEVEL_MIN_V = 0.25     # the disabled tank's rest, with every coarse unit on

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
TRIES_AFTER_FALLBACK = 3        # spirals tried once a design meets every binding row
DESIGN_TRIES = 400
ITERATIONS = 4

# Rows of the locked limits and the configurations that the engine can't predict; signoff judges them.
LEFT_TO_SIGNOFF = {
    "resonance_agreement": "the extracted core's ac resonance against the engine's",
    "noise_crosscheck": ".noise of the static tank against the tank model",
    "mismatch_startup": "start-up over the mismatch samples",
    "mismatch_amplitude": "amplitude over the mismatch samples",
    "startup": "the start-up transient (the engine holds gm Rp and the headroom)",
    "tuning_sense": "vtune steps against the stated sense",
    "oxide_stress_startup": "stress at the enable edges (the engine predicts them where the design holds the "
                            "disabled tank up)",
    "jitter": "period jitter (stretch)",
}


def left_to_signoff(design: "Design") -> dict[str, str]:
    """The rows of LEFT_TO_SIGNOFF less those the engine predicts for this design."""
    predicted = {"oxide_stress_startup"} if design.trickle else set()
    return {name: about for name, about in LEFT_TO_SIGNOFF.items() if name not in predicted}


class SizingError(ParamsError):
    """A specification, table or file the engine can't use."""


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
KINDS = ("binding", "own", "stretch")


@dataclass(frozen=True)
class Row:
    name: str
    value: float
    limit: float
    sense: str              # "min": value must be at least limit; "max": at most
    point: str
    unit: str = ""
    kind: str = "binding"   # binding (the specification's rows and the rules behind them), own or stretch
    about: str = ""         # what the limit is made of, where it is more than the specification's figure

    @property
    def passed(self) -> bool:
        return self.value >= self.limit if self.sense == "min" else self.value <= self.limit

    @property
    def slack(self) -> float:
        return self.value - self.limit if self.sense == "min" else self.limit - self.value

    @property
    def shortfall(self) -> float:
        """How far the value falls short of the limit, as a share of the limit (of one unit where the
        limit is zero); zero where the row is met, and infinite for a figure without bound, such as the
        phase noise of a tank that does not oscillate."""
        return max(-self.slack, 0.0) / (abs(self.limit) or 1.0)

    def describe(self) -> str:
        bound = "at least" if self.sense == "min" else "at most"
        about = f" ({self.about})" if self.about else ""
        tag = f" ({self.kind})" if self.kind != "binding" else ""
        return (f"{self.name}: {self.value:.4g}{self.unit} at {self.point}, "
                f"{bound} {self.limit:.4g}{self.unit}{about}{tag}")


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


def row(name: str, values: dict[str, float], limit: float, sense: str, unit: str = "", kind: str = "binding",
        about: str = "") -> Row:
    point, value = worst(values, sense)
    return Row(name, value, limit, sense, point, unit, kind, about)


def headroom_v(vdd: float, vgs, lift_v: float, tail_vdsat: float):
    """The tail's room at zero swing, vdd - Vgs(I/2) - I Rs - Vdsat(tail), which the headroom rule holds at
    HEADROOM_MIN_V or more."""
    return vdd - np.asarray(vgs) - lift_v - tail_vdsat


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
    bias_ohm: float = BIAS_OHM      # floating node of one unit to ctap

    def units_on(self, code: int) -> int:
        return sum(1 << bit for bit in range(self.bits) if code >> bit & 1)

    @property
    def codes(self) -> int:
        return 1 << self.bits

    @property
    def units(self) -> int:
        return self.codes - 1


@dataclass(frozen=True)
class SourceResistor:
    l_um: float             # body length of one segment of the kit's fixed-width poly resistor
    segments: int           # in parallel


@dataclass(frozen=True)
class Trickle:
    finger_w_um: float
    l_um: float
    fingers: int

    @property
    def width_um(self) -> float:
        return self.fingers * self.finger_w_um


@dataclass(frozen=True)
class Design:
    spiral: Spiral
    itail_ma: float
    pair: Pair
    tail: Mirror
    banks: Banks
    source: SourceResistor | None = None    # the pair's sources on vss through it (SKY130)
    trickle: Trickle | None = None          # feeds ctap while en is low (SKY130)
    wiring: Wiring | None = None            # the tank nets' wiring, from the last layout's extraction

    @property
    def current_ma(self) -> float:
        return round(self.itail_ma + REFERENCE_MA, 9)


# KIT DATA AT ONE POINT
@dataclass
class Devices:
    """Everything the engine reads from the tables at one point."""

    pair: Curve
    tail: Curve
    varactor: object
    switch: object
    trickle: Curve | None = None
    body: "Body | None" = None

    @classmethod
    def at(cls, tables: Tables, kit: Kit, point: Point, design: "Design") -> "Devices":
        trickle = design.trickle
        pair = tables.pair(design.pair.l_um, point.process, point.temp_c, design.pair.finger_w_um)
        body = None
        if design.source is not None:
            plain = tables.mos("pair", design.pair.l_um, point.process, point.temp_c)
            biased = tables.mos("pair_body", design.pair.l_um, point.process, point.temp_c)
            body = Body(plain, biased, BODY_BIAS_V[kit.name])
        return cls(pair,
                   tables.mos("tail", design.tail.l_um, point.process, point.temp_c),
                   tables.varactor(point.process, point.temp_c),
                   tables.switch(point.process, point.temp_c),
                   tables.mos("trickle", trickle.l_um, point.process, point.temp_c) if trickle else None,
                   body)


def bias_ohm(kit: Kit) -> float:
    return BIAS_OHM_RAISED.get(kit.name, BIAS_OHM)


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


def spiral_candidates(base: Spiral, kit: Kit, spec: Spec, area_limit: bool = True) -> list[tuple[float, Spiral]]:
    """Every grid spiral inside the area limit (unless area_limit is off) that leaves capacitance for the
    banks, with its Rp at the high temperature and the high metal corner, largest first."""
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
                    if area_limit and area_um2(candidate) > spec.area_max_mm2 * 1e6:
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


# TROUGH LIFT
def source_ohm(kit: Kit, source: SourceResistor | None, point: Point) -> float:
    """The common-source resistor at the point's resistor corner and temperature, as signoff loads it:
    high at ss, low at ff, which the metal corner follows; zero where the pair sits on vss."""
    if source is None:
        return 0.0
    return kit.extras["poly_resistor"].resistance(source.l_um, source.segments, point.metal, point.process,
                                                  point.temp_c)


def source_volts(kit: Kit, design: Design, point: Point, pair_a: float | None = None) -> float:
    """Mean voltage of the pair's joined sources: the pair's whole current through Rs."""
    current = design.itail_ma * 1e-3 if pair_a is None else pair_a
    return current * source_ohm(kit, design.source, point)


def operating_common(kit: Kit, design: Design, devices: "Devices", point: Point, pair_a: float | None = None) -> float:
    """ctap at the en-high operating point, at zero swing: the pair's Vgs at half its current, raised by the
    body effect of its sources on Rs, and I Rs."""
    current = design.itail_ma * 1e-3 if pair_a is None else pair_a
    source_v = source_volts(kit, design, point, current)
    vgs = devices.pair.at_current(current / 2 / design.pair.width_um)["vgs_v"]
    return vgs + (float(devices.body(source_v)) if devices.body is not None else 0.0) + source_v


def weak_current(curve: Curve, vgs) -> np.ndarray:
    """Diode-connected current per um, below the table's first row extended along the table's own
    subthreshold slope, for the pair's leakage in the disabled state."""
    vgs = np.asarray(vgs, dtype=float)
    slope = (curve.log_id[1] - curve.log_id[0]) / (curve.vgs[1] - curve.vgs[0])
    below = curve.log_id[0] + slope * (vgs - curve.vgs[0])
    inside = np.interp(vgs, curve.vgs, curve.log_id)
    return np.exp(np.where(vgs < curve.vgs[0], below, inside))


SURFACE_POTENTIAL_V = 0.8       # 2 phi_F of the square-root law that carries the body effect between biases
BODY_CURRENT_A_PER_UM = 1e-6    # where the body-biased table is read against the plain one


class Body:
    """The pair's threshold rise with its source above its body, k (sqrt(2 phi_F + Vsb) - sqrt(2 phi_F)),
    with k from the tables' copy of the pair at the body bias they hold."""

    def __init__(self, plain: Curve, biased: Curve, bias_v: float):
        rise = (biased.at_current(BODY_CURRENT_A_PER_UM)["vgs_v"]
                - plain.at_current(BODY_CURRENT_A_PER_UM)["vgs_v"])
        self.k = rise / (math.sqrt(SURFACE_POTENTIAL_V + bias_v) - math.sqrt(SURFACE_POTENTIAL_V))

    def __call__(self, source_v):
        vsb = np.maximum(np.asarray(source_v, dtype=float), -0.5 * SURFACE_POTENTIAL_V)
        return self.k * (np.sqrt(SURFACE_POTENTIAL_V + vsb) - math.sqrt(SURFACE_POTENTIAL_V))


SOURCE_STEPS = 12               # safeguarded Newton steps of the source voltage at each phase
SOURCE_WARM_STEPS = 2           # the same from the last bisection step's sources
LIFTED_BISECTIONS = 18          # of ctap, to 11 uV
LIFTED_STEP_V = 0.02            # amplitude nodes of the describing function over Rs


class Lifted:
    """The pair over a common-source resistor at given ctap voltages and amplitudes (one each per state).
    The tank's common-mode capacitance holds ctap steady at twice the frequency, so at each phase the
    joined sources sit where Rs carries the pair's whole current at that instant: the source is near its
    highest at the trough, which a mean source voltage misses. The body, where given, raises the threshold
    with the source."""

    def __init__(self, curve: Curve, width_um: float, rs_ohm: float, amplitudes, body: Body | None = None):
        self.curve, self.width_um, self.rs_ohm, self.body = curve, width_um, rs_ohm, body
        self.a = np.asarray(amplitudes, dtype=float).reshape(-1)
        self.theta = half_phases()
        self.swing = self.a[:, None] / 2 * np.cos(self.theta)[None, :]

    def sides(self, common: np.ndarray, source: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        level = common[:, None] - source
        rise = self.body(source) if self.body else 0.0
        first = pair_current(self.curve, self.width_um, level - self.swing - rise, level + self.swing)  # gate on outn
        return first, pair_current(self.curve, self.width_um, level + self.swing - rise, level - self.swing)

    def sources(self, common: np.ndarray, source: np.ndarray, steps: int = SOURCE_STEPS) -> np.ndarray:
        """Newton steps on source - Rs I(source), which rises with the source, from a starting guess and
        kept inside a bracket that each step narrows; a step that leaves the bracket falls back to its
        middle."""
        rs = self.rs_ohm
        low = np.zeros(self.swing.shape)
        high = np.broadcast_to((common + self.a)[:, None], self.swing.shape).copy()
        source = np.minimum(source, high)
        for _ in range(steps):
            first, second = self.sides(common, source)
            up_first, up_second = self.sides(common, source + 1e-4)
            excess = source - rs * (first + second)
            low, high = np.where(excess < 0, source, low), np.where(excess < 0, high, source)
            slope = 1 - rs * (up_first + up_second - first - second) / 1e-4
            step = source - excess / slope
            source = np.where((step > low) & (step < high), step, (low + high) / 2)
        return source

    def currents(self, common: np.ndarray, source: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        """The pair's mean current and its differential current at the fundamental, in phase with the swing."""
        first, second = self.sides(common, source)
        return np.mean(source, axis=1) / self.rs_ohm, np.mean((second - first) * np.cos(self.theta), axis=1)


def lifted_modes(curve: Curve, width_um: float, pair_a: float, rs_ohm: float, amplitudes,
                 body: Body | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Running ctap and the fundamental current at each amplitude over a common-source resistor: ctap is
    where the mean of the pair's current, with the sources following it through the cycle, is pair_a."""
    lifted = Lifted(curve, width_um, rs_ohm, amplitudes, body)
    count = len(lifted.a)
    guess = np.full(lifted.swing.shape, rs_ohm * pair_a)
    low, high = np.zeros(count), np.full(count, COMMON_MAX_V)
    if np.any(np.mean(lifted.sources(high, guess), axis=1) / rs_ohm < pair_a):
        raise SizingError(f"the pair can't carry {pair_a * 1e3:.3g} mA over {rs_ohm:.4g} ohm below "
                          f"{COMMON_MAX_V:g} V ({curve.label})")
    source = lifted.sources(np.full(count, 1.0), guess)
    for _ in range(LIFTED_BISECTIONS):
        middle = (low + high) / 2
        source = lifted.sources(middle, source, SOURCE_WARM_STEPS)
        above = np.mean(source, axis=1) / rs_ohm >= pair_a
        low, high = np.where(above, low, middle), np.where(above, middle, high)
    common = (low + high) / 2
    return common, lifted.currents(common, lifted.sources(common, source))[1]


def resistor_for(kit: Kit, ohm: float, point: Point) -> SourceResistor:
    """The fewest parallel segments, each at least the kit's least length, that give at least `ohm` at the
    point, with the length rounded up to RS_STEP_UM. A segment is linear in its length."""
    resistor = kit.extras["poly_resistor"]
    least = kit.limits["poly_resistor"].min_length
    one = resistor.resistance(1.0, 1, point.metal, point.process, point.temp_c)
    per_um = resistor.resistance(2.0, 1, point.metal, point.process, point.temp_c) - one
    for segments in range(1, RS_SEGMENTS_MAX + 1):
        length = (ohm * segments - (one - per_um)) / per_um
        if length >= least - 1e-9:
            return SourceResistor(round(math.ceil(length / RS_STEP_UM - 1e-6) * RS_STEP_UM, 4), segments)
    return SourceResistor(least, RS_SEGMENTS_MAX)


# PAIR
def pair_current(curve: Curve, width_um: float, vgs: np.ndarray, vds: np.ndarray) -> np.ndarray:
    """Large-signal drain current from the diode-connected table: saturation with the table's gds about
    Vds = Vgs, and below Vdsat the square-law triode fall to zero at Vds = 0. Below zero the drain acts as
    the source, so a node pulled under ground draws current back and clamps the trough."""
    vgs, vds = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
    reverse = vds < 0
    forward = ~reverse
    current = np.empty(vgs.shape)
    current[forward] = _forward_current(curve, width_um, vgs[forward], vds[forward])
    if reverse.any():
        current[reverse] = -_forward_current(curve, width_um, vgs[reverse] - vds[reverse], -vds[reverse])
    return current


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


def fundamental_current(curve: Curve, width_um: float, common, amplitude_v, theta: np.ndarray) -> np.ndarray:
    """The pair's differential current at the fundamental, in phase with the swing, at each ctap and
    amplitude, averaged over the phases theta."""
    level = np.asarray(common, dtype=float)[..., None]
    swing = np.asarray(amplitude_v, dtype=float)[..., None] / 2 * np.cos(theta)
    first = pair_current(curve, width_um, level - swing, level + swing)       # gate on outn, drain on outp
    second = pair_current(curve, width_um, level + swing, level - swing)
    return np.mean((second - first) * np.cos(theta), axis=-1)


def fundamental(curve: Curve, width_um: float, pair_a: float, amplitude_v: float, vdd: float) -> tuple[float, float]:
    """The pair's differential current at the fundamental, in phase with the swing, and ctap."""
    common = running_common_mode(curve, width_um, pair_a, amplitude_v, vdd)
    return float(fundamental_current(curve, width_um, common, amplitude_v, phases())), common


# DESCRIBING FUNCTION
SMALL_SWING_V = 1e-3
SWING_RANGE = 4.0               # largest amplitude solved, in vdd, as the direct solve brackets it
SWING_MAX_V = 8.0               # largest amplitude of the table, past SWING_RANGE at every supply of both kits
SWING_STEP_V = 0.01
COMMON_MAX_V = 3.0              # top of the ctap bisection, past vdd + 1 V at every supply of both kits
BISECTIONS = 30
SWING_CHUNK = 200


def direct_amplitude(curve: Curve, width_um: float, pair_a: float, rp_ohm: float,
                     vdd: float) -> tuple[float, float]:
    """Differential peak amplitude where the tank's loss takes the pair's fundamental current, and the
    running ctap voltage, by a root search on the describing function itself; zero with the op ctap
    where the loop gain is below one. The engine reads the tabulated form, and this one checks it."""
    def balance(a: float) -> float:
        return rp_ohm * fundamental(curve, width_um, pair_a, a, vdd)[0] - a

    if balance(SMALL_SWING_V) <= 0:
        return 0.0, running_common_mode(curve, width_um, pair_a, 0.0, vdd)
    a = brentq(balance, SMALL_SWING_V, SWING_RANGE * vdd, xtol=1e-4)
    return a, fundamental(curve, width_um, pair_a, a, vdd)[1]


# DESCRIBING FUNCTION, TABULATED
def half_phases() -> np.ndarray:
    """The first half of phases(): the second half repeats its cosines, so averages over a cycle of a
    function of the cosine alone take half the work."""
    return phases()[:PHASES // 2]


def common_modes(curve: Curve, width_um: float, pair_a: float, amplitudes: np.ndarray) -> np.ndarray:
    """running_common_mode at every amplitude at once, by bisection between 0 and COMMON_MAX_V."""
    swing = np.asarray(amplitudes, dtype=float)[:, None] / 2 * np.cos(half_phases())[None, :]

    def excess(common: np.ndarray) -> np.ndarray:
        level = common[:, None]
        return np.mean(pair_current(curve, width_um, level - swing, level + swing), axis=1) - pair_a / 2

    low, high = np.zeros(len(swing)), np.full(len(swing), COMMON_MAX_V)
    if np.any(excess(high) < 0):
        raise SizingError(f"the pair can't carry {pair_a * 1e3:.3g} mA below {COMMON_MAX_V:g} V ({curve.label})")
    floor = excess(low) >= 0
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        above = excess(middle) >= 0
        low, high = np.where(above, low, middle), np.where(above, middle, high)
    return np.where(floor, 0.0, (low + high) / 2)


class Describing:
    """The pair's fundamental current and running ctap against the differential amplitude, at nodes
    SWING_STEP_V apart (LIFTED_STEP_V over a common-source resistor) from SMALL_SWING_V to SWING_MAX_V,
    for one pair width, current and Rs on one corner's curve. The supply only bounds a lookup, as it
    bounds the direct solve. The amplitude at a given Rp lies between the first two nodes where the
    tank's loss overtakes the fundamental, interpolated linearly. The nodes are solved SWING_CHUNK at a
    time, as far as the lookups reach."""

    def __init__(self, curve: Curve, width_um: float, pair_a: float, rs_ohm: float = 0.0,
                 body: "Body | None" = None):
        self.curve, self.width_um, self.pair_a = curve, width_um, pair_a
        self.rs_ohm, self.body = rs_ohm, body
        self.label = f"{curve.label}, {width_um:g} um, {pair_a * 1e3:.4g} mA"
        if rs_ohm:
            self.label += f", Rs {rs_ohm:.4g} ohm"
        step = LIFTED_STEP_V if rs_ohm else SWING_STEP_V
        self.nodes = np.append(np.arange(SMALL_SWING_V, SWING_MAX_V, step), SWING_MAX_V)
        self.rest = float(self._solve(np.zeros(1))[0][0])
        self.amplitudes = self.common = self.current = np.zeros(0)
        self._grow()

    def _solve(self, nodes: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        """ctap and the fundamental current at each amplitude: over vss, or over Rs by lifted_modes."""
        if self.rs_ohm:
            return lifted_modes(self.curve, self.width_um, self.pair_a, self.rs_ohm, nodes, self.body)
        common = common_modes(self.curve, self.width_um, self.pair_a, nodes)
        return common, fundamental_current(self.curve, self.width_um, common, nodes, half_phases())

    def reach(self, amplitude_v: float) -> None:
        """Solve the nodes up to an amplitude, or to the table's end."""
        while self.amplitudes[-1] < amplitude_v and len(self.amplitudes) < len(self.nodes):
            self._grow()

    def _grow(self) -> None:
        nodes = self.nodes[len(self.amplitudes):len(self.amplitudes) + SWING_CHUNK]
        common, current = self._solve(nodes)
        self.amplitudes = np.append(self.amplitudes, nodes)
        self.common = np.append(self.common, common)
        self.current = np.append(self.current, current)

    def __call__(self, rp_ohm, vdd: float) -> tuple[np.ndarray, np.ndarray]:
        """Amplitude and running ctap at each Rp; zero amplitude and the resting ctap below the start.
        An amplitude past SWING_RANGE vdd, or a ctap above vdd + 1 V, is refused, never extrapolated."""
        rp = np.asarray(rp_ohm, dtype=float)
        flat = rp.reshape(-1)
        bad = ~(np.isfinite(flat) & (flat > 0))
        if bad.any():
            raise SizingError(f"Rp {flat[bad][0]!r} ohm is not a positive number")
        if self.rest > vdd + 1.0:
            raise SizingError(f"the pair can't carry its current below {vdd + 1.0:g} V ({self.label})")
        while True:
            balance = flat[:, None] * self.current[None, :] - self.amplitudes[None, :]
            falls = balance <= 0
            if falls.any(axis=1).all() or len(self.amplitudes) == len(self.nodes):
                break
            self._grow()
        k = np.argmax(falls, axis=1)
        started = k > 0
        j = np.maximum(k - 1, 0)
        rows = np.arange(len(flat))
        upper, lower = balance[rows, j], balance[rows, k]
        share = np.where(started, upper / np.where(started, upper - lower, 1.0), 0.0)
        a = np.where(started, self.amplitudes[j] + share * (self.amplitudes[k] - self.amplitudes[j]), 0.0)
        beyond = ~falls.any(axis=1) | (a > SWING_RANGE * vdd)
        if beyond.any():
            raise SizingError(f"Rp {flat[beyond].max():.4g} ohm swings the pair past {SWING_RANGE:g} vdd "
                              f"({SWING_RANGE * vdd:g} V), the end of the solved range ({self.label})")
        common = np.where(started, np.interp(a, self.amplitudes, self.common), self.rest)
        return a.reshape(rp.shape), common.reshape(rp.shape)


def describing(curve: Curve, width_um: float, pair_a: float, rs_ohm: float = 0.0,
               body: "Body | None" = None) -> Describing:
    """The table of one pair width, current and common-source resistor on one corner's curve, made once and
    kept on the curve."""
    kept = curve.__dict__.setdefault("describing", {})
    key = (float(width_um), float(pair_a), float(rs_ohm))
    if key not in kept:
        kept[key] = Describing(curve, width_um, pair_a, rs_ohm, body)
    return kept[key]


def amplitude(curve: Curve, width_um: float, pair_a: float, rp_ohm: float, vdd: float, rs_ohm: float = 0.0,
              body: "Body | None" = None) -> tuple[float, float]:
    """Differential peak amplitude and running ctap at one Rp, from the tabulated describing function."""
    a, common = describing(curve, width_um, pair_a, rs_ohm, body)(rp_ohm, vdd)
    return float(a), float(common)


RP_SAMPLES = 7


class AmplitudeCurve:
    """Amplitude and running ctap against the tank's Rp at one point, taken from the describing function
    at RP_SAMPLES values spaced evenly in log Rp and interpolated between them."""

    def __init__(self, curve: Curve, width_um: float, pair_a: float, vdd: float, rp_low: float, rp_high: float,
                 rs_ohm: float = 0.0, body: "Body | None" = None):
        self.rp = np.geomspace(rp_low, rp_high, RP_SAMPLES)
        self.amplitude, self.common = describing(curve, width_um, pair_a, rs_ohm, body)(self.rp, vdd)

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
    vt = np.asarray(vtune, dtype=float)
    kept = table.__dict__.setdefault("averaged", {})
    key = (vt.tobytes(), float(common), float(amplitude_v), float(vdd), bool(loss_setting))
    if key not in kept:
        kept[key] = _varactor_unit(table, vt, common, amplitude_v, vdd, loss_setting)
    return kept[key]


def _varactor_unit(table, vtune: np.ndarray, common: float, amplitude_v: float, vdd: float,
                   loss_setting: bool) -> tuple[np.ndarray, np.ndarray]:
    theta = phases()
    low, high = table.grid[1][0], table.grid[1][-1]
    node = np.clip(common + amplitude_v / 2 * np.cos(theta), low, high)
    vdd_arg = vdd if table.has_vdd else None
    vt = np.asarray(vtune, dtype=float)[:, None]
    c_loss = table.capacitance_loss(vt, node[None, :], vdd_arg)
    c = c_loss if loss_setting else table.capacitance(vt, node[None, :], vdd_arg)
    r = table.resistance(vt, node[None, :], vdd_arg)
    omega = 2 * np.pi * table.frequency_hz
    g = (omega * c_loss) ** 2 * r / (1 + (omega * c_loss * r) ** 2)
    weight_c = 2 * np.sin(theta) ** 2 / PHASES
    weight_g = 2 * np.cos(theta) ** 2 / PHASES
    averaged = c @ weight_c, g @ weight_g
    for values in averaged:
        values.flags.writeable = False
    return averaged


def wiring_unit(wiring: Wiring | None, mim_side_um, switch_w_um, bits: int = BITS):
    """Wiring beside one coarse unit's MIM and on its floating node, nothing before a layout exists."""
    if wiring is None:
        return 0.0, 0.0
    return wiring.plate_f(mim_side_um), wiring.node_f(switch_w_um, bits)


def wiring_tank(wiring: Wiring | None, varactors) -> float:
    return wiring.differential_f(varactors) if wiring is not None else 0.0


def coarse_unit(kit: Kit, devices: Devices, banks: Banks, point: Point, common: float,
                f_hz: float, wiring: Wiring | None = None) -> tuple[complex, complex, float]:
    """Admittance of one coarse unit on and off, with its share of the extracted wiring, and the share of
    the tank swing on its floating node when off."""
    mim = kit.extras["mim"]
    omega = 2 * math.pi * f_hz
    plate, node = wiring_unit(wiring, banks.mim_side_um, banks.switch_w_um, banks.bits)
    c_mim = mim.capacitance(banks.mim_side_um, banks.mim_side_um, point.metal) + plate
    c_node = coff_f_per_um(devices.switch, common) * banks.switch_w_um + \
        mim.bottom_f(banks.mim_side_um, banks.mim_side_um, point.metal) + node
    ron = devices.switch.ron_ohm_um(point.vdd) / banks.switch_w_um
    y_mim = 1j * omega * c_mim
    y_off = 1j * omega * c_node + 1 / banks.bias_ohm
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


# DISABLED TANK AND ENABLE EDGES
EDGE_STEP_S = 20e-12
RISE_WINDOW_S = 60e-9
FALL_WINDOW_S = 30e-9
EDGE_GRID_V = 0.005             # node and common-mode steps of the edge tables
EDGE_AMPLITUDES = 80


@dataclass(frozen=True)
class Edges:
    """The disabled tank and both en edges at one point, with vtune at vdd on the code with every unit on."""

    level_v: float          # rest with en low
    gap_low_v: float        # least ctap after en rises, before the tail takes over
    run_low_v: float        # running trough of the same state
    fall_low_v: float       # lowest tank node after en falls
    vdd: float

    @property
    def rise_stress_v(self) -> float:
        return self.vdd - min(self.gap_low_v, self.run_low_v)

    @property
    def fall_stress_v(self) -> float:
        return self.vdd - self.fall_low_v


def trickle_line(devices: Devices, trickle: Trickle, vdd: float) -> tuple[float, float]:
    """The trickle's drain current into ctap with en low at a tank level of zero, and its fall per volt of
    level: its table row at Vsg = vdd and that row's output conductance."""
    row = devices.trickle.at_vgs(vdd)
    return trickle.width_um * row["id_a_per_um"], trickle.width_um * row["gds_s_per_um"]


def leakage_map(kit: Kit, design: Design, devices: Devices, point: Point) -> tuple[np.ndarray, np.ndarray]:
    """ctap against the pair's whole current with both gates and drains on ctap, the sources on Rs."""
    rs = source_ohm(kit, design.source, point)
    vgs = np.arange(-0.2, point.vdd + EDGE_GRID_V, EDGE_GRID_V)
    current = 2 * design.pair.width_um * weak_current(devices.pair, vgs)
    return vgs + rs * current, current


def disabled_level(kit: Kit, design: Design, devices: Devices, point: Point) -> float:
    """The tank's rest with en low and every coarse unit on: the trickle against the pair's leakage and the
    bias resistors through the on switches."""
    if design.trickle is None:
        return 0.0
    banks = design.banks
    bias = 2 * banks.units / banks.bias_ohm
    ctap, leak = leakage_map(kit, design, devices, point)
    start, fall = trickle_line(devices, design.trickle, point.vdd)

    def excess(v: float) -> float:
        return max(start - fall * v, 0.0) - float(np.interp(v, ctap, leak)) - bias * v

    if excess(point.vdd) >= 0:
        return point.vdd
    return brentq(excess, 0.0, point.vdd, xtol=1e-5)


def common_capacitance(kit: Kit, design: Design, devices: Devices, coil: Coil, point: Point, spec: Spec,
                       vtune: float) -> tuple[np.ndarray, np.ndarray]:
    """Capacitance from ctap and both tank nodes together to ground against ctap, at zero swing with every
    coarse unit on: each node's varactors, load, pair (less its cross-coupled cgd), bank and oxide share,
    and the tail's drain."""
    banks = design.banks
    levels = np.arange(0.0, point.vdd + EDGE_GRID_V, 4 * EDGE_GRID_V)
    mim = kit.extras["mim"]
    c_mim = mim.capacitance(banks.mim_side_um, banks.mim_side_um, point.metal)
    wiring = design.wiring
    wired = (wiring.tank_ff + wiring.varactor_ff * banks.varactors) * 1e-15 \
        + banks.units * wiring.plate_f(banks.mim_side_um) if wiring is not None else 0.0
    total = []
    for level in levels:
        unit_c, _ = varactor_unit(devices, np.array([vtune]), float(level), 0.0, point.vdd)
        values = devices.pair.at_vgs(min(max(level, devices.pair.vgs[0]), devices.pair.vgs[-1]))
        pair = design.pair.width_um * (values["cgg_f_per_um"] - values["cgd_f_per_um"] + values["cdb_f_per_um"])
        node = banks.varactors * float(unit_c[0]) + spec.load_ff * 1e-15 + pair + banks.units * c_mim \
            + 2 * coil.oxide_f + wired
        total.append(2 * node)
    tail = devices.tail.at_vgs(devices.tail.vgs[-1])
    drain = design.tail.out_width_um * tail["cdb_f_per_um"]
    return levels, np.array(total) + drain


def _gate(devices: Devices, vsg: float) -> dict[str, float]:
    """The tail table's row at a source-to-gate voltage, held at the table's first row below it."""
    return devices.tail.at_vgs(min(max(vsg, devices.tail.vgs[0]), devices.tail.vgs[-1]))


def rising_edge(kit: Kit, design: Design, devices: Devices, point: Point, levels: np.ndarray,
                c_common: np.ndarray, level: float) -> float:
    """Least ctap after en rises, with no swing yet: the trickle stops, the reference current pulls the
    mirror gate down from vdd until the tail conducts, and the falling gate couples into ctap through the
    tail's gate-to-drain capacitance while the pair's leakage and the bias resistors drain the tank."""
    tail, trickle = design.tail, design.trickle
    ref_w, out_w = tail.ref_units * tail.fingers * tail.finger_w_um, tail.out_width_um
    iref = design.itail_ma * 1e-3 * tail.ref_units / tail.out_units
    bias = 2 * design.banks.units / design.banks.bias_ohm
    ctap, leak = leakage_map(kit, design, devices, point)
    off = devices.trickle.at_vgs(point.vdd)
    v = level + trickle.width_um * off["cgd_f_per_um"] * point.vdd / float(np.interp(level, levels, c_common))
    # the tail's table down to zero Vsg, held at its first row's capacitances below it
    gate = np.arange(0.0, point.vdd + EDGE_GRID_V, EDGE_GRID_V)
    held = np.clip(gate, devices.tail.vgs[0], devices.tail.vgs[-1])
    current = weak_current(devices.tail, gate)
    cgg = np.interp(held, devices.tail.vgs, devices.tail.columns["cgg_f_per_um"])
    cgd = np.interp(held, devices.tail.vgs, devices.tail.columns["cgd_f_per_um"])
    vsg, lowest = 0.0, v
    for _ in range(int(RISE_WINDOW_S / EDGE_STEP_S)):
        flow = float(np.interp(vsg, gate, current))
        dvsg = (iref - ref_w * flow) / ((ref_w + out_w) * float(np.interp(vsg, gate, cgg))) * EDGE_STEP_S
        c = float(np.interp(v, levels, c_common))
        charge = out_w * flow - float(np.interp(v, ctap, leak)) - bias * v
        v += charge / c * EDGE_STEP_S - out_w * float(np.interp(vsg, gate, cgd)) * dvsg / c
        vsg += dvsg
        lowest = min(lowest, v)
    return lowest


def _bilinear(table: np.ndarray, x: np.ndarray, y: np.ndarray, u: float, a: float) -> float:
    i = min(max(int((u - x[0]) / (x[1] - x[0])), 0), len(x) - 2)
    j = min(max(int((a - y[0]) / (y[1] - y[0])), 0), len(y) - 2)
    s = (u - x[i]) / (x[1] - x[0])
    t = (a - y[j]) / (y[1] - y[0])
    return float((1 - s) * (1 - t) * table[i, j] + s * (1 - t) * table[i + 1, j]
                 + (1 - s) * t * table[i, j + 1] + s * t * table[i + 1, j + 1])


def falling_edge(kit: Kit, design: Design, devices: Devices, point: Point, levels: np.ndarray,
                 c_common: np.ndarray, state: dict[str, float]) -> float:
    """Lowest tank node after en falls from the running state: the tail stops at once and its gate's rise
    couples into ctap, the trickle starts, and the pair drains the common mode while the swing decays by
    the envelope equation of the describing function, da/dt = (Rp I1 - a) / (2 Rp C), with the pair's
    mean and fundamental currents tabulated over ctap and the amplitude as Lifted gives them."""
    width, rs = design.pair.width_um, source_ohm(kit, design.source, point)
    bias = 2 * design.banks.units / design.banks.bias_ohm
    amplitude_v, rp, c_diff = state["amplitude_v"], state["rp_ohm"], state["c_f"]
    nodes = np.arange(0.0, state["common_v"] + 0.2, 2 * EDGE_GRID_V)
    swings = np.linspace(0.0, max(1.05 * amplitude_v, 2 * EDGE_GRID_V), EDGE_AMPLITUDES)     # also a state at rest
    common, swing = (grid.ravel() for grid in np.meshgrid(nodes, swings, indexing="ij"))
    lifted = Lifted(devices.pair, width, rs, swing, devices.body)
    source = lifted.sources(common, np.full(lifted.swing.shape, state["source_v"]))
    mean, fundamental_a = (values.reshape(len(nodes), len(swings)) for values in lifted.currents(common, source))

    vsg_on = devices.tail.at_current(design.itail_ma * 1e-3 / design.tail.out_width_um)["vgs_v"]
    cgd = design.tail.out_width_um * _gate(devices, vsg_on)["cgd_f_per_um"]
    cgd_trickle = design.trickle.width_um * devices.trickle.at_vgs(point.vdd)["cgd_f_per_um"]
    v = state["common_v"]
    v += (cgd * vsg_on - cgd_trickle * point.vdd) / float(np.interp(v, levels, c_common))
    a = amplitude_v
    lowest = state["trough_v"]
    start, fall = trickle_line(devices, design.trickle, point.vdd)
    for _ in range(int(FALL_WINDOW_S / EDGE_STEP_S)):
        lowest = min(lowest, v - a / 2)
        feed = max(start - fall * v, 0.0) - bias * v
        dv = (feed - _bilinear(mean, nodes, swings, v, a)) / float(np.interp(v, levels, c_common)) * EDGE_STEP_S
        da = (rp * _bilinear(fundamental_a, nodes, swings, v, a) - a) / (2 * rp * c_diff) * EDGE_STEP_S
        v, a = v + dv, max(a + da, 0.0)
    return lowest


def enable_edges(kit: Kit, design: Design, devices: Devices, coil: Coil, point: Point, spec: Spec) -> Edges:
    code = design.banks.codes - 1
    vtune = point.vdd
    levels, c_common = common_capacitance(kit, design, devices, coil, point, spec, vtune)
    level = disabled_level(kit, design, devices, point)
    gap = rising_edge(kit, design, devices, point, levels, c_common, level)
    state = running_state(kit, design, devices, point, spec, code, vtune)
    fall = falling_edge(kit, design, devices, point, levels, c_common, state)
    return Edges(level, gap, state["trough_v"], fall, point.vdd)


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
    source_v: float = 0.0               # mean of the pair's joined sources at the operating point
    trough_v: float = 0.0               # lowest tank node running, over every code and vtune
    disabled_v: float | None = None     # the disabled tank's rest, every coarse unit on
    rise_stress_v: float | None = None  # largest stress after each en edge, vtune at vdd
    fall_stress_v: float | None = None


def frequency_grid(kit: Kit, design: Design, devices: Devices, coil: Coil, point: Point, spec: Spec,
                   common: float, amplitude_v: float, varactor_loss: bool = False,
                   vtune: np.ndarray | None = None, with_pair: bool = True) -> dict[str, np.ndarray]:
    """Frequency and Rp at every code and vtune (VTUNE_POINTS from 0 to vdd unless given) of one point,
    with the varactors averaged over the given swing about the given ctap voltage (zero swing is the
    en-high operating point); the pair sees ctap less its mean source voltage. Without the pair, the tank
    is the spiral, the banks and the load alone."""
    banks = design.banks
    vtune = np.linspace(0.0, point.vdd, VTUNE_POINTS) if vtune is None else np.asarray(vtune, dtype=float)
    vgs = common - source_volts(kit, design, point)
    pair_c, pair_g = pair_capacitance(devices.pair, design.pair.width_um, vgs) if with_pair else (0.0, 0.0)
    unit_c, unit_g = varactor_unit(devices, vtune, common, amplitude_v, point.vdd, varactor_loss)
    fixed = coil.oxide_f + pair_c + banks.varactors * unit_c / 2
    guess = float(resonance(coil, fixed.mean() + 2e-13))
    y_on, y_off, _ = coarse_unit(kit, devices, banks, point, common, guess, design.wiring)
    omega = 2 * math.pi * guess
    codes = np.arange(banks.codes)
    on = np.array([banks.units_on(code) for code in codes], dtype=float)
    bank = (on * y_on + (banks.units - on) * y_off) / 2
    load = kit_load(spec) + wiring_tank(design.wiring, banks.varactors)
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
                   doubt_pct: float, with_edges: bool = True) -> PointFigures:
    coil = coil_at(design.spiral, kit, point)
    pair_a = design.itail_ma * 1e-3
    width = design.pair.width_um

    # OPERATING POINT, THE PAIR'S SOURCES AT I RS
    source_v = source_volts(kit, design, point)
    op = devices.pair.at_current(pair_a / 2 / width)
    vcm_op = operating_common(kit, design, devices, point)
    tail_density = pair_a / design.tail.out_width_um
    tail_vdsat = devices.tail.at_current(tail_density)["vdsat_v"]
    headroom = float(headroom_v(point.vdd, op["vgs_v"], source_v, tail_vdsat))
    ac = frequency_grid(kit, design, devices, coil, point, spec, vcm_op, 0.0)
    gm = op["gm_s_per_um"] * width
    rp_start = 1 / (1 / ac["rp"] + ac["pair_g"])

    # RUNNING STATE
    rs = source_ohm(kit, design.source, point)
    solve = AmplitudeCurve(devices.pair, width, pair_a, point.vdd, 0.5 * float(ac["rp"].min()),
                           2.0 * float(ac["rp"].max()), rs, devices.body)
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
    drawn = np.array([2 * banks.units_on(code) * common / banks.bias_ohm for code in range(banks.codes)])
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

    # STRESS, WITH VTUNE AT BOTH RAILS
    _, _, share = coarse_unit(kit, devices, banks, point, common, f_max, design.wiring)
    peak, trough = state_common + state_amplitude / 2, state_common - state_amplitude / 2
    stresses = [state_amplitude, peak, point.vdd - trough[:, -1]]     # pair; varactor gate to vtune at vdd
    if devices.varactor.has_vdd:
        stresses += [point.vdd - trough, peak - point.vdd]             # varactor gate to its well on vdd
    stresses.append(state_common + share * state_amplitude / 2)        # off switch, drain to gate
    stress = float(max(np.max(item) for item in stresses))
    switch_trough = float(np.min(state_common - share * state_amplitude / 2))

    # DISABLED TANK AND ENABLE EDGES, WITH VTUNE AT VDD ON THE CODE WITH EVERY UNIT ON
    edges = enable_edges(kit, design, devices, coil, point, spec) if design.trickle and with_edges else None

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
        source_v=source_v, trough_v=float(trough.min()),
        disabled_v=edges.level_v if edges else None,
        rise_stress_v=edges.rise_stress_v if edges else None,
        fall_stress_v=edges.fall_stress_v if edges else None,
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

    def unmet(self, *kinds: str) -> list[Row]:
        return [item for item in self.failed if item.kind in (kinds or KINDS)]

    @property
    def rank(self) -> tuple[float, float, float]:
        """Summed shortfall of the binding, own and stretch rows, compared in that order: the lower, the
        better the design."""
        return tuple(sum(item.shortfall for item in self.rows if item.kind == kind) for kind in KINDS)


def band_row(edge: str, by: dict[str, PointFigures], spec: Spec) -> Row:
    """The frequency reached past one band edge at the point with the least reach beyond its margin."""
    low = edge == "low"
    point, _ = worst({name: (figure.margin_low_pct if low else figure.margin_high_pct) - figure.margin_needed_pct
                      for name, figure in by.items()}, "min")
    figure = by[point]
    needed = figure.margin_needed_pct
    if low:
        return Row("band_low", figure.band_low_ghz, spec.band.low_ghz * (1 - needed / 100), "max", point, " GHz",
                   about=f"{spec.band.low_ghz:g} GHz less a {needed:.2f}% margin")
    return Row("band_high", figure.band_high_ghz, spec.band.high_ghz * (1 + needed / 100), "min", point, " GHz",
               about=f"{spec.band.high_ghz:g} GHz and a {needed:.2f}% margin")


def judge(kit: Kit, spec: Spec, design: Design, figures: list[PointFigures], pushing: dict[str, float]) -> list[Row]:
    by = {figure.point.name: figure for figure in figures}
    rating = kit.extras["oxide_rating_v"]

    def each(attribute: str) -> dict[str, float]:
        return {name: getattr(figure, attribute) for name, figure in by.items()}

    gm_name = gm_point(spec).name
    return [
        band_row("low", by, spec),
        band_row("high", by, spec),
        row("code_overlap", each("overlap"), OVERLAP_MIN, "min", " of a step", about="adjacent codes"),
        row("gm_rp", {gm_name: by[gm_name].gm_rp} if gm_name in by else each("gm_rp"), GM_RP_MIN, "min",
            about="start-up"),
        row("headroom", each("headroom_v"), HEADROOM_MIN_V, "min", " V", about="tail at zero swing"),
        row("amplitude", {n: f.amplitude_min_v * 1e3 for n, f in by.items()},
            spec.amplitude_min_mv * AMPLITUDE_MARGIN, "min", " mV",
            about=f"{spec.amplitude_min_mv:g} mV and a {AMPLITUDE_MARGIN - 1:.0%} margin"),
        row("phase_noise", each("phase_noise_dbc"), spec.phase_noise.max_dbc_hz, "max", " dBc/Hz",
            about=f"at {spec.phase_noise.offset_mhz:g} MHz"),
        row("core_current", {"every point": design.current_ma}, spec.current_max_ma, "max", " mA"),
        row("area", {"layout estimate": area_um2(design.spiral) / 1e6}, spec.area_max_mm2, "max", " mm2"),
        row("oxide_stress", each("stress_v"), rating - STRESS_MARGIN_V, "max", " V", "own",
            about="device rating"),
        row("switch_trough", each("switch_trough_v"), SWITCH_TROUGH_MIN_V, "min", " V", "own",
            about="off switch's floating node"),
        row("pushing", {name: abs(value) for name, value in pushing.items()}, PUSHING_MAX_MHZ_V, "max", " MHz/V",
            "stretch"),
        *edge_rows(by, rating),
    ]


def edge_rows(by: dict[str, PointFigures], rating: float) -> list[Row]:
    """The disabled tank's level and the stress at both en edges, where the design holds the tank up."""
    if any(figure.disabled_v is None for figure in by.values()):
        return []
    return [
        row("disabled_level", {name: figure.disabled_v for name, figure in by.items()}, DISABLED_LEVEL_MIN_V, "min",
            " V", "own", about="tank with en low, every coarse unit on"),
        row("oxide_stress_startup", {name: max(figure.rise_stress_v, figure.fall_stress_v)
                                     for name, figure in by.items()}, rating - STRESS_MARGIN_V, "max", " V", "own",
            about="both en edges with vtune at vdd, device rating"),
    ]


def _running(kit: Kit, tables: Tables, design: Design, spec: Spec, point: Point,
             vtune: np.ndarray | None) -> dict[str, np.ndarray]:
    devices = Devices.at(tables, kit, point, design)
    coil = coil_at(design.spiral, kit, point)
    width, pair_a = design.pair.width_um, design.itail_ma * 1e-3
    ac = frequency_grid(kit, design, devices, coil, point, spec, operating_common(kit, design, devices, point), 0.0,
                        vtune=vtune)
    a, common = amplitude(devices.pair, width, pair_a, float(np.median(ac["rp"])), point.vdd,
                          source_ohm(kit, design.source, point), devices.body)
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


def evaluate(kit: Kit, tables: Tables, spec: Spec, design: Design, doubt_pct: float | None = None,
             with_edges: bool = True) -> Evaluation:
    """Every row at every point. The enable edges take a transient of their own at each point, so the
    search leaves them out and the chosen design alone is judged with them."""
    if doubt_pct is None:
        doubt_pct = inductance_doubt_pct(design.spiral, kit)
    figures = [evaluate_point(kit, design, Devices.at(tables, kit, point, design), point, spec, doubt_pct,
                              with_edges) for point in points(spec)]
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


PAIR_PASSES = 3                 # sizings of the pair at the finger width the last one gave


def size_pair(kit: Kit, tables: Tables, spec: Spec, itail_ma: float, rp_ohm: float, tail: Mirror,
              pair_l: float, source: SourceResistor | None = None) -> Pair:
    """Narrowest pair of the given length with gm Rp at the gm point and the headroom rule, which counts
    the lift I Rs of a common-source resistor at each point's resistor corner. The device is read at its
    own finger width, so the pair is sized again at the width each pass gives, until it holds."""
    pair = _size_pair(kit, tables, spec, itail_ma, rp_ohm, tail, pair_l, source, PAIR_FINGER_W_UM[kit.name])
    for _ in range(PAIR_PASSES - 1):
        again = _size_pair(kit, tables, spec, itail_ma, rp_ohm, tail, pair_l, source, pair.finger_w_um)
        if again == pair:
            break
        pair = again
    return pair


def _size_pair(kit: Kit, tables: Tables, spec: Spec, itail_ma: float, rp_ohm: float, tail: Mirror,
               pair_l: float, source: SourceResistor | None, finger_w_um: float) -> Pair:
    half = itail_ma * 1e-3 / 2
    hot = gm_point(spec)
    gm_curve = tables.pair(pair_l, hot.process, hot.temp_c, finger_w_um)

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
        curve = tables.pair(pair_l, point.process, point.temp_c, finger_w_um)
        tail_curve = tables.mos("tail", tail.l_um, point.process, point.temp_c)
        tail_vdsat = tail_curve.at_current(itail_ma * 1e-3 / tail.out_width_um)["vdsat_v"]
        lift = itail_ma * 1e-3 * source_ohm(kit, source, point)
        room = headroom_v(point.vdd, curve.vgs, lift, tail_vdsat) >= HEADROOM_MIN_V
        least = half / float(curve.columns["id_a_per_um"][room].max()) if room.any() else math.inf
        width_room = max(width_room, least)
    width = max(width_gm, width_room)
    finger = PAIR_FINGER_W_UM[kit.name]
    if math.isinf(width):                   # no pair leaves the tail its room; the headroom row reports it
        return Pair(finger, PAIR_FINGERS_MAX, pair_l)
    fingers = max(1, math.ceil(width / (UNITS_PER_SIDE * finger) - 1e-9))
    if fingers > PAIR_FINGERS_MAX:
        return Pair(finger, PAIR_FINGERS_MAX, pair_l)
    least = max(kit.limits["nmos"].min_width, least_finger_width(kit, len(PAIR_NETS)))
    return Pair(max(snap_up(width / (UNITS_PER_SIDE * fingers)), least), fingers, pair_l)


@dataclass(frozen=True)
class BankGrid:
    """Banks of the search as flat lists, in the order of the grid (varactor count, MIM side, switch Q):
    varactor units a side, index into MIM_SIDES_UM, and switch width."""

    counts: np.ndarray
    sides: np.ndarray
    switch_w: np.ndarray

    @classmethod
    def full(cls, switch_w: np.ndarray) -> "BankGrid":
        """Every bank of the grid; switch_w holds one width for each MIM side and switch Q."""
        i, j, k = np.meshgrid(np.arange(len(VARACTOR_UNITS)), np.arange(len(MIM_SIDES_UM)),
                              np.arange(len(SWITCH_Q)), indexing="ij")
        return cls(np.array(VARACTOR_UNITS, dtype=float)[i.ravel()], j.ravel(), switch_w[j.ravel(), k.ravel()])

    def take(self, keep: np.ndarray) -> "BankGrid":
        return BankGrid(self.counts[keep], self.sides[keep], self.switch_w[keep])

    def banks(self, n: int, bias: float = BIAS_OHM) -> Banks:
        return Banks(int(self.counts[n]), float(MIM_SIDES_UM[self.sides[n]]), snap_up(float(self.switch_w[n])),
                     bias_ohm=bias)

    def __len__(self) -> int:
        return len(self.counts)


def _bank_grid(kit: Kit, tables: Tables, spec: Spec, design: Design, point: Point, common: float,
               amplitude_v: float, grid: BankGrid, varactor_vdd: float | None = None) -> dict[str, np.ndarray]:
    """Frequency and Rp of every bank of the grid at one point, on axes (bank, code, vtune), and the
    frequency shift of the varactors' loss setting. varactor_vdd, where given, takes the varactor table at
    that supply instead of the point's."""
    devices = Devices.at(tables, kit, point, design)
    coil = coil_at(design.spiral, kit, point)
    vtune = np.linspace(0.0, point.vdd, VTUNE_POINTS)
    supply = point.vdd if varactor_vdd is None else varactor_vdd
    pair_c, _ = pair_capacitance(devices.pair, design.pair.width_um, common - source_volts(kit, design, point))
    unit_c, unit_g = varactor_unit(devices, vtune, common, amplitude_v, supply)
    lossy_c, _ = varactor_unit(devices, vtune, common, amplitude_v, supply, loss_setting=True)
    mim = kit.extras["mim"]
    omega = 2 * math.pi * spec.band.centre_ghz * 1e9
    plate, node = wiring_unit(design.wiring, np.asarray(MIM_SIDES_UM)[grid.sides], grid.switch_w)
    c_mim = np.array([mim.capacitance(side, side, point.metal) for side in MIM_SIDES_UM])[grid.sides] + plate
    bottom = np.array([mim.bottom_f(side, side, point.metal) for side in MIM_SIDES_UM])[grid.sides]
    c_node = coff_f_per_um(devices.switch, common) * grid.switch_w + bottom + node
    ron = devices.switch.ron_ohm_um(point.vdd) / grid.switch_w
    y_mim = 1j * omega * c_mim
    y_off = 1j * omega * c_node + 1 / bias_ohm(kit)
    unit_on = 1 / (1 / y_mim + 1 / (y_off + 1 / ron))
    unit_off = 1 / (1 / y_mim + 1 / y_off)
    on = np.arange(1 << BITS, dtype=float)[None, :]              # binary weights: code k turns on k units
    bank = ((on * unit_on[:, None] + ((1 << BITS) - 1 - on) * unit_off[:, None]) / 2)[..., None]
    counts = grid.counts[:, None, None]
    base = coil.oxide_f + pair_c + kit_load(spec)
    cap = base + wiring_tank(design.wiring, counts) + counts * unit_c / 2 + bank.imag / omega
    f = resonance(coil, cap)
    lossy = resonance(coil, cap + counts * (lossy_c - unit_c) / 2)
    g = coil_conductance(coil, f) + counts * unit_g / 2 + bank.real
    return {"f": f, "rp": 1 / g, "rfmode": np.max(np.abs(lossy - f) / f, axis=(1, 2))}


def _band_figures(spec: Spec, grid: dict[str, np.ndarray], needed: float) -> dict[str, np.ndarray]:
    """Each bank's reach past both band edges with its margin, and its codes' overlap, at one point."""
    band_low, band_high = spec.band.low_ghz * 1e9, spec.band.high_ghz * 1e9
    f = grid["f"]
    margin = needed + grid["rfmode"]
    lows, highs = f.min(axis=2), f.max(axis=2)
    middle = (lows + highs) / 2
    # codes run from high frequency at code 0 to low at the top code
    step = middle[:, :-1] - middle[:, 1:]
    overlap = highs[:, 1:] - lows[:, :-1]
    ratio = np.where(step > 0, overlap / np.where(step > 0, step, 1.0), -np.inf).min(axis=1)
    below = lows.min(axis=1) - band_low * (1 - margin)            # at or under zero where the bank reaches
    above = band_high * (1 + margin) - highs.max(axis=1)
    short = np.maximum(OVERLAP_MIN * np.abs(step) - np.where(step > 0, overlap, 0.0), 0.0).max(axis=1)
    inside = (f >= band_low * (1 - margin)[:, None, None]) & (f <= band_high * (1 + margin)[:, None, None])
    return {"ok": (below <= 0) & (above <= 0) & (ratio >= OVERLAP_MIN),
            "shortfall": (np.maximum(below, 0) + np.maximum(above, 0) + short) / (spec.band.centre_ghz * 1e9),
            "rp_inside": np.where(inside, grid["rp"], np.inf).min(axis=(1, 2)),
            "rp_most": grid["rp"].max(axis=(1, 2))}


def _switch_widths(kit: Kit, tables: Tables, spec: Spec, design: Design) -> np.ndarray:
    """Switch width per unit for each MIM side and on-state Q, Q = 1 / (omega Ron Cmim), at the slow,
    hot, low supply."""
    worst = gm_point(spec)
    ron_worst = Devices.at(tables, kit, worst, design).switch.ron_ohm_um(worst.vdd)
    omega = 2 * math.pi * spec.band.centre_ghz * 1e9
    c_mim = np.array([kit.extras["mim"].capacitance(side, side, worst.metal) for side in MIM_SIDES_UM])
    return np.array(SWITCH_Q)[None, :] * omega * ron_worst * c_mim[:, None]


def _nearest_banks(kit: Kit, tables: Tables, spec: Spec, design: Design, states: dict[str, tuple[float, float]],
                   needed: float, grid: BankGrid) -> Banks:
    """The bank of the grid whose worst point falls least short of both band edges and the code overlap,
    as a share of the band's centre."""
    shortfall = np.zeros(len(grid))
    for point in points(spec):
        figures = _band_figures(spec, _bank_grid(kit, tables, spec, design, point, *states[point.name], grid),
                                needed)
        shortfall = np.maximum(shortfall, figures["shortfall"])
    return grid.banks(int(np.argmin(shortfall)), bias_ohm(kit))


def search_banks(kit: Kit, tables: Tables, spec: Spec, design: Design, states: dict[str, tuple[float, float]],
                 doubt_pct: float) -> Banks:
    """The banks of the grid that reach past both band edges with the margin and overlap adjacent codes at
    every point, each point's varactors averaged over the swing given in states (point name -> ctap,
    amplitude), taken point by point so that each point judges only the banks still standing. Of those,
    the banks that push less than PUSHING_MAX_MHZ_V at the middle of the band come first, a stretch row
    that never empties the choice, and the one whose least Rp inside the band is closest to its greatest
    Rp anywhere is taken. Where no bank reaches at every point, the one that falls least short is taken
    and the rows judge it."""
    needed = (PREDICTION_ERROR_PCT[kit.name] + doubt_pct + BAND_MARGIN_PCT) / 100
    grid = everything = BankGrid.full(_switch_widths(kit, tables, spec, design))

    least = most = None
    for point in points(spec):
        figures = _band_figures(spec, _bank_grid(kit, tables, spec, design, point, *states[point.name], grid),
                                needed)
        ok = figures["ok"]
        if not ok.any():
            return _nearest_banks(kit, tables, spec, design, states, needed, everything)
        least = figures["rp_inside"] if least is None else np.minimum(least, figures["rp_inside"])
        most = figures["rp_most"] if most is None else np.maximum(most, figures["rp_most"])
        grid, least, most = grid.take(ok), least[ok], most[ok]

    # PUSHING AT THE MIDDLE OF THE BAND, FROM THE VARACTORS' SUPPLY SENSE, WITH THE SWING AND CTAP OF THE
    # PROCESS'S FOUR POINTS AVERAGED
    centre = spec.band.centre_ghz * 1e9
    calm = np.ones(len(grid), dtype=bool)
    for process, metal in PROCESS_METAL.items():
        point = Point(process, metal, 27.0, spec.supply.nominal_v)
        running = [states[item.name] for item in points(spec) if item.process == process]
        common, amplitude_v = (float(np.mean(values)) for values in zip(*running))
        low, high = (_bank_grid(kit, tables, spec, design, point, common, amplitude_v, grid, vdd)["f"]
                     for vdd in (point.vdd - PUSHING_STEP_V, point.vdd + PUSHING_STEP_V))
        slope = (np.abs(high - low) / (2 * PUSHING_STEP_V) / 1e6).reshape(len(grid), -1)
        nearest = np.abs(low - centre).reshape(len(grid), -1).argmin(axis=1)
        calm &= slope[np.arange(len(grid)), nearest] <= PUSHING_MAX_MHZ_V

    # The amplitude row takes the least Rp inside the band and the stress rows the greatest anywhere, so
    # the bank that keeps them closest together leaves the widest window for the tail current.
    score = np.where(calm if calm.any() else True, least / most, -np.inf)
    return grid.banks(int(np.argmax(score)), bias_ohm(kit))


def size_design(kit: Kit, tables: Tables, spec: Spec, spiral: Spiral, itail_ma: float, pair_l: float,
                doubt_pct: float, rp_guess: float, source: SourceResistor | None = None,
                wiring: Wiring | None = None) -> Design:
    """Pair, tail, banks and, with a common-source resistor, the trickle for one spiral, tail current, pair
    length and Rs, repeated until the swing the banks were chosen for settles."""
    tail = size_tail(kit, tables, spec, itail_ma)
    pair = size_pair(kit, tables, spec, itail_ma, rp_guess, tail, pair_l, source)
    design = Design(spiral, itail_ma, pair, tail, Banks(VARACTOR_UNITS[0], MIM_SIDES_UM[0], 1.0), source,
                    wiring=wiring)
    states = {}
    for point in points(spec):
        devices = Devices.at(tables, kit, point, design)
        states[point.name] = amplitude(devices.pair, pair.width_um, itail_ma * 1e-3, rp_guess, point.vdd,
                                       source_ohm(kit, source, point), devices.body)[::-1]
    margin = (PREDICTION_ERROR_PCT[kit.name] + doubt_pct + BAND_MARGIN_PCT) / 100
    for _ in range(ITERATIONS):
        design = replace(design, banks=search_banks(kit, tables, spec, design, states, doubt_pct))
        hot = gm_point(spec)
        devices = Devices.at(tables, kit, hot, design)
        coil = coil_at(spiral, kit, hot)
        vcm = operating_common(kit, design, devices, hot)
        ac = frequency_grid(kit, design, devices, coil, hot, spec, vcm, 0.0)
        run = frequency_grid(kit, design, devices, coil, hot, spec, *states[hot.name])
        lossy = frequency_grid(kit, design, devices, coil, hot, spec, *states[hot.name], varactor_loss=True)
        widened = margin + float(np.max(np.abs(lossy["f"] - run["f"]) / run["f"]))
        inside = (run["f"] >= spec.band.low_ghz * 1e9 * (1 - widened)) & \
            (run["f"] <= spec.band.high_ghz * 1e9 * (1 + widened))
        rp_start = 1 / (1 / ac["rp"] + ac["pair_g"])
        rp_new = float((rp_start[inside] if inside.any() else rp_start).min())
        resized = replace(design, pair=size_pair(kit, tables, spec, itail_ma, rp_new, tail, pair_l, source))
        moved = 0.0
        for point in points(spec):
            devices = Devices.at(tables, kit, point, resized)
            coil = coil_at(spiral, kit, point)
            vcm = operating_common(kit, resized, devices, point)
            grid = frequency_grid(kit, resized, devices, coil, point, spec, vcm, 0.0)
            a, common = amplitude(devices.pair, resized.pair.width_um, itail_ma * 1e-3,
                                  float(np.median(grid["rp"])), point.vdd, source_ohm(kit, source, point),
                                  devices.body)
            moved = max(moved, abs(a - states[point.name][1]))
            states[point.name] = (common, a)
        settled = resized.pair == design.pair and moved < 0.02
        design = resized
        if settled:
            break
    if source is not None:
        design = replace(design, trickle=size_trickle(kit, tables, spec, design))
    return design


def size_trickle(kit: Kit, tables: Tables, spec: Spec, design: Design) -> Trickle:
    """The fewest fingers of the trickle PMOS, each as wide as its row's tracks ask, that hold the disabled
    tank at DISABLED_LEVEL_MIN_V or more at every point with every coarse unit on."""
    finger_w = max(kit.limits["pmos"].min_width, least_finger_width(kit, len(TAIL_NETS)))
    length = TRICKLE_LENGTHS_UM[kit.name][0]
    for fingers in range(1, TRICKLE_FINGERS_MAX + 1):
        trickle = Trickle(finger_w, length, fingers)
        candidate = replace(design, trickle=trickle)
        if all(disabled_level(kit, candidate, Devices.at(tables, kit, point, candidate), point)
               >= DISABLED_LEVEL_MIN_V for point in points(spec)):
            return trickle
    return Trickle(finger_w, length, TRICKLE_FINGERS_MAX)


def lift_target(kit: Kit, design: Design, point: Point) -> float:
    """The stress the engine sizes Rs for: the device rating less the tail current times the spread of Rs
    between its nominal and its low corner at the point's temperature."""
    resistor, source = kit.extras["poly_resistor"], design.source
    spread = resistor.resistance(source.l_um, source.segments, 0, "tt", point.temp_c) - \
        resistor.resistance(source.l_um, source.segments, -1, "ff", point.temp_c)
    return kit.extras["oxide_rating_v"] - STRESS_MARGIN_V - design.itail_ma * 1e-3 * max(spread, 0.0)


def next_source(kit: Kit, evaluation: "Evaluation") -> SourceResistor:
    """Rs moved by the stress's excess over its target at the worst point, taken as a lift of the trough
    one for one with I Rs."""
    design = evaluation.design
    figure = max(evaluation.figures, key=lambda item: item.stress_v)
    point = figure.point
    rs = source_ohm(kit, design.source, point)
    current = design.itail_ma * 1e-3
    wanted = max(rs + (figure.stress_v - lift_target(kit, design, point)) / current, 0.0)
    return resistor_for(kit, wanted, point)


def lifted(kit: Kit, tables: Tables, spec: Spec, spiral: Spiral, itail_ma: float, pair_l: float, doubt_pct: float,
           rp_guess: float, wiring: Wiring | None = None) -> tuple[Evaluation, Evaluation | None]:
    """One candidate sized and judged. On a kit with the trough lift, it is first sized with the pair's
    sources on vss, then with Rs, resized up to LIFT_TRIES times until its stress lies within
    LIFT_TOLERANCE_V under its target. The design with the least Rs that meets the target is returned, or
    the last one tried where none does, beside the design without Rs."""
    bare = evaluate(kit, tables, spec, size_design(kit, tables, spec, spiral, itail_ma, pair_l, doubt_pct, rp_guess,
                                                   wiring=wiring), doubt_pct)
    if kit.name not in LIFT_KITS:
        return bare, None
    figure = max(bare.figures, key=lambda item: item.stress_v)
    excess = figure.stress_v - (kit.extras["oxide_rating_v"] - STRESS_MARGIN_V)
    source = resistor_for(kit, max(excess, 0.0) / (itail_ma * 1e-3), figure.point)
    chosen = None
    for _ in range(LIFT_TRIES):
        design = size_design(kit, tables, spec, spiral, itail_ma, pair_l, doubt_pct, rp_guess, source, wiring)
        evaluation = evaluate(kit, tables, spec, design, doubt_pct, with_edges=False)
        worst = max(evaluation.figures, key=lambda item: item.stress_v)
        slack = lift_target(kit, design, worst.point) - worst.stress_v
        if slack >= 0 and (chosen is None or source_ohm(kit, source, worst.point)
                           < source_ohm(kit, chosen.design.source, worst.point)):
            chosen = evaluation
        if 0 <= slack <= LIFT_TOLERANCE_V:
            break
        following = next_source(kit, evaluation)
        if following == source:
            break
        source = following
    return chosen or evaluation, bare


# SEARCH
@dataclass
class Result:
    kit: str
    spec: Spec
    evaluation: Evaluation
    tried: int
    seconds: float
    unsolved: list[str] = field(default_factory=list)     # candidates the engine could not solve, and why
    bare: Evaluation | None = None      # the same spiral and current sized with the pair's sources on vss
    tank_bench: dict | None = None      # the state and predictions that the tank bench compares with


def size(kit: Kit, tables: Tables, spec: Spec, base: Spiral, wiring: Wiring | None = None) -> Result:
    """Spirals in order of their Rp; for each, tail currents from the least that the amplitude row asks
    for, upward. The first design that meets every row, stretch rows included, is taken. Otherwise the
    search goes on for TRIES_AFTER_FALLBACK more spirals once a design meets every binding row, and ends
    with the design of the lowest rank: least shortfall on the binding rows, then on the own rows, then on
    the stretch rows. A design is always returned; its unmet rows are the caller's to report."""
    started = time.process_time()
    if spec.kit != kit.name:
        raise SizingError(f"the specification is for {spec.kit}, the kit is {kit.name}")
    points(spec)
    top_ma = spec.current_max_ma - REFERENCE_MA
    if top_ma < CURRENT_STEP_MA - 1e-9:
        raise SizingError(f"'current.max_ma' = {spec.current_max_ma:g} mA leaves no tail current beside the "
                          f"{REFERENCE_MA:g} mA reference (at least {REFERENCE_MA + CURRENT_STEP_MA:g} mA)")
    candidates = spiral_candidates(base, kit, spec)
    if not candidates:
        # none fits the area: the smallest spiral that meets the rest, for the area row to report
        everywhere = spiral_candidates(base, kit, spec, area_limit=False)
        candidates = sorted(everywhere, key=lambda item: area_um2(item[1]))[:1]
    if not candidates:
        raise SizingError(f"no spiral of the {kit.name} grid leaves capacitance for the banks and resonates "
                          f"above {SELF_RESONANCE_MIN:g} times {spec.band.high_ghz:g} GHz")
    top_ma = math.floor(top_ma / CURRENT_STEP_MA + 1e-9) * CURRENT_STEP_MA

    # The best spiral alone, taken at the top of the band and 10% above, bounds the tank's Rp inside the
    # band from above, so the amplitude at the highest current the limit allows bounds every design's.
    # Below the row, only the best spiral at that current is sized: no other design can come nearer.
    target_mv = spec.amplitude_min_mv * AMPLITUDE_MARGIN
    hot = gm_point(spec)
    rp_bound = candidates[0][0] * (spec.band.high_ghz / spec.band.centre_ghz) ** 2 * 1.1
    tail = size_tail(kit, tables, spec, top_ma)
    pair = size_pair(kit, tables, spec, top_ma, rp_bound, tail, kit.limits["nmos"].min_length)
    curve = tables.mos("pair", pair.l_um, hot.process, hot.temp_c)
    try:
        bound_mv = amplitude(curve, pair.width_um, top_ma * 1e-3, rp_bound, hot.vdd)[0] * 1e3
    except SizingError:
        bound_mv = math.inf         # a pair that can't carry the current bounds nothing
    starved = bound_mv < target_mv
    if starved:
        candidates = candidates[:1]

    pair_l = kit.limits["nmos"].min_length
    best: Evaluation | None = None
    best_bare: Evaluation | None = None
    tried = 0
    spirals_after = None
    unsolved = []
    for rp_coil, spiral in candidates[:SPIRAL_TRIES]:
        if spirals_after is not None:
            if spirals_after >= TRIES_AFTER_FALLBACK:
                break
            spirals_after += 1
        doubt = inductance_doubt_pct(spiral, kit)
        rp_guess = 0.7 * rp_coil
        least_ma = spec.amplitude_min_mv * 1e-3 * AMPLITUDE_MARGIN * math.pi / (2 * rp_coil) * 1e3
        current = max(CURRENT_LEAST_MA, math.floor(least_ma / CURRENT_STEP_MA) * CURRENT_STEP_MA)
        current = top_ma if starved else min(current, top_ma)
        while CURRENT_STEP_MA - 1e-9 <= current <= top_ma + 1e-9 and tried < DESIGN_TRIES:
            tried += 1
            try:
                result, bare = lifted(kit, tables, spec, spiral, round(current, 3), pair_l, doubt, rp_guess, wiring)
            except SizingError as error:
                unsolved.append(f"{spiral.geometry.turns} turns, {spiral.geometry.outer_um:g} um, "
                                f"{current:.3g} mA: {error}")
                break
            if best is None or result.rank < best.rank:
                best, best_bare = result, bare
            if result.passed:
                return Result(kit.name, spec, judged(kit, tables, spec, result), tried,
                              time.process_time() - started, unsolved, bare, tank_bench(kit, tables, spec,
                                                                                        result.design))
            if not result.unmet("binding") and spirals_after is None:
                spirals_after = 0
            # only the amplitude and phase-noise rows improve with more current
            if not {item.name for item in result.failed} & {"amplitude", "phase_noise"}:
                break
            current += CURRENT_STEP_MA
    if best is None:
        raise SizingError(f"{kit.name}: no design could be solved ({tried} tried); first: {unsolved[0]}")
    return Result(kit.name, spec, judged(kit, tables, spec, best), tried, time.process_time() - started, unsolved,
                  best_bare, tank_bench(kit, tables, spec, best.design))


def tank_bench(kit: Kit, tables: Tables, spec: Spec, design: Design) -> dict:
    """The tank bench's state, the code and vtune nearest the middle of the band at tt, with the engine's ac
    resonance there and the spiral model's series resistance and oxide capacitance to substrate at each
    process's corner, 27 C and the nominal supply, where signoff runs the bench."""
    code, vtune, _ = middle_of_band(kit, tables, design, spec, "tt")
    corners = []
    for process, metal in PROCESS_METAL.items():
        point = Point(process, metal, 27.0, spec.supply.nominal_v)
        devices = Devices.at(tables, kit, point, design)
        coil = coil_at(design.spiral, kit, point)
        common = operating_common(kit, design, devices, point)
        grid = frequency_grid(kit, design, devices, coil, point, spec, common, 0.0, vtune=[vtune])
        corners.append({
            "process": process, "metal_res": metal, "metal_cap": metal, "temp_c": point.temp_c, "vdd": point.vdd,
            "f_ac_ghz": float(grid["f"][code, 0]) / 1e9, "ctap_v": common,
            "spiral_series_ohm": coil.series_ohm,
            "spiral_oxide_ff": coil_model.capacitance(design.spiral, kit, metal).total_f * 1e15,
        })
    return {"code": code, "vtune_v": vtune, "corners": corners}


def judged(kit: Kit, tables: Tables, spec: Spec, evaluation: Evaluation) -> Evaluation:
    """The chosen design judged again with its enable edges, where it has a trickle."""
    if evaluation.design.trickle is None:
        return evaluation
    return evaluate(kit, tables, spec, evaluation.design, evaluation.doubt_pct)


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
        "source_resistor": _source_json(design, kit, result.spec),
        "trickle": asdict(design.trickle) | {"width_um": design.trickle.width_um} if design.trickle else None,
        "banks": asdict(design.banks) | {
            "varactor_unit": asdict(tables_varactor.unit(kit)),
            "mim_ff": mim.capacitance(design.banks.mim_side_um, design.banks.mim_side_um, 0) * 1e15,
        },
        "rows": [asdict(item) | {"passed": bool(item.passed)} for item in evaluation.rows],
        "unmet": [item.describe() for item in evaluation.failed],
        "left_to_signoff": left_to_signoff(design),
        "unsolved": result.unsolved,
        "pushing_mhz_v": evaluation.pushing,
        "points": [_figures_json(figure) for figure in evaluation.figures],
        "without_lift": _bare_json(result.bare),
        "tank_bench": result.tank_bench,
        "wiring": asdict(design.wiring) if design.wiring is not None else None,
    }


def _source_json(design: Design, kit: Kit, spec: Spec) -> dict | None:
    """The common-source resistor's drawn size and its value at each point's resistor corner."""
    source = design.source
    if source is None:
        return None
    return asdict(source) | {
        "model": kit.devices["poly_resistor"], "w_um": kit.extras["poly_resistor"].width_um,
        "ohm": {point.name: source_ohm(kit, source, point) for point in points(spec)},
    }


def _bare_json(bare: Evaluation | None) -> dict | None:
    """The same spiral and current sized with the pair's sources on vss, for comparison."""
    if bare is None:
        return None
    design = bare.design
    return {"itail_ma": design.itail_ma, "pair": asdict(design.pair), "banks": asdict(design.banks),
            "rows": [asdict(item) | {"passed": bool(item.passed)} for item in bare.rows]}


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
        *_lift_lines(design, kit.name),
        *_bank_lines(kit, design),
    ]) + "\n"


def _lift_lines(design: Design, kit_name: str) -> list[str]:
    lines = []
    if design.source is not None:
        lines += ["", f"[{kit_name}.source_resistor]",
                  f"l_um = {design.source.l_um:g}                  # body length of each segment",
                  f"segments = {design.source.segments}                # in parallel"]
    if design.trickle is not None:
        lines += ["", f"[{kit_name}.trickle]",
                  f"finger_w_um = {design.trickle.finger_w_um:g}",
                  f"l_um = {design.trickle.l_um:g}",
                  f"fingers = {design.trickle.fingers}"]
    return lines


def _bank_lines(kit: Kit, design: Design) -> list[str]:
    if kit.name not in BANK_KITS:
        return []
    banks, unit = design.banks, tables_varactor.unit(kit)
    fingers = switch_fingers(banks.switch_w_um)
    return ["", f"[{kit.name}.varactor]",
            f"finger_w_um = {unit.finger_w_um:g}",
            f"l_um = {unit.l_um:g}",
            f"fingers = {banks.varactors * unit.fingers}               # a side, one unit each",
            "", f"[{kit.name}.coarse]",
            f"bits = {banks.bits}",
            f"mim_side_um = {banks.mim_side_um:g}           # each unit; bit k holds 2^k units a side",
            f"switch_finger_w_um = {snap_up(banks.switch_w_um / fingers):g}",
            f"switch_l_um = {kit.limits['nmos'].min_length:g}",
            f"switch_fingers = {fingers}          # a unit",
            f"bias_l_um = {bias_length_um(kit, banks.bias_ohm):g}           # body of each unit's bias resistor, "
            f"{banks.bias_ohm / 1e3:g} kohm at tt 27 C"]


def switch_fingers(width_um: float) -> int:
    """Fingers of one coarse unit's switch, each about as wide as the switch table's reference device."""
    return max(1, round(width_um / SWITCH_FINGER_UM))


def bias_length_um(kit: Kit, ohm: float) -> float:
    """Body length of the kit's bias resistor that reads `ohm` at tt and 27 C: its model is read at two
    lengths by an operating point, and the straight line through them is solved."""
    model = kit.devices["bias_resistor"]
    lines = ["* kartank bias resistor length", kit.spice_models("tt"), ".temp 27"]
    for k, length in enumerate(BIAS_FIT_UM):
        lines += [f"V{k} a{k} 0 0.1", f"X{k} a{k} 0 0 {model} l={length:g}"]
    lines += [".control", "set num_threads=1", "op",
              *(f"let ohm{k} = 0.1 / (-i(v{k}))" for k in range(len(BIAS_FIT_UM))),
              f"print {' '.join(f'ohm{k}' for k in range(len(BIAS_FIT_UM)))}",
              "quit", ".endc", ".end"]
    output = run("\n".join(lines) + "\n", kit, "bias_resistor")
    found = {}
    for k in range(len(BIAS_FIT_UM)):
        match = re.search(rf"^ohm{k}\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)
        if not match:
            raise SpiceError(f"ngspice printed no resistance of {model} at l = {BIAS_FIT_UM[k]:g} um")
        found[k] = float(match.group(1))
    slope = (found[1] - found[0]) / (BIAS_FIT_UM[1] - BIAS_FIT_UM[0])
    if slope <= 0:
        raise SizingError(f"{model} does not grow with its length ({found[0]:.4g} and {found[1]:.4g} ohm)")
    length = BIAS_FIT_UM[0] + (ohm - found[0]) / slope
    least = kit.limits["bias_resistor"].min_length
    if length < least:
        raise SizingError(f"a {ohm / 1e3:g} kohm bias resistor would be {length:.3g} um long, below the {model} "
                          f"least length of {least:g} um")
    return round(length, 2)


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
        f"{banks.switch_w_um:g} um {kit.devices['nmos']} switch, off node to ctap through "
        f"{banks.bias_ohm / 1e3:g} kohm",
        f"load {result.spec.load_ff:g} fF on each output; {wiring_line(design.wiring)}",
        f"{result.tried} designs tried in {result.seconds:.1f} s of CPU",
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
    if design.source is not None:
        source = design.source
        lines += ["", f"common-source resistor: {source.segments} x {kit.devices['poly_resistor']} "
                      f"w {kit.extras['poly_resistor'].width_um:g} um l {source.l_um:g} um in parallel"
                      + (f"; trickle {design.trickle.fingers} x {design.trickle.finger_w_um:g} um, "
                         f"L {design.trickle.l_um:g} um" if design.trickle else ""), "",
                  "| point | Rs (ohm) | mean source (V) | trough (V) | stress (V) | disabled tank (V) | "
                  "stress at en rise, fall (V) |", "|---|---|---|---|---|---|---|"]
        for figure in result.evaluation.figures:
            edges = (f"{figure.disabled_v:.3f} | {figure.rise_stress_v:.3f}, {figure.fall_stress_v:.3f}"
                     if figure.disabled_v is not None else "- | -")
            lines.append(f"| {figure.point.name} | {source_ohm(kit, source, figure.point):.1f} | "
                         f"{figure.source_v:.3f} | {figure.trough_v:.3f} | {figure.stress_v:.3f} | {edges} |")
    lines += ["", "| row | kind | worst | at | limit | |", "|---|---|---|---|---|---|"]
    for item in result.evaluation.rows:
        bound = ">=" if item.sense == "min" else "<="
        lines.append(f"| {item.name} | {item.kind} | {item.value:.4g}{item.unit} | {item.point} | "
                     f"{bound} {item.limit:.4g}{item.unit} | {'met' if item.passed else 'UNMET'} |")
    lines += ["", "Predicted unmet:" if result.evaluation.failed else "Every predicted row is met."]
    lines += [f"- {item.describe()}" for item in result.evaluation.failed]
    lines += ["", "Left to signoff: " + ", ".join(left_to_signoff(design)) + "."]
    if result.unsolved:
        lines += ["", f"Candidates the engine could not solve ({len(result.unsolved)}):"]
        lines += [f"- {message}" for message in result.unsolved]
    return "\n".join(lines)


def summary(result: Result) -> str:
    """One line: designs tried, CPU seconds of the search, the design in short, and its predicted misses."""
    design = result.evaluation.design
    geometry = design.spiral.geometry
    missed = ", ".join(f"{item.name} ({item.kind})" for item in result.evaluation.failed) or "none"
    return (f"{result.kit}: {result.tried} designs tried in {result.seconds:.1f} s of CPU; {geometry.turns} turns, "
            f"{geometry.outer_um:g} um, {design.itail_ma:g} mA, {design.banks.varactors} varactors a side; "
            f"predicted unmet: {missed}")


def _tuning_rises(result: Result) -> bool:
    figure = result.evaluation.figures[0]
    first = figure.codes[0]["f_ac_ghz"]
    return first[1] > first[0]


# ONE STATE
def running_state(kit: Kit, design: Design, devices: Devices, point: Point, spec: Spec, code: int,
                  vtune: float) -> dict[str, float]:
    """The running frequency, amplitude, ctap, mean source voltage, trough, Rp and differential tank
    capacitance of one code and vtune, iterated as the point's are."""
    coil = coil_at(design.spiral, kit, point)
    width = design.pair.width_um
    rs = source_ohm(kit, design.source, point)
    common = operating_common(kit, design, devices, point)
    pair_a = design.itail_ma * 1e-3 - 2 * design.banks.units_on(code) * common / design.banks.bias_ohm
    a = 0.0
    for _ in range(ITERATIONS + 1):
        grid = frequency_grid(kit, design, devices, coil, point, spec, common, a, vtune=[vtune])
        rp = float(grid["rp"][code, 0])
        new, common = amplitude(devices.pair, width, pair_a, rp, point.vdd, rs, devices.body)
        settled = abs(new - a) < 1e-3
        a = new
        if settled:
            break
    grid = frequency_grid(kit, design, devices, coil, point, spec, common, a, vtune=[vtune])
    return {"f_hz": float(grid["f"][code, 0]), "amplitude_v": a, "common_v": common, "source_v": pair_a * rs,
            "trough_v": common - a / 2, "rp_ohm": float(grid["rp"][code, 0]), "c_f": float(grid["c"][code, 0])}


def wiring_line(wiring: Wiring | None) -> str:
    if wiring is None:
        return "no wiring of the tank nets counted (no extracted layout of this kit's banks yet)"
    return (f"wiring from the last extraction: {wiring.tank_ff:g} fF on each tank node and {wiring.varactor_ff:g} fF "
            f"to vtune for each varactor unit, {wiring.between_ff:g} fF between them; beside each MIM unit "
            f"{wiring.plate_ff:g} fF per um of its side; on each floating node {wiring.node_ff:g} fF a bit and "
            f"{wiring.switch_ff:g} fF per um of switch a unit")


def load_design(path: Path, base: Spiral) -> Design:
    """The design a sizing record holds, its spiral drawn with the base spiral's settings."""
    try:
        record = json.loads(Path(path).read_text())
        coil = record["spiral"]
        spiral = spiral_from(base, Geometry(coil["turns"], coil["outer_um"], coil["width_um"], coil["space_um"]))
        source, trickle = record["source_resistor"], record["trickle"]
        return Design(spiral, record["itail_ma"],
                      Pair(**{key: record["pair"][key] for key in ("finger_w_um", "fingers", "l_um")}),
                      Mirror(**record["tail"]),
                      Banks(**{key: record["banks"][key]
                               for key in ("varactors", "mim_side_um", "switch_w_um", "bits", "bias_ohm")}),
                      SourceResistor(source["l_um"], source["segments"]) if source else None,
                      Trickle(**{key: trickle[key] for key in ("finger_w_um", "l_um", "fingers")}) if trickle else None,
                      _wiring_record(record["wiring"]))
    except OSError as error:
        raise SizingError(f"can't read sizing record {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise SizingError(f"sizing record {path} is garbled: {error!r}") from None


def _wiring_record(entry: dict | None) -> Wiring | None:
    if entry is None:
        return None
    return Wiring(**{key: float(entry[key]) for key in ("tank_ff", "varactor_ff", "between_ff", "plate_ff",
                                                        "node_ff", "switch_ff")})
