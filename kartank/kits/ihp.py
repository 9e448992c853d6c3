from __future__ import annotations

import itertools
import json
import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from kartank.kits import CoilMetal, CoilStack, Cut, DeviceLimits, GateContact, Kit, KitError, MimCap, Supply, TapStack, files

FILES = {
    "spiceinit": "libs.tech/ngspice/.spiceinit",
    "model_lib": "libs.tech/ngspice/models/cornerMOSlv.lib",
    "resistor_lib": "libs.tech/ngspice/models/cornerRES.lib",
    "resistor_models": "libs.tech/ngspice/models/resistors_mod.lib",
    "mos_parameters": "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
    "layer_map": "libs.tech/klayout/tech/sg13g2.map",
    "layer_properties": "libs.tech/klayout/tech/sg13g2.lyp",
    "tech_parameters": "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",
    "pcell_autorun": "libs.tech/klayout/tech/pymacros/autorun.lym",
    "magicrc": "libs.tech/magic/ihp-sg13g2.magicrc",
    "netgen_setup": "libs.tech/netgen/ihp-sg13g2_setup.tcl",
    "process_spec": "libs.doc/doc/SG13G2_os_process_spec.pdf",
    "magic_extract": "libs.tech/magic/ihp-sg13g2-extract.tech",
    "itf": "libs.tech/parasitics/itf/sg13g2_typ.itf",
    "capacitor_lib": "libs.tech/ngspice/models/cornerCAP.lib",
    "capacitor_models": "libs.tech/ngspice/models/capacitors_mod.lib",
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

# SPIRAL METALS

# Sheet and via resistances as (Min, Target, Max) of "SG13G2 Process Specification", sections 2.13
# (RSTM1, RSTM2, in ohm per square) and 2.14 (RTV2, in ohm per via), which no machine-readable file of
# the kit holds; a test reads them from the kit's own copy of the document.
SHEET_RESISTANCES = {"RSTM1": (15e-3, 18e-3, 21e-3), "RSTM2": (7.5e-3, 11e-3, 14.5e-3)}
VIA_SECTION = "2.14"
VIA_RESISTANCES = {"RTV2": (0.5, 1.1, 2.2)}
# Electrical parameters are measured at T0 = 27 C ("SG13G2 Process Specification", section 1.2).
CONDITIONS_SECTION = "1.2"
MEASUREMENT_TEMPERATURE_C = 27.0

CAPACITANCE_VARIANTS = {-1: ("hrlc", "lrlc"), 0: ("",), 1: ("hrhc", "lrhc")}    # Magic's styles
COIL_METALS = {             # metal -> (sheet resistance, temperature coefficient, Magic type, Magic plane)
    "TopMetal2": ("RSTM2", "TC1RSTM2", "allm7", "metal7"),
    "TopMetal1": ("RSTM1", "TC1RSTM1", "allm6", "metal6"),
}
COIL_VIA = "RTV2"

# MIM CAPACITOR

# signoff loads cap_wcs at ss and cap_bcs at ff, which the metal_cap corners follow.
CAPACITOR_SECTIONS = {-1: "cap_bcs", 0: "cap_typ", 1: "cap_wcs"}
MIM_CORE_MODEL = "cmim_core"
MIM_BOTTOM = ("Metal5", "allm5", "metal5")              # metal, Magic type and plane

# SPIRAL LINK

# The locked corners pair the kit's resistor corners with the metal corners (ss takes res "wcs" with
# metal_res 1, ff takes res "bcs" with metal_res -1), so the link's resistance follows metal_res the
# same way.
RESISTOR_SECTIONS = {-1: "res_bcs", 0: "res_typ", 1: "res_wcs"}
LINK_DEVICE = "rsil"        # subcircuit of the resistor library, and PCell of SG13_dev


@dataclass(frozen=True)
class LinkDevice:
    """The resistor in each spiral feed, as the kit's resistor library and PCell give it."""

    name: str
    lines: dict[int, str]               # metal_res corner -> line that loads the resistor models
    width_um: tuple[float, float]       # least and greatest drawn width of one unit
    length_um: tuple[float, float]


def load(root: Path) -> Kit:
    kit_root = Path(root) / "ihp-sg13g2"
    paths = files.kit_paths(kit_root, FILES, "ihp")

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
    coil = coil_stack(paths)
    link = link_device(paths, parameters)
    mim = mim_cap(paths)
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
        coil=coil,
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
            "link_device": link,
            "mim": mim,
        },
    )


