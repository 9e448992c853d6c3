from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from kartank.kits import KITS, KitError, load_kit
from kartank.params import ParamsError, check_keys, read_document, sub_table

# RANGES THE ENGINE CAN SIZE
BAND_EDGE_GHZ = (1.5, 6.0)
BAND_WIDTH_MAX = 0.20               # high less low, as a fraction of the centre
TEMPERATURE_C = (-40.0, 125.0)      # the span of the device tables
CURRENT_MAX_MA = 20.0               # above zero
AREA_MAX_MM2 = 4.0                  # above zero
PHASE_NOISE_DBC_HZ = (-160.0, -60.0)
OFFSET_MAX_MHZ = 100.0              # above zero
AMPLITUDE_MV = (100.0, 2000.0)     # least differential peak
LOAD_FF = (0.0, 1000.0)             # 0 leaves the tank unloaded
LOAD_DEFAULT_FF = 50.0

# Derived ends are rounded before they are compared, so that 1.8 V less 10% meets the kit's 1.62 V
# exactly instead of falling a rounding error below it.
DIGITS = 9


class SpecError(ParamsError):
    """A specification that can't be read, or a key in it that is unknown, missing, mistyped or out of range."""


@dataclass(frozen=True)
class Band:
    low_ghz: float
    high_ghz: float

    @property
    def centre_ghz(self) -> float:
        return (self.low_ghz + self.high_ghz) / 2

    @property
    def width_fraction(self) -> float:
        return round((self.high_ghz - self.low_ghz) / self.centre_ghz, DIGITS)


@dataclass(frozen=True)
class Supply:
    nominal_v: float
    tolerance_pct: float            # each side of the nominal

    @property
    def low_v(self) -> float:
        return round(self.nominal_v * (1 - self.tolerance_pct / 100), DIGITS)

    @property
    def high_v(self) -> float:
        return round(self.nominal_v * (1 + self.tolerance_pct / 100), DIGITS)


@dataclass(frozen=True)
class TemperatureSpan:
    low_c: float
    high_c: float


@dataclass(frozen=True)
class PhaseNoise:
    max_dbc_hz: float
    offset_mhz: float


@dataclass(frozen=True)
class Spec:
    kit: str
    band: Band
    supply: Supply
    temperature: TemperatureSpan
    current_max_ma: float           # core current from vdd
    area_max_mm2: float
    phase_noise: PhaseNoise
    amplitude_min_mv: float         # least differential peak
    load_ff: float                  # on outp and on outn


# FILE LAYOUT
TABLES = {
    "band": ("low_ghz", "high_ghz"),
    "supply": ("nominal_v", "tolerance_pct"),
    "temperature": ("low_c", "high_c"),
    "current": ("max_ma",),
    "area": ("max_mm2",),
    "phase_noise": ("max_dbc_hz", "offset_mhz"),
    "amplitude": ("min_mv",),
}
OPTIONAL_TABLE = "load"
LOAD_KEY = "capacitance_ff"


def load_spec(path: str | Path, kit: str) -> Spec:
    path = Path(path)
    return parse_spec(_read(path), kit, str(path))


def load_specs(path: str | Path) -> list[Spec]:
    """One Spec for each kit the file lists, in its order."""
    path = Path(path)
    document = _read(path)
    return [parse_spec(document, kit, str(path)) for kit in _kits(document, str(path))]


def _read(path: Path) -> dict:
    try:
        return read_document(path, "specification")
    except ParamsError as error:
        raise SpecError(str(error)) from None


def parse_spec(document: dict, kit: str, source: str = "specification") -> Spec:
    try:
        return _parse(document, kit, source)
    except SpecError:
        raise
    except ParamsError as error:
        raise SpecError(str(error)) from None


