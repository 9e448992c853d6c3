from __future__ import annotations

import importlib
import os
from dataclasses import dataclass, field
from pathlib import Path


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


KITS = ("sky130",)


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
