from __future__ import annotations

import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from kartank.kits import DeviceLimits, Kit, KitError, Supply

FILES = {
    "generators": "libs.tech/magic/sky130A.tcl",
    "magicrc": "libs.tech/magic/sky130A.magicrc",
    "model_lib": "libs.tech/combined/sky130.lib.spice",
    "layer_map": "libs.tech/klayout/tech/sky130A.map",
    "layer_properties": "libs.tech/klayout/tech/sky130A.lyp",
    "klayout_drc": "libs.tech/klayout/drc/sky130A.lydrc",
    "netgen_setup": "libs.tech/netgen/sky130A_setup.tcl",
}

DEVICES = {
    "nmos": "sky130_fd_pr__nfet_01v8",
    "pmos": "sky130_fd_pr__pfet_01v8",
    "varactor": "sky130_fd_pr__cap_var_lvt",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}

SUPPLY = Supply(1.8, 1.62, 1.98)
PROCESSES = ("tt", "ss", "ff")

METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
CUTS = ("mcon", "via", "via2", "via3", "via4")
MAP_LAYERS = tuple(f"{metal}.{purpose}" for metal in METALS for purpose in ("drawing", "pin", "label")) + tuple(
    f"{cut}.drawing" for cut in CUTS
)
FRONT_END_LAYERS = (
    "nwell.drawing",
    "diff.drawing",
    "tap.drawing",
    "poly.drawing",
    "licon1.drawing",
    "nsdm.drawing",
    "psdm.drawing",
    "npc.drawing",
    "prBoundary.boundary",
)

RULES = (
    "nwell.1", "nwell.2a",
    "difftap.1", "difftap.3", "difftap.8", "difftap.9", "difftap.10", "difftap.11",
    "poly.1a", "poly.2", "poly.7", "poly.8",
    "npc.1", "n/psdm.5a", "n/psdm.5b",
    "licon.1", "licon.2", "licon.5", "licon.7", "licon.8", "licon.11", "licon.14", "licon.15",
    "li.1", "li.3", "li.5",
    "ct.1", "ct.2",
    "m1.1", "m1.2", "m1.4", "m1.5",
    "via.1a", "via.2", "via.4a", "via1.5a",
    "m2.1", "m2.2", "m2.4", "m2.5",
    "via2.1a", "via2.2", "via2.4", "via2.5",
    "m3.1", "m3.2", "m3.4",
    "via3.1a", "via3.2", "via3.4", "via3.5",
    "m4.1", "m4.2", "m4.3",
    "via4.1a", "via4.2", "via4.4",
    "m5.1", "m5.2", "m5.3",
)

MAP_DRAWING = {"NET", "SPNET", "VIA"}
MAP_PIN = {"PIN", "LEFPIN"}


def load(root: Path) -> Kit:
    kit_root = Path(root) / "sky130A"
    paths = {key: (kit_root / relative).absolute() for key, relative in FILES.items()}
    for path in paths.values():
        if not path.is_file():
            raise KitError(f"sky130 kit file missing: {path}")

    generators = _read(paths["generators"])
    limits = {
        "nmos": generator_limits(generators, DEVICES["nmos"], paths["generators"]),
        "pmos": generator_limits(generators, DEVICES["pmos"], paths["generators"]),
    }

    model_lib = paths["model_lib"]
    sections = model_sections(model_lib)
    for process in PROCESSES:
        if process not in sections:
            raise KitError(f"model library {model_lib} has no section '{process}'")

    return Kit(
        name="sky130",
        signoff_kit="sky130",
        root=kit_root,
        devices=dict(DEVICES),
        limits=limits,
        supply=SUPPLY,
        model_lib=model_lib,
        model_lines={section: f'.lib "{model_lib}" {section}' for section in sections},
        layers=read_layers(paths["layer_map"], paths["layer_properties"]),
        rules=read_rules(paths["klayout_drc"]),
        extras={key: paths[key] for key in ("magicrc", "netgen_setup", "klayout_drc")},
    )


def _read(path: Path) -> str:
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"can't read sky130 kit file {path}: {error}") from None


# DEVICE LIMITS

