from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from kartank.kits import KITS, Kit

UNITS_PER_SIDE = 4          # ABBA in two rows
DUMMIES = 4                 # one at each end of both rows
MAX_FINGERS = 64
MAX_UNITS = 200
MAX_SEGMENTS = 16
MAX_VARACTOR_FINGERS = 1024     # a side, one finger a unit
MAX_BITS = 4
MIRROR_TOLERANCE = 0.01     # iref * out_units / ref_units against itail
GM_RP_MIN = 3.0


class ParamsError(ValueError):
    """A parameter file that can't be read, or a value in it that is missing, mistyped or out of range."""


@dataclass(frozen=True)
class Device:
    finger_w_um: float
    l_um: float
    fingers: int


@dataclass(frozen=True)
class Dummy:
    fingers: int


@dataclass(frozen=True)
class SourceResistor:
    l_um: float             # body length of each segment
    segments: int           # in parallel


@dataclass(frozen=True)
class Coarse:
    bits: int
    mim_side_um: float      # each unit
    switch_finger_w_um: float
    switch_l_um: float
    switch_fingers: int     # a unit
    bias_l_um: float        # body of each unit's bias resistor

    def units(self, bit: int) -> int:
        """MIM units, switch units and bias resistors of one bit, a side."""
        return 1 << bit

    @property
    def bands(self) -> list[str]:
        return [f"band{bit}" for bit in range(self.bits)]


@dataclass(frozen=True)
class Tail(Device):
    ref_units: int
    out_units: int

    @property
    def ratio(self) -> float:
        return self.out_units / self.ref_units

    @property
    def ref_fingers(self) -> int:
        return self.ref_units * self.fingers

    @property
    def out_fingers(self) -> int:
        return self.out_units * self.fingers


@dataclass(frozen=True)
class CoreParams:
    kit: str
    rp_ohm: float
    gm_rp_min: float
    iref_ma: float
    itail_ma: float
    pair: Device            # one unit, four per side
    dummy: Dummy            # one dummy, same finger width and length as the pair
    tail: Tail              # one mirror unit
    enable: Device
    source_resistor: SourceResistor | None = None      # the trough lift, on the kits that take it
    trickle: Device | None = None
    varactor: Device | None = None                     # the banks, on the kits that take them
    coarse: Coarse | None = None

    @property
    def side_fingers(self) -> int:
        return UNITS_PER_SIDE * self.pair.fingers


    @property
    def dummy_fingers(self) -> int:
        return DUMMIES * self.dummy.fingers


    @property
    def gm_min_s(self) -> float:
        return self.gm_rp_min / self.rp_ohm


# FILE LAYOUT
DEVICE_KEYS = {"finger_w_um": "width", "l_um": "length", "fingers": "fingers"}
TABLES = {                  # table -> (kit device role, key -> kind)
    "pair": ("nmos", DEVICE_KEYS),
    "dummy": ("nmos", {"fingers": "fingers"}),
    "tail": ("pmos", {**DEVICE_KEYS, "ref_units": "units", "out_units": "units"}),
    "enable": ("pmos", DEVICE_KEYS),
}
LIFT_TABLES = {             # the trough lift: common-source resistor and trickle into ctap
    "source_resistor": ("poly_resistor", {"l_um": "length", "segments": "segments"}),
    "trickle": ("pmos", DEVICE_KEYS),
}
LIFT_KITS = ("sky130",)
BANK_TABLES = {             # the fine varactor bank and the binary coarse bank
    "varactor": ("nmos", {"finger_w_um": "width", "l_um": "length", "fingers": "varactor_fingers"}),
    "coarse": ("nmos", {"bits": "bits", "mim_side_um": "mim:width", "switch_finger_w_um": "width",
                        "switch_l_um": "length", "switch_fingers": "fingers", "bias_l_um": "bias_resistor:length"}),
}
BANK_KITS = ("sky130",)
TOP_KEYS = ("rp_ohm", "gm_rp_min", "iref_ma", "itail_ma")
MAXIMA = {"fingers": MAX_FINGERS, "units": MAX_UNITS, "segments": MAX_SEGMENTS,
          "varactor_fingers": MAX_VARACTOR_FINGERS, "bits": MAX_BITS}


def kit_tables(kit: Kit) -> dict[str, tuple[str, dict[str, str]]]:
    """Device tables of a kit's parameter file: every kit's, the trough lift's and the banks' where the kit
    takes them."""
    tables = dict(TABLES)
    if kit.name in LIFT_KITS:
        tables.update(LIFT_TABLES)
    if kit.name in BANK_KITS:
        tables.update(BANK_TABLES)
    return tables


def load_params(path: str | Path, kit: Kit) -> CoreParams:
    path = Path(path)
    return parse_params(read_document(path, "parameter file"), kit, str(path))


