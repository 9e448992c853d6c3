from __future__ import annotations

import importlib
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

GRID = 0.005                # um, drawing grid of both kits


class KitError(Exception):
    """A kit that is unknown, missing on this machine, or whose files can't be read."""


@dataclass(frozen=True)
class Supply:
    nominal: float
    minimum: float
    maximum: float


@dataclass(frozen=True)
class DeviceLimits:
    min_width: float        # um, per finger
    min_length: float       # um


@dataclass(frozen=True)
class Cut:
    layer: str              # cut layer, such as "via.drawing"
    size: float
    space: float
    below: float            # enclosure by the lower layer, on the two wide sides
    above: float            # enclosure by the upper layer, on the two wide sides
    narrow: float = 0.0     # enclosure by the lower layer on the other two sides

    def landing(self, lower: bool) -> float:
        """Side of a square pad that encloses the cut on every side by the larger enclosure."""
        return round(math.ceil((self.size + 2 * (self.below if lower else self.above)) / GRID - 1e-6) * GRID, 3)


@dataclass(frozen=True)
class TapStack:
    """Layers of a tap ring: its diffusion, the implants of each kind grown past it, and the contacts up
    to the first routing metal, each as a cut and the metal it lands on."""

    diffusion: str
    implants: dict[str, tuple[tuple[str, float], ...]]     # "p" or "n" -> (layer, growth past the diffusion)
    contacts: tuple[tuple[Cut, str], ...]                   # bottom up


@dataclass(frozen=True)
class GateContact:
    """Rules of the gate contacts drawn beside PCells that have none, in um."""

    size: float
    space: float
    poly_enclosure: float
    to_diffusion: float     # contact on poly to diffusion
    poly_to_diffusion: float
    metal_endcap: float     # metal 1 past the contact
    metal_space: float


@dataclass(frozen=True)
class CoilMetal:
    """A metal of the spiral, with its values at each metal corner (-1 low, 0 typical, 1 high)."""

    name: str                               # the kit's metal, such as "met5"
    thickness_um: float
    sheet_ohm: dict[int, float]             # metal_res corner -> ohm per square at tnom_c
    tc1: float                              # 1/K
    tc2: float                              # 1/K^2
    tnom_c: float
    area_af_um2: dict[int, float]           # metal_cap corner -> capacitance to substrate
    perimeter_af_um: dict[int, float]       # metal_cap corner -> fringe capacitance to substrate


@dataclass(frozen=True)
class CoilStack:
    """The spiral's turn metal, its underpass metal and the cut between them."""

    turns: CoilMetal
    underpass: CoilMetal
    via_ohm: dict[int, float]               # metal_res corner -> one cut from underpass to turns
    via_tc1: float | None                   # 1/K; None where the kit states none
    via_tc2: float | None                   # 1/K^2
    via_tnom_c: float
    overlap_af_um2: dict[int, float]        # metal_cap corner -> turns over underpass


@dataclass(frozen=True)
class MimCap:
    """The coarse bank's MIM capacitor at each capacitance corner (-1 low, 0 typical, 1 high), as the kit's
    models resolve it: area term on the drawn sides grown by grow_um, plus a term on the drawn perimeter."""

    area_f_um2: dict[int, float]
    perimeter_f_um: dict[int, float]
    grow_um: dict[int, float]
    bottom_af_um2: dict[int, float]         # bottom plate to substrate, from Magic's extraction styles
    bottom_metal: str

    def capacitance(self, width_um: float, length_um: float, corner: int = 0) -> float:
        grow = self.grow_um[corner]
        return (self.area_f_um2[corner] * (width_um + grow) * (length_um + grow)
                + self.perimeter_f_um[corner] * 2 * (width_um + length_um))

    def bottom_f(self, width_um: float, length_um: float, corner: int = 0) -> float:
        return self.bottom_af_um2[corner] * width_um * length_um * 1e-18