def _parse(document: dict, kit: str, source: str) -> Spec:
    for key in document:
        if key not in ("kits", *TABLES, OPTIONAL_TABLE):
            raise SpecError(f"{source}: unknown key '{key}'")
    kits = _kits(document, source)
    if kit not in KITS:
        raise SpecError(f"{source}: kit '{kit}' is not on this machine (kits here: {', '.join(KITS)})")
    if kit not in kits:
        raise SpecError(f"{source}: 'kits' does not list {kit} (it lists {', '.join(kits)})")

    tables = {}
    for name, keys in TABLES.items():
        table = sub_table(document, name, name, source)
        check_keys(table, name, list(keys), source)
        tables[name] = table

    # Band
    band = tables["band"]
    low, high = (_number(band, key, "band", source) for key in ("low_ghz", "high_ghz"))
    _within(low, BAND_EDGE_GHZ, "band.low_ghz", "GHz", source)
    _within(high, BAND_EDGE_GHZ, "band.high_ghz", "GHz", source)
    if not low < high:
        raise SpecError(f"{source}: 'band.low_ghz' = {low:g} GHz must be below 'band.high_ghz' = {high:g} GHz")
    band = Band(low, high)
    if band.width_fraction > BAND_WIDTH_MAX:
        raise SpecError(
            f"{source}: 'band.low_ghz' = {low:g} to 'band.high_ghz' = {high:g} GHz is {band.width_fraction:.1%} "
            f"of its centre, wider than the sizable {BAND_WIDTH_MAX:.0%}")

    supply = _supply(tables["supply"], kits, kit, source)

    # Temperature
    span = tables["temperature"]
    low_c, high_c = (_number(span, key, "temperature", source) for key in ("low_c", "high_c"))
    _within(low_c, TEMPERATURE_C, "temperature.low_c", "C", source)
    _within(high_c, TEMPERATURE_C, "temperature.high_c", "C", source)
    if not low_c < high_c:
        raise SpecError(
            f"{source}: 'temperature.low_c' = {low_c:g} C must be below 'temperature.high_c' = {high_c:g} C")

    # Limits
    current = _positive(tables["current"], "max_ma", "current", CURRENT_MAX_MA, "mA", source)
    area = _positive(tables["area"], "max_mm2", "area", AREA_MAX_MM2, "mm2", source)
    noise = tables["phase_noise"]
    phase_noise = _number(noise, "max_dbc_hz", "phase_noise", source)
    _within(phase_noise, PHASE_NOISE_DBC_HZ, "phase_noise.max_dbc_hz", "dBc/Hz", source)
    offset = _positive(noise, "offset_mhz", "phase_noise", OFFSET_MAX_MHZ, "MHz", source)
    amplitude = _number(tables["amplitude"], "min_mv", "amplitude", source)
    _within(amplitude, AMPLITUDE_MV, "amplitude.min_mv", "mV", source)

    return Spec(
        kit=kit,
        band=band,
        supply=supply,
        temperature=TemperatureSpan(low_c, high_c),
        current_max_ma=current,
        area_max_mm2=area,
        phase_noise=PhaseNoise(phase_noise, offset),
        amplitude_min_mv=amplitude,
        load_ff=_load(document, source),
    )


# PARTS
def _kits(document: dict, source: str) -> list[str]:
    if "kits" not in document:
        raise SpecError(f"{source}: missing key 'kits'")
    kits = document["kits"]
    if not isinstance(kits, list) or not kits or not all(isinstance(name, str) for name in kits):
        raise SpecError(f"{source}: 'kits' must be a list of kit names, got {kits!r}")
    for name in kits:
        if name not in KITS:
            raise SpecError(f"{source}: 'kits' names {name}, which is not on this machine "
                            f"(kits here: {', '.join(KITS)})")
    if len(set(kits)) != len(kits):
        raise SpecError(f"{source}: 'kits' lists a kit twice: {', '.join(kits)}")
    return kits


def _supply(table: dict, kits: list[str], kit: str, source: str) -> Supply:
    nominal = sub_table(table, "nominal_v", "supply.nominal_v", source)
    check_keys(nominal, "supply.nominal_v", kits, source)
    nominal_key = f"supply.nominal_v.{kit}"
    supply = Supply(_number(nominal, kit, "supply.nominal_v", source),
                    _number(table, "tolerance_pct", "supply", source))
    if supply.tolerance_pct <= 0:
        raise SpecError(f"{source}: 'supply.tolerance_pct' = {supply.tolerance_pct:g} % must be above 0")

    # A kit listed in the file but absent under $PDK_ROOT fails here.
    try:
        device = load_kit(kit).supply
    except KitError as error:
        raise SpecError(f"{source}: 'kits' names {kit}, which can't be loaded: {error}") from None
    if supply.low_v < device.minimum or supply.high_v > device.maximum:
        raise SpecError(
            f"{source}: '{nominal_key}' = {supply.nominal_v:g} V with 'supply.tolerance_pct' = "
            f"{supply.tolerance_pct:g} % spans {supply.low_v:g} to {supply.high_v:g} V, outside the {kit} core "
            f"device range of {device.minimum:g} to {device.maximum:g} V")
    return supply


def _load(document: dict, source: str) -> float:
    if OPTIONAL_TABLE not in document:
        return LOAD_DEFAULT_FF
    table = sub_table(document, OPTIONAL_TABLE, OPTIONAL_TABLE, source)
    for key in table:
        if key != LOAD_KEY:
            raise SpecError(f"{source}: unknown key '{OPTIONAL_TABLE}.{key}'")
    if LOAD_KEY not in table:
        return LOAD_DEFAULT_FF
    value = _number(table, LOAD_KEY, OPTIONAL_TABLE, source)
    _within(value, LOAD_FF, f"{OPTIONAL_TABLE}.{LOAD_KEY}", "fF", source)
    return value


# CHECKS
def _number(table: dict, key: str, prefix: str, source: str) -> float:
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{source}: '{prefix}.{key}' must be a number, got {value!r}")
    return float(value)


def _within(value: float, limits: tuple[float, float], name: str, unit: str, source: str) -> None:
    low, high = limits
    if not low <= value <= high:
        raise SpecError(f"{source}: '{name}' = {value:g} {unit} is outside the sizable {low:g} to {high:g} {unit}")


def _positive(table: dict, key: str, prefix: str, maximum: float, unit: str, source: str) -> float:
    value = _number(table, key, prefix, source)
    name = f"{prefix}.{key}"
    if not 0 < value <= maximum:
        raise SpecError(f"{source}: '{name}' = {value:g} {unit} is outside the sizable range, above 0 and at most "
                        f"{maximum:g} {unit}")
    return value
