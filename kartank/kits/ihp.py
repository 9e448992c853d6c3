from __future__ import annotations

import json
import re
import shutil
import subprocess
from pathlib import Path

from kartank.kits import Cut, DeviceLimits, GateContact, Kit, KitError, Supply, TapStack, files

FILES = {
    "spiceinit": "libs.tech/ngspice/.spiceinit",
    "model_lib": "libs.tech/ngspice/models/cornerMOSlv.lib",
    "mos_parameters": "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
    "layer_map": "libs.tech/klayout/tech/sg13g2.map",
    "layer_properties": "libs.tech/klayout/tech/sg13g2.lyp",
    "tech_parameters": "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",
    "pcell_autorun": "libs.tech/klayout/tech/pymacros/autorun.lym",
    "magicrc": "libs.tech/magic/ihp-sg13g2.magicrc",
    "netgen_setup": "libs.tech/netgen/ihp-sg13g2_setup.tcl",
    "process_spec": "libs.doc/doc/SG13G2_os_process_spec.pdf",
}

DEVICES = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
    "varactor": "sg13_lv_pmos",
    "mim": "cap_cmim",
}
PCELLS = {"nmos": "nmos", "pmos": "pmos"}       # role -> PCell of the SG13_dev library
PCELL_LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

SUPPLY = Supply(1.2, 1.08, 1.32)
PROCESSES = ("tt", "ss", "ff")
MODEL_SECTION = "mos_{process}"

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4")
MAP_LAYERS = tuple(f"{metal}.{purpose}" for metal in METALS for purpose in ("drawing", "pin")) + tuple(
    f"{via}.drawing" for via in VIAS
)
FRONT_END_LAYERS = (
    "Activ.drawing",
    "GatPoly.drawing",
    "Cont.drawing",
    "NWell.drawing",
    "pSD.drawing",
    "Substrate.drawing",
    *(f"{metal}.text" for metal in METALS),
)

RULES = (
    "Act_b",
    "Gat_c", "Gat_d",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f",
    "pSD_c", "pSD_c1", "pSD_d",
    "NW_c", "NW_d", "NW_e", "NW_f",
    "M1_a", "M1_b", "M1_c", "M1_c1",
    "V1_a", "V1_b", "V1_c", "V1_c1",
    "Mn_a", "Mn_b", "Mn_c", "Mn_c1",
    "Vn_a", "Vn_b", "Vn_c", "Vn_c1",
)

# Temperature coefficients of the TopMetal sheet resistances, in 1/K. No machine-readable file of the
# kit holds them, so they are cited from "SG13G2 Process Specification", section 2.13 (TC1RSTM1 and
# TC1RSTM2), and a test reads that section of the kit's own copy of the document.
PROCESS_SPEC_SECTION = "2.13"
TEMPERATURE_COEFFICIENTS = {"TC1RSTM1": 3700e-6, "TC1RSTM2": 3800e-6}


def load(root: Path) -> Kit:
    kit_root = Path(root) / "ihp-sg13g2"
    paths = {key: (kit_root / relative).absolute() for key, relative in FILES.items()}
    files.check_files(paths, "ihp")

    parameters = tech_parameters(paths["tech_parameters"])
    rules = read_rules(paths["tech_parameters"], parameters)
    limits = {role: device_limits(parameters, role, paths["tech_parameters"]) for role in ("nmos", "pmos")}

    model_lib = paths["model_lib"]
    sections = model_sections(model_lib)
    model_lines = {}
    for process in PROCESSES:
        section = MODEL_SECTION.format(process=process)
        if section not in sections:
            raise KitError(f"model library {model_lib} has no section '{section}'")
        model_lines[process] = f'.lib "{model_lib}" {section}'

    cuts = cut_rules(rules)
    klayout = kit_root / "libs.tech" / "klayout"
    return Kit(
        name="ihp",
        signoff_kit="ihp-sg13g2",
        root=kit_root,
        devices=dict(DEVICES),
        limits=limits,
        supply=SUPPLY,
        model_lib=model_lib,
        model_lines=model_lines,
        layers=files.read_layers(paths["layer_map"], paths["layer_properties"], "ihp", MAP_LAYERS, FRONT_END_LAYERS),
        rules=rules,
        metals=METALS,
        stack_metals=METALS,
        cuts={"Metal1": cuts["Via1"], "Metal2": cuts["Via2"], "Metal3": cuts["Via3"], "Metal4": cuts["Via4"]},
        tap=TapStack(
            diffusion="Activ.drawing",
            # A p+ tap is a substrate tie only under the Substrate marker, which Magic's extraction
            # needs to join the ring to the devices' bulk; an n tap in the well takes no implant.
            implants={"p": (("pSD.drawing", rules["pSD_c1"]), ("Substrate.drawing", 0.0)), "n": ()},
            contacts=((cuts["Cont"], "Metal1"),),
        ),
        gate_contact=GateContact(
            size=rules["Cnt_a"], space=rules["Cnt_b"], poly_enclosure=rules["Cnt_d"], to_diffusion=rules["Cnt_e"],
            poly_to_diffusion=rules["Gat_d"], metal_endcap=rules["M1_c1"], metal_space=rules["M1_b"],
        ),
        front={"diff": "Activ.drawing", "poly": "GatPoly.drawing", "contact": "Cont.drawing",
               "nwell": "NWell.drawing"},
        spacing={"Metal1": rules["M1_b"], **{metal: rules["Mn_b"] for metal in METALS[1:5]}},
        label_purpose="text",
        spice_init=files.read_text(paths["spiceinit"], "ihp"),
        spice_env={"PDK_ROOT": str(kit_root.parent), "PDK": kit_root.name},
        extras={
            "magicrc": paths["magicrc"],
            "netgen_setup": paths["netgen_setup"],
            "process_spec": paths["process_spec"],
            "klayout_path": f"{klayout / 'tech'}:{klayout}",
            "pcell_library": PCELL_LIBRARY,
            "pcells": dict(PCELLS),
            "technology": TECHNOLOGY,
            "temperature_coefficients": dict(TEMPERATURE_COEFFICIENTS),
            "oxide_rating_v": oxide_rating(paths["mos_parameters"]),
        },
    )


