from __future__ import annotations

import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from kartank.kits import Cut, DeviceLimits, Kit, KitError, Supply, TapStack, files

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
OXIDE_RATING_V = 1.98       # the 1.8 V devices' supply plus 10%; the kit holds no machine-readable limit for them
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

def load(root: Path) -> Kit:
    kit_root = Path(root) / "sky130A"
    paths = {key: (kit_root / relative).absolute() for key, relative in FILES.items()}
    files.check_files(paths, "sky130")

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

    rules = read_rules(paths["klayout_drc"])
    cuts = cut_rules(rules)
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
        rules=rules,
        metals=METALS[1:],
        stack_metals=METALS,
        cuts={"li1": cuts["mcon"], "met1": cuts["via"], "met2": cuts["via2"], "met3": cuts["via3"]},
        tap=TapStack(
            diffusion="tap.drawing",
            implants={"p": (("psdm.drawing", rules["n/psdm.5a"]),), "n": (("nsdm.drawing", rules["n/psdm.5a"]),)},
            contacts=((cuts["licon1"], "li1"), (cuts["mcon"], "met1")),
        ),
        front={"diff": "diff.drawing", "poly": "poly.drawing", "nwell": "nwell.drawing"},
        spacing={"met1": rules["m1.2"], "met2": rules["m2.2"], "met3": rules["m3.2"]},
        extras={**{key: paths[key] for key in ("magicrc", "netgen_setup", "klayout_drc")},
                "oxide_rating_v": OXIDE_RATING_V},
    )


def cut_rules(rules: dict[str, float]) -> dict[str, Cut]:
    """Cut sizes and spacings; each landing takes the two-edge enclosure on all four sides."""
    return {
        "licon1": Cut("licon1.drawing", rules["licon.1"], rules["licon.2"], rules["licon.7"], rules["li.5"]),
        "mcon": Cut("mcon.drawing", rules["ct.1"], rules["ct.2"], rules["li.5"], rules["m1.5"]),
        "via": Cut("via.drawing", rules["via.1a"], rules["via.2"], rules["via1.5a"], rules["m2.5"], rules["via.4a"]),
        "via2": Cut("via2.drawing", rules["via2.1a"], rules["via2.2"], rules["m2.5"], rules["via2.5"]),
        "via3": Cut("via3.drawing", rules["via3.1a"], rules["via3.2"], rules["via3.5"], rules["via3.5"]),
    }


def _read(path: Path) -> str:
    return files.read_text(path, "sky130")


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
    return files.read_layers(map_path, properties_path, "sky130", MAP_LAYERS, FRONT_END_LAYERS)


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