def coil_stack(paths: dict[str, Path]) -> CoilStack:
    """TopMetal2 turns over a TopMetal1 underpass. Resistances at metal_res -1, 0 and 1 are the process
    specification's Min, Target and Max; capacitances come from Magic's extraction styles."""
    extraction = files.MagicExtraction(paths["magic_extract"], "ihp")

    def metal(name: str) -> CoilMetal:
        sheet, coefficient, magic_type, plane = COIL_METALS[name]
        return CoilMetal(
            name=name,
            thickness_um=itf_thickness(paths["itf"], name),
            sheet_ohm=spec_corners(SHEET_RESISTANCES, sheet),
            tc1=TEMPERATURE_COEFFICIENTS[coefficient],
            tc2=0.0,                # section 2.13 gives a first-order coefficient only
            tnom_c=MEASUREMENT_TEMPERATURE_C,
            area_af_um2=extraction.corners("defaultareacap", (magic_type, plane), CAPACITANCE_VARIANTS),
            perimeter_af_um=extraction.corners("defaultperimeter", (magic_type, plane), CAPACITANCE_VARIANTS),
        )

    turns, underpass = metal("TopMetal2"), metal("TopMetal1")
    # Magic's styles give TopMetal2 over TopMetal1 themselves, so CATOPMET2 of section 2.17 is not used.
    over = (*COIL_METALS["TopMetal2"][2:], *COIL_METALS["TopMetal1"][2:])
    overlap = extraction.corners("defaultoverlap", over, CAPACITANCE_VARIANTS)
    return CoilStack(
        turns=turns,
        underpass=underpass,
        via_ohm=spec_corners(VIA_RESISTANCES, COIL_VIA),
        # Section 2.14 gives no temperature coefficient for vias.
        via_tc1=None,
        via_tc2=None,
        via_tnom_c=MEASUREMENT_TEMPERATURE_C,
        overlap_af_um2=overlap,
    )


def mim_cap(paths: dict[str, Path]) -> MimCap:
    """cap_cmim is the semiconductor capacitor cmim_core: CJ = cap_carea of the corner's section on the
    drawn area, plus CJSW on the drawn perimeter."""
    library = files.read_text(paths["capacitor_lib"], "ihp")
    area = {}
    for corner, section in CAPACITOR_SECTIONS.items():
        body = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl\b", library, re.M | re.S | re.I)
        value = body and re.search(r"^\.param\s+cap_carea\s*=\s*([-+0-9.eE*]+)\s*$", body.group(1), re.M | re.I)
        if not value:
            raise KitError(f"{paths['capacitor_lib']}: section {section} sets no cap_carea")
        area[corner] = math.prod(files.number(factor, f"cap_carea of {section}", str(paths["capacitor_lib"]))
                                 for factor in value.group(1).split("*"))
    files.check_corners(area, "cap_carea", str(paths["capacitor_lib"]))

    models = files.read_text(paths["capacitor_models"], "ihp")
    card = re.search(rf"^\.model\s+{MIM_CORE_MODEL}\s+C\s*\((.*?)\)", models, re.M | re.I)
    side = card and re.search(r"\bCJSW\s*=\s*([-+0-9.eE]+)", card.group(1), re.I)
    if not side:
        raise KitError(f"{paths['capacitor_models']} has no .model {MIM_CORE_MODEL} with CJSW")
    perimeter = files.number(side.group(1), f"CJSW of {MIM_CORE_MODEL}", str(paths["capacitor_models"]))

    extraction = files.MagicExtraction(paths["magic_extract"], "ihp")
    bottom = extraction.corners("defaultareacap", MIM_BOTTOM[1:], CAPACITANCE_VARIANTS)
    return MimCap(area_f_um2=area, perimeter_f_um={corner: perimeter for corner in area},
                  grow_um={corner: 0.0 for corner in area}, bottom_af_um2=bottom, bottom_metal=MIM_BOTTOM[0])


def link_device(paths: dict[str, Path], parameters: dict[str, object]) -> LinkDevice:
    library, models = paths["resistor_lib"], paths["resistor_models"]
    sections = model_sections(library)
    for section in RESISTOR_SECTIONS.values():
        if section not in sections:
            raise KitError(f"resistor library {library} has no section '{section}'")
    if not re.search(rf"^\s*\.subckt\s+{LINK_DEVICE}\s", files.read_text(models, "ihp"), re.M | re.I):
        raise KitError(f"resistor models {models} define no subcircuit '{LINK_DEVICE}'")

    path = paths["tech_parameters"]
    sizes = {}
    for key in ("minW", "maxW", "minL", "maxL"):
        name = f"{LINK_DEVICE}_{key}"
        sizes[key] = pcell_length(parameters.get(name), name, path)
    for least, greatest in (("minW", "maxW"), ("minL", "maxL")):
        if not 0 < sizes[least] <= sizes[greatest]:
            raise KitError(f"technology parameters {path}: {LINK_DEVICE}_{least} = {sizes[least]:g} um and "
                           f"{LINK_DEVICE}_{greatest} = {sizes[greatest]:g} um must be above zero and in order")
    return LinkDevice(
        name=LINK_DEVICE,
        lines={corner: f'.lib "{library}" {section}' for corner, section in RESISTOR_SECTIONS.items()},
        width_um=(sizes["minW"], sizes["maxW"]),
        length_um=(sizes["minL"], sizes["maxL"]),
    )