def read_document(path: Path, what: str) -> dict:
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise ParamsError(f"can't read {what} {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ParamsError(f"{what} {path} is not valid TOML: {error}") from None


def parse_params(document: dict, kit: Kit, source: str = "parameters") -> CoreParams:
    for key in document:
        if key not in KITS:
            raise ParamsError(f"{source}: unknown key '{key}' (kit tables: {', '.join(KITS)})")
    tables = kit_tables(kit)
    table = sub_table(document, kit.name, kit.name, source)
    check_keys(table, kit.name, [*TOP_KEYS, *tables], source)

    top = {key: _number(table, key, kit.name, source) for key in TOP_KEYS}
    devices = {}
    for name, (role, keys) in tables.items():
        prefix = f"{kit.name}.{name}"
        sub = sub_table(table, name, prefix, source)
        check_keys(sub, prefix, list(keys), source)
        values = {}
        for key, kind in keys.items():
            if kind in MAXIMA:
                values[key] = _integer(sub, key, prefix, source, MAXIMA[kind])
            else:
                own_role, _, dimension = kind.rpartition(":")   # a key may name a role of its own
                values[key] = _dimension(sub, key, prefix, source, kit, own_role or role, dimension)
        devices[name] = values
    extras = {}
    if kit.name in LIFT_KITS:
        extras.update(source_resistor=SourceResistor(**devices["source_resistor"]), trickle=Device(**devices["trickle"]))
    if kit.name in BANK_KITS:
        extras.update(varactor=Device(**devices["varactor"]), coarse=Coarse(**devices["coarse"]))

    params = CoreParams(
        kit=kit.name,
        **top,
        pair=Device(**devices["pair"]),
        dummy=Dummy(**devices["dummy"]),
        tail=Tail(**devices["tail"]),
        enable=Device(**devices["enable"]),
        **extras,
    )
    _check_currents(params, kit.name, source)
    return params


# CHECKS
def sub_table(parent: dict, key: str, name: str, source: str) -> dict:
    if key not in parent:
        raise ParamsError(f"{source}: missing key '{name}'")
    value = parent[key]
    if not isinstance(value, dict):
        raise ParamsError(f"{source}: '{name}' must be a table, got {type(value).__name__}")
    return value


def check_keys(table: dict, prefix: str, expected: list[str], source: str) -> None:
    for key in table:
        if key not in expected:
            raise ParamsError(f"{source}: unknown key '{prefix}.{key}'")
    for key in expected:
        if key not in table:
            raise ParamsError(f"{source}: missing key '{prefix}.{key}'")


def _number(table: dict, key: str, prefix: str, source: str) -> float:
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{source}: '{prefix}.{key}' must be a number, got {value!r}")
    value = float(value)

    name = f"{prefix}.{key}"
    if key == "gm_rp_min" and value < GM_RP_MIN:
        raise ParamsError(f"{source}: '{name}' = {value:g} is below the start-up margin of {GM_RP_MIN:g}")
    if key != "gm_rp_min" and value <= 0:
        raise ParamsError(f"{source}: '{name}' = {value:g} must be above zero")
    return value


def _integer(table: dict, key: str, prefix: str, source: str, maximum: int) -> int:
    value = table[key]
    name = f"{prefix}.{key}"
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParamsError(f"{source}: '{name}' must be an integer, got {value!r}")
    if not 1 <= value <= maximum:
        raise ParamsError(f"{source}: '{name}' = {value} is outside 1 to {maximum}")
    return value


def _dimension(table: dict, key: str, prefix: str, source: str, kit: Kit, role: str, kind: str) -> float:
    value = table[key]
    name = f"{prefix}.{key}"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{source}: '{name}' must be a number, got {value!r}")
    if value <= 0:
        raise ParamsError(f"{source}: '{name}' = {value:g} um must be above zero")
    limits = kit.limits.get(role)
    if limits is None:
        raise ParamsError(f"{source}: '{name}' needs the {kit.name} limits of a {role}, which the kit module lacks")
    minimum = limits.min_width if kind == "width" else limits.min_length
    if value < minimum:
        raise ParamsError(f"{source}: '{name}' = {value:g} um is below the {kit.name} {role} minimum of {minimum:g} um")
    return float(value)


def _check_currents(params: CoreParams, prefix: str, source: str) -> None:
    mirrored = params.iref_ma * params.tail.ratio
    if abs(mirrored - params.itail_ma) > MIRROR_TOLERANCE * params.itail_ma:
        raise ParamsError(
            f"{source}: '{prefix}.tail.out_units' = {params.tail.out_units} with ref_units = {params.tail.ref_units} "
            f"mirrors {mirrored:g} mA, not itail_ma = {params.itail_ma:g} mA within {MIRROR_TOLERANCE:.0%}"
        )