def generator_limits(text: str, device: str, path: Path) -> DeviceLimits:
    start = text.find(f"proc sky130::{device}_defaults ")
    if start < 0:
        raise KitError(f"{path} has no generator defaults for {device}")
    body = text[start:text.find("\n}", start)]
    values = {}
    for key in ("wmin", "lmin"):
        match = re.search(rf"\s{key}\s+([0-9.]+)\s", body)
        if not match:
            raise KitError(f"{path}: generator defaults for {device} have no {key}")
        values[key] = float(match.group(1))
    return DeviceLimits(min_width=values["wmin"], min_length=values["lmin"])


# MODELS

def model_sections(path: Path) -> list[str]:
    return re.findall(r"^\s*\.lib\s+(\S+)\s*$", _read(path), re.M | re.I)


# LAYERS

def read_layers(map_path: Path, properties_path: Path) -> dict[str, tuple[int, int]]:
    from_map = _map_layers(map_path)
    for name in MAP_LAYERS:
        if name not in from_map:
            raise KitError(f"layer map {map_path} has no layer {name}")

    from_properties = _property_layers(properties_path)
    layers = dict(from_properties)
    layers.update(from_map)

    # The two files disagree on a few pin and label numbers (pwell.label, via.pin, via2.pin).
    # Such names are left out, so nothing is drawn on a number that one kit file contradicts.
    for name, number in from_map.items():
        other = from_properties.get(name, number)
        if other != number:
            if name in MAP_LAYERS or name in FRONT_END_LAYERS:
                raise KitError(f"{map_path} and {properties_path} disagree on layer {name}: {number} against {other}")
            del layers[name]

    for name in FRONT_END_LAYERS:
        if name not in layers:
            raise KitError(f"layer properties {properties_path} have no layer {name}")
    return layers


def _map_layers(path: Path) -> dict[str, tuple[int, int]]:
    layers: dict[str, tuple[int, int]] = {}
    for number, line in enumerate(_read(path).splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 4 or not (fields[2].isdigit() and fields[3].isdigit()):
            raise KitError(f"layer map {path} line {number} is garbled: {line.strip()!r}")
        layer, purposes, gds = fields[0], fields[1].split(","), (int(fields[2]), int(fields[3]))

        names = []
        if layer == "NAME":
            names = [item.split("/")[0] + ".label" for item in purposes if item.endswith("/LABEL")]
        elif MAP_DRAWING.intersection(purposes):
            names = [f"{layer}.drawing"]
        elif MAP_PIN.intersection(purposes):
            names = [f"{layer}.pin"]

        for name in names:
            if layers.setdefault(name, gds) != gds:
                raise KitError(f"layer map {path} line {number} gives {name} as {gds}, earlier {layers[name]}")
    return layers


def _property_layers(path: Path) -> dict[str, tuple[int, int]]:
    try:
        tree = ElementTree.fromstring(_read(path))
    except ElementTree.ParseError as error:
        raise KitError(f"can't parse layer properties {path}: {error}") from None

    layers: dict[str, tuple[int, int]] = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").split(" - ")[0].strip()
        source = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", entry.findtext("source") or "")
        if re.fullmatch(r"\w+\.\w+", name) and source:
            layers.setdefault(name, (int(source.group(1)), int(source.group(2))))
    return layers


# RULES

OUTPUT = re.compile(r"""\.output\(\s*(["'])(.+?)\1\s*,\s*(["'])(.*?)\3\s*\)""", re.S)
VALUE = re.compile(r":\s*(\d*\.?\d+)\s*um²?\s*$")
COPPER_BRANCH = re.compile(r"^\s*if\s+\w+_flow\s*=\s*CU\s*$.*?^\s*end\b", re.M | re.S)


def read_rules(deck: Path, required: tuple[str, ...] = RULES) -> dict[str, float]:
    text = _read(deck)
    if text.lstrip().startswith("<?xml"):
        try:
            text = ElementTree.fromstring(text).findtext("text") or ""
        except ElementTree.ParseError as error:
            raise KitError(f"can't parse DRC deck {deck}: {error}") from None

    # Copper back-end branches never run for SKY130A (CU is false), so their rules are left out.
    text = COPPER_BRANCH.sub("", text)

    rules: dict[str, float] = {}
    for match in OUTPUT.finditer(text):
        value = VALUE.search(match.group(4))
        if value:
            name = match.group(2)
            rules[name] = max(rules.get(name, 0.0), float(value.group(1)))  # repeated rule: largest value
    for name in required:
        if name not in rules:
            raise KitError(f"DRC deck {deck} has no value for rule {name}")
    return rules