def pcell_length(text: object, name: str, path: Path) -> float:
    """A PCell length as the technology parameters print it ("0.50u", "1m"), in um."""
    scales = {"u": 1.0, "m": 1e3}
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?|\.\d+)([um])\s*", text) if isinstance(text, str) else None
    if not match:
        raise KitError(f"technology parameters {path} have no length for {name}: {text!r}")
    return float(match.group(1)) * scales[match.group(2)]


def spec_corners(table: dict[str, tuple[float, float, float]], name: str) -> dict[int, float]:
    return files.check_corners(dict(zip((-1, 0, 1), table[name])), f"Min, Target and Max of {name}", "ihp constants")


def itf_thickness(path: Path, conductor: str) -> float:
    text = files.read_text(path, "ihp")
    found = re.findall(rf"^\s*CONDUCTOR\s+{re.escape(conductor)}\s*\{{([^}}]*)\}}", text, re.M)
    if not found:
        raise KitError(f"ITF file {path} has no CONDUCTOR {conductor}")
    if len(found) > 1:
        raise KitError(f"ITF file {path} describes CONDUCTOR {conductor} {len(found)} times")
    fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", found[0]))
    if "THICKNESS" not in fields:
        raise KitError(f"ITF file {path} gives no THICKNESS for CONDUCTOR {conductor}")
    return files.number(fields["THICKNESS"], f"THICKNESS of CONDUCTOR {conductor}", str(path))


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
    values = {key: pcell_length(parameters.get(f"{role}_{key}"), f"{role}_{key}", path) for key in ("minW", "minL")}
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

@dataclass(frozen=True)
class SpecRow:
    """A parameter row of the process specification, scaled by its printed unit. A row that prints
    its Target alone, as the temperature coefficients do, has no minimum or maximum."""

    unit: str
    target: float
    minimum: float | None = None
    maximum: float | None = None


# Units as pdftotext prints them, scaled to those of the kit records (1/K, ohm, um, aF/um^2). The
# document's Omega is the private-use glyph U+F057.
UNIT_SCALES = {"ppm/K": 1e-6, "m\uf057": 1e-3, "\uf057/VIA": 1.0, "nm": 1e-3, "aF/µm²": 1.0}
NUMBER = re.compile(r"-?(?:\d+\.?\d*|\.\d+)")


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


def section_text(text: str, section: str, source: str) -> str:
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
    return text[start:following.start() if following else len(text)]


def section_values(text: str, section: str, names: tuple[str, ...], source: str) -> dict[str, float]:
    return {name: row.target for name, row in section_rows(text, section, names, source).items()}


def section_rows(text: str, section: str, names: tuple[str, ...], source: str) -> dict[str, SpecRow]:
    """Rows of named parameters: the name, its unit, then either the Target alone or Min, Target and
    Max. Text after the numbers (conditions, comments) is ignored."""
    lines = [line.split() for line in section_text(text, section, source).splitlines()]
    rows = {}
    for name in names:
        printed = next(filter(None, (printed_row(tokens, name) for tokens in lines)), None)
        if printed is None:
            raise KitError(f"section {section} of {source} gives no value for {name}")
        unit, numbers = printed
        where = f"section {section} of {source}, row {name}"
        if unit not in UNIT_SCALES:
            raise KitError(f"{where}: unit {unit!r} is not one kartank reads")
        values = [float(number) * UNIT_SCALES[unit] for number in numbers]
        if len(values) == 1:
            rows[name] = SpecRow(unit, values[0])
        elif len(values) == 3 and values[0] <= values[1] <= values[2]:
            rows[name] = SpecRow(unit, values[1], values[0], values[2])
        else:
            raise KitError(f"{where}: expected the Target alone or Min <= Target <= Max, got {' '.join(numbers)}")
    return rows


def printed_row(tokens: list[str], name: str) -> tuple[str, list[str]] | None:
    """The unit and the numbers that follow `name` on one line, or None where no number follows."""
    if name not in tokens:
        return None
    unit, *rest = tokens[tokens.index(name) + 1:] or [""]
    numbers = list(itertools.takewhile(NUMBER.fullmatch, rest))
    return (unit, numbers) if numbers else None


def measurement_temperature(text: str, source: str) -> float:
    """T0 of section 1.2, in C."""
    match = re.search(r"\bT0\s*=\s*(-?\d+(?:\.\d+)?)\s*°C", section_text(text, CONDITIONS_SECTION, source))
    if not match:
        raise KitError(f"section {CONDITIONS_SECTION} of {source} states no measurement temperature T0")
    return float(match.group(1))