def cut_rules(rules: dict[str, float]) -> dict[str, Cut]:
    """Cut sizes and spacings; each landing takes the endcap enclosure on all four sides, and the
    narrow landing of Via1 the plain Metal1 enclosure left and right."""
    vias = {via: Cut(f"{via}.drawing", rules["Vn_a"], rules["Vn_b"], rules["Vn_c1"], rules["Mn_c1"]) for via in VIAS[1:]}
    return {
        "Cont": Cut("Cont.drawing", rules["Cnt_a"], rules["Cnt_b"], rules["Cnt_c"], rules["M1_c1"]),
        "Via1": Cut("Via1.drawing", rules["V1_a"], rules["V1_b"], rules["V1_c1"], rules["Mn_c1"], rules["V1_c"]),
        **vias,
    }


# TECHNOLOGY PARAMETERS OF THE PCELLS

def tech_parameters(path: Path) -> dict[str, object]:
    try:
        parameters = json.loads(files.read_text(path, "ihp"))["techParams"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise KitError(f"can't read the technology parameters in {path}: {error!r}") from None
    if not isinstance(parameters, dict):
        raise KitError(f"{path}: techParams is not a table")
    return parameters


def read_rules(path: Path, parameters: dict[str, object], required: tuple[str, ...] = RULES) -> dict[str, float]:
    """Every numeric rule of the technology parameters, in um, by the layout rules' names with '_'
    for '.', such as Cnt_a for Cnt.a."""
    rules = {name: float(value) for name, value in parameters.items()
             if isinstance(value, (int, float)) and not isinstance(value, bool)}
    for name in required:
        if name not in rules:
            raise KitError(f"technology parameters {path} have no value for rule {name}")
    return rules


def device_limits(parameters: dict[str, object], role: str, path: Path) -> DeviceLimits:
    values = {}
    for key in ("minW", "minL"):
        name = f"{role}_{key}"
        text = parameters.get(name)
        match = re.fullmatch(r"\s*(\d+(?:\.\d*)?|\.\d+)u\s*", text) if isinstance(text, str) else None
        if not match:
            raise KitError(f"technology parameters {path} have no length in um for {name}: {text!r}")
        values[key] = float(match.group(1))
    return DeviceLimits(min_width=values["minW"], min_length=values["minL"])


# MODELS

def model_sections(path: Path) -> list[str]:
    return [name.lower() for name in re.findall(r"^\s*\.lib\s+(\S+)\s*$", files.read_text(path, "ihp"), re.M | re.I)]


def oxide_rating(path: Path) -> float:
    """Least of the lv MOS models' VGS_MAX, VGD_MAX and VGB_MAX over every model card, in V."""
    text = files.read_text(path, "ihp")
    values = [float(v) for v in re.findall(r"\bV(?:GS|GD|GB)_MAX\s*=\s*([0-9]*\.?[0-9]+)", text, re.I)]
    if not values:
        raise KitError(f"{path} gives no VGS_MAX, VGD_MAX or VGB_MAX")
    return min(values)


# PROCESS SPECIFICATION

def process_spec_values(pdf: Path, section: str, names: tuple[str, ...]) -> dict[str, float]:
    """Values of named parameters in one section of the process specification, as printed in its
    'Target' column."""
    return section_values(process_spec_text(pdf), section, names, str(pdf))


def process_spec_text(pdf: Path) -> str:
    """The document as text, by pdftotext from poppler-utils."""
    binary = shutil.which("pdftotext")
    if binary is None:
        raise KitError("pdftotext is not on PATH (Debian package poppler-utils)")
    try:
        result = subprocess.run([binary, "-layout", str(pdf), "-"], capture_output=True, text=True,
                                encoding="utf-8", errors="replace", timeout=60)
    except subprocess.TimeoutExpired:
        raise KitError(f"pdftotext ran longer than 60 s on {pdf}") from None
    if result.returncode != 0:
        raise KitError(f"pdftotext can't read {pdf}: {result.stderr.strip()[:200]}")
    return result.stdout


def section_values(text: str, section: str, names: tuple[str, ...], source: str) -> dict[str, float]:
    heading = re.compile(rf"^{re.escape(section)}\s+\S.*$", re.M)
    starts = [m for m in heading.finditer(text) if not re.search(r"\.{5}", m.group(0))]   # not the contents
    if not starts:
        raise KitError(f"{source} has no section {section}")
    start = starts[0].end()
    # The section ends at the next heading of its level or above (2.14 or 3 after 2.13), whose title
    # may start in lower case (2.3 iNMOS).
    parts = [int(part) for part in section.split(".")]
    successors = [".".join(map(str, parts[:level] + [parts[level] + 1])) for level in range(len(parts))]
    following = re.compile(rf"^(?:{'|'.join(map(re.escape, successors))})\s+\S", re.M).search(text, start)
    body = text[start:following.start() if following else len(text)]
    values = {}
    for name in names:
        match = re.search(rf"\b{re.escape(name)}\s+(\S+)\s+(-?\d[\d.]*)\b", body)
        if not match:
            raise KitError(f"section {section} of {source} gives no value for {name}")
        unit, value = match.group(1), float(match.group(2))
        values[name] = value * {"ppm/K": 1e-6}.get(unit, 1.0)
    return values