@dataclass(frozen=True)
class PolyResistor:
    """A poly resistor of fixed drawn width as the kit's subcircuit resolves it: a head term over the
    effective width and a body term over the effective length, with the body's temperature coefficients.
    Sheet and head values are held at each resistor corner (-1 low, 0 typical, 1 high), the critical
    dimension's shift at each process corner."""

    width_um: float
    body_ohm_sq: dict[int, float]
    head_ohm_um: dict[int, float]           # head sheet value times its corner scale
    head_grow_um: float                     # head width beyond the effective width
    length_grow_um: float                   # effective length beyond the drawn length
    width_shift_um: float                   # effective width beside the drawn width at zero shift
    shift_per_cd: float                     # effective width per metre of the process's poly shift
    polycd_m: dict[str, float]              # process -> poly critical-dimension shift
    tc1: float
    tc2: float
    tnom_c: float

    def resistance(self, l_um: float, segments: int, corner: int, process: str, temp_c: float) -> float:
        """Ohms of `segments` parallel segments of body length l_um."""
        if l_um <= 0 or segments < 1:
            raise KitError(f"a poly resistor needs a positive length and at least one segment, got {l_um:g} um "
                           f"and {segments}")
        try:
            shift = self.polycd_m[process]
            body, head = self.body_ohm_sq[corner], self.head_ohm_um[corner]
        except KeyError as error:
            raise KitError(f"no poly resistor value at {error.args[0]!r}") from None
        width = self.width_um + self.width_shift_um + self.shift_per_cd * shift
        dt = temp_c - self.tnom_c
        body_ohm = body * (l_um + self.length_grow_um) / width * (1 + self.tc1 * dt + self.tc2 * dt * dt)
        return (head / (width + self.head_grow_um) + body_ohm) / segments


@dataclass(frozen=True)
class Kit:
    name: str                                   # kartank's name: "sky130" or "ihp"
    signoff_kit: str                            # signoff's name: "sky130" or "ihp-sg13g2"
    root: Path                                  # $PDK_ROOT/<kit>
    devices: dict[str, str]                     # role -> model name
    limits: dict[str, DeviceLimits]             # role -> smallest drawable device
    supply: Supply
    model_lib: Path
    model_lines: dict[str, str]                 # process corner -> SPICE lines that load the models
    layers: dict[str, tuple[int, int]]          # "met1.drawing" -> (68, 20)
    rules: dict[str, float]                     # rule name -> um
    metals: tuple[str, ...] = ()                # routing metals from metal 1 up
    stack_metals: tuple[str, ...] = ()            # every metal, lowest first, as an abstract lists them
    cuts: dict[str, Cut] = field(default_factory=dict)     # lower metal -> cut to the next metal
    tap: TapStack | None = None
    gate_contact: GateContact | None = None     # for devices whose generator draws no gate contacts
    coil: CoilStack | None = None               # metals of the spiral
    front: dict[str, str] = field(default_factory=dict)    # role (diff, poly, nwell) -> layer
    spacing: dict[str, float] = field(default_factory=dict)  # metal -> least space
    label_purpose: str = "label"                # purpose of the port texts that Magic reads
    spice_init: str = ""                        # .spiceinit lines the models need
    spice_env: dict[str, str] = field(default_factory=dict)
    extras: dict[str, object] = field(default_factory=dict)

    def layer(self, name: str) -> tuple[int, int]:
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer '{name}'") from None

    def rule(self, name: str) -> float:
        try:
            return self.rules[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no rule '{name}'") from None

    def spice_models(self, process: str) -> str:
        try:
            return self.model_lines[process]
        except KeyError:
            raise KitError(f"kit {self.name} has no process corner '{process}'") from None

    def metal(self, n: int) -> str:
        if not 1 <= n <= len(self.metals):
            raise KitError(f"kit {self.name} has no metal {n}")
        return self.metals[n - 1]

    def cut(self, lower: str) -> Cut:
        try:
            return self.cuts[lower]
        except KeyError:
            raise KitError(f"kit {self.name} has no cut above '{lower}'") from None

    def role(self, name: str) -> str:
        try:
            return self.front[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer for the role '{name}'") from None

    def space(self, metal: str) -> float:
        try:
            return self.spacing[metal]
        except KeyError:
            raise KitError(f"kit {self.name} has no spacing rule for '{metal}'") from None


KITS = ("sky130", "ihp")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def load_kit(name: str, root: Path | None = None) -> Kit:
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': this machine has {', '.join(KITS)}")
    module = importlib.import_module(f"kartank.kits.{name}")
    return module.load(root or pdk_root())
