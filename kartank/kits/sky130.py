from __future__ import annotations

import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from kartank.kits import (CoilMetal, CoilStack, Cut, DeviceLimits, Kit, KitError, MimCap, PolyResistor, Supply,
                          TapStack, files)

FILES = {
    "generators": "libs.tech/magic/sky130A.tcl",
    "magicrc": "libs.tech/magic/sky130A.magicrc",
    "model_lib": "libs.tech/combined/sky130.lib.spice",
    "layer_map": "libs.tech/klayout/tech/sky130A.map",
    "layer_properties": "libs.tech/klayout/tech/sky130A.lyp",
    "klayout_drc": "libs.tech/klayout/drc/sky130A.lydrc",
    "netgen_setup": "libs.tech/netgen/sky130A_setup.tcl",
    "magic_tech": "libs.tech/magic/sky130A.tech",
    "resistor_models": "libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice",
    "resistance_low": "libs.tech/ngspice/r+c/res_low__cap_low.spice",
    "resistance_typical": "libs.tech/ngspice/r+c/res_typical__cap_typical.spice",
    "resistance_high": "libs.tech/ngspice/r+c/res_high__cap_high.spice",
    "capacitance_low": "libs.tech/combined/continuous/parameters_cap_low.spice",
    "capacitance_typical": "libs.tech/combined/continuous/parameters_cap_nom.spice",
    "capacitance_high": "libs.tech/combined/continuous/parameters_cap_high.spice",
    "resistor_subcircuits": "libs.tech/combined/continuous/models_resistors.spice",
    "fixed_resistors": "libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice",
    "poly_low": "libs.tech/combined/continuous/parameters_res_low.spice",
    "poly_typical": "libs.tech/combined/continuous/parameters_res_nom.spice",
    "poly_high": "libs.tech/combined/continuous/parameters_res_high.spice",
    "process_tt": "libs.tech/combined/continuous/parameters_fet_tt.spice",
    "process_ss": "libs.tech/combined/continuous/parameters_fet_ss.spice",
    "process_ff": "libs.tech/combined/continuous/parameters_fet_ff.spice",
}

DEVICES = {
    "nmos": "sky130_fd_pr__nfet_01v8",
    "pmos": "sky130_fd_pr__pfet_01v8",
    "varactor": "sky130_fd_pr__nfet_01v8",       # inversion mode, body on vss
    "mim": "sky130_fd_pr__cap_mim_m3_1",
    "poly_resistor": "sky130_fd_pr__res_high_po_5p73",     # the common-source resistor, widest fixed width
    "bias_resistor": "sky130_fd_pr__res_xhigh_po_0p35",    # each coarse unit's floating node to ctap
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

# SPIRAL METALS

# The locked corners pair resistance and capacitance in the same sense (ss is res high with cap high,
# ff low with low), so each metal_res corner reads the r+c file of the matching pair.
RESISTANCE_FILES = {-1: "resistance_low", 0: "resistance_typical", 1: "resistance_high"}
CAPACITANCE_VARIANTS = {-1: ("hrlc", "lrlc"), 0: ("", "orig", "si"), 1: ("hrhc", "lrhc")}  # Magic's styles
COIL_METALS = {             # metal -> (resistor model, Magic type, Magic plane)
    "met5": ("sky130_fd_pr__res_generic_m5", "allm5", "metal5"),
    "met4": ("sky130_fd_pr__res_generic_m4", "allm4", "metal4"),
}
COIL_VIA_MODEL = "mrcvia4"

# MIM CAPACITOR

# signoff loads the cap_high parameters at ss and cap_low at ff, which the metal_cap corners follow.
CAPACITANCE_FILES = {-1: "capacitance_low", 0: "capacitance_typical", 1: "capacitance_high"}
MIM_PARAMETERS = ("sw_cap_mim_ca", "sw_cap_mim_dw")     # F/um2 of the grown area, and the growth in m
MIM_BOTTOM = ("met3", "allm3", "metal3")                # metal, Magic type and plane
CORNER_VALUE = re.compile(r"\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}")


def load(root: Path) -> Kit:
    kit_root = Path(root) / "sky130A"
    paths = files.kit_paths(kit_root, FILES, "sky130")

    generators = _read(paths["generators"])
    limits = {
        "nmos": generator_limits(generators, DEVICES["nmos"], paths["generators"]),
        "pmos": generator_limits(generators, DEVICES["pmos"], paths["generators"]),
        "poly_resistor": poly_limits(generator_limits(generators, DEVICES["poly_resistor"], paths["generators"])),
        "bias_resistor": poly_limits(generator_limits(generators, DEVICES["bias_resistor"], paths["generators"])),
        "mim": generator_limits(generators, DEVICES["mim"], paths["generators"]),
    }

    model_lib = paths["model_lib"]
    sections = model_sections(model_lib)
    for process in PROCESSES:
        if process not in sections:
            raise KitError(f"model library {model_lib} has no section '{process}'")

    rules = read_rules(paths["klayout_drc"])
    cuts = cut_rules(rules)
    coil = coil_stack(paths)
    mim = mim_cap(paths)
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
        coil=coil,
        extras={**{key: paths[key] for key in ("magicrc", "netgen_setup", "klayout_drc")},
                "oxide_rating_v": OXIDE_RATING_V, "mim": mim, "poly_resistor": poly_resistor(paths)},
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


# The generator's least length of the poly resistor, 0.5 um, draws a body that Magic's full DRC flags
# (poly.1a, xhrpoly under 0.35 um), while 0.51 um is clean, so the least length is raised to that.
POLY_LEAST_L_UM = 0.51


def poly_limits(limits: DeviceLimits) -> DeviceLimits:
    return DeviceLimits(min_width=limits.min_width, min_length=max(limits.min_length, POLY_LEAST_L_UM))


# MODELS

def model_sections(path: Path) -> list[str]:
    return re.findall(r"^\s*\.lib\s+(\S+)\s*$", _read(path), re.M | re.I)


PASSIVE_NAMES = {-1: "low", 1: "high"}


def corner_model_lines(model_lib: Path, process: str, passive: int) -> str:
    """A process section of the combined library written out with whole paths, its resistor and capacitor
    parameters swapped for the low (-1) or high (1) passive corner, as signoff loads them with its locked
    corners; the section itself carries the nominal passives only."""
    text = _read(model_lib)
    section = re.search(rf"^\.lib\s+{re.escape(process)}[ \t]*$(.*?)^\.endl", text, re.M | re.S)
    if not section:
        raise KitError(f"model library {model_lib} has no section '{process}'")
    lines = []
    for line in section.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".include" and len(words) == 2:
            line = f'.include "{model_lib.parent / words[1].strip(chr(34) + chr(39))}"'
        elif words[0].lower() == ".lib":
            raise KitError(f"section '{process}' of {model_lib} calls another section, which is not written out")
        lines.append(line)
    written = "\n".join(lines)
    if passive:
        if passive not in PASSIVE_NAMES:
            raise KitError(f"passive corner {passive!r} is none of -1, 0 and 1")
        name = PASSIVE_NAMES[passive]
        if "res_nom" not in written or "res_typical__cap_typical" not in written:
            raise KitError(f"section '{process}' of {model_lib} names no nominal passive files to swap")
        written = written.replace("res_nom", f"res_{name}").replace("cap_nom", f"cap_{name}")
        written = written.replace("res_typical__cap_typical", f"res_{name}__cap_{name}")
    return written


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


# SPIRAL METALS

def coil_stack(paths: dict[str, Path]) -> CoilStack:
    """met5 turns over a met4 underpass, with resistances as the kit's resistor models resolve them
    at each metal_res corner and capacitances from Magic's extraction styles."""
    model_file = paths["resistor_models"]
    models = model_cards(model_file)
    model_parameters = spice_parameters(model_file)
    corners = {corner: spice_parameters(paths[key]) for corner, key in RESISTANCE_FILES.items()}
    extraction = files.MagicExtraction(paths["magic_tech"], "sky130")

    def resistance(model: str, value_key: str) -> tuple[dict[int, float], float, float, float]:
        card = models.get(model)
        if card is None:
            raise KitError(f"{model_file} has no .model {model}")
        values = {corner: model_value(card, value_key, model, corners[corner], paths[key], model_file)
                  for corner, key in RESISTANCE_FILES.items()}
        sources = ", ".join(str(paths[key]) for key in RESISTANCE_FILES.values())
        files.check_corners(values, f"{value_key} of {model}", sources)
        tc1, tc2, tnom = (model_value(card, key, model, model_parameters, model_file, model_file)
                          for key in ("tc1r", "tc2r", "tnom"))
        return values, tc1, tc2, tnom

    def metal(name: str) -> CoilMetal:
        model, magic_type, plane = COIL_METALS[name]
        sheet, tc1, tc2, tnom = resistance(model, "rsh")
        return CoilMetal(
            name=name,
            thickness_um=extraction.values("height", (magic_type,), 2)[1],
            sheet_ohm=sheet, tc1=tc1, tc2=tc2, tnom_c=tnom,
            area_af_um2=extraction.corners("defaultareacap", (magic_type, plane), CAPACITANCE_VARIANTS),
            perimeter_af_um=extraction.corners("defaultperimeter", (magic_type, plane), CAPACITANCE_VARIANTS),
        )

    turns, underpass = metal("met5"), metal("met4")
    via, via_tc1, via_tc2, via_tnom = resistance(COIL_VIA_MODEL, "res")
    overlap = extraction.corners("defaultoverlap", (*COIL_METALS["met5"][1:], *COIL_METALS["met4"][1:]),
                                 CAPACITANCE_VARIANTS)
    return CoilStack(turns=turns, underpass=underpass, via_ohm=via, via_tc1=via_tc1, via_tc2=via_tc2,
                     via_tnom_c=via_tnom, overlap_af_um2=overlap)


def mim_cap(paths: dict[str, Path]) -> MimCap:
    """cap_mim_m3_1 is ca (w + dw) (l + dw); every section of the model library sets corner_factor to 1."""
    values: dict[str, dict[int, float]] = {name: {} for name in MIM_PARAMETERS}
    for corner, key in CAPACITANCE_FILES.items():
        parameters = spice_parameters(paths[key])
        for name in MIM_PARAMETERS:
            match = CORNER_VALUE.fullmatch(parameters.get(name, "").strip())
            if not match:
                raise KitError(f"{paths[key]} has no .param {name} of the form {{base+corner_factor*step}}")
            values[name][corner] = float(match.group(1)) + float(match.group(2))
    sources = ", ".join(str(paths[key]) for key in CAPACITANCE_FILES.values())
    area = files.check_corners(values["sw_cap_mim_ca"], "sw_cap_mim_ca", sources)
    grow = files.check_corners({corner: value * 1e6 for corner, value in values["sw_cap_mim_dw"].items()},
                               "sw_cap_mim_dw", sources)
    extraction = files.MagicExtraction(paths["magic_tech"], "sky130")
    bottom = extraction.corners("defaultareacap", MIM_BOTTOM[1:], CAPACITANCE_VARIANTS)
    return MimCap(area_f_um2=area, perimeter_f_um={corner: 0.0 for corner in area}, grow_um=grow,
                  bottom_af_um2=bottom, bottom_metal=MIM_BOTTOM[0])


# POLY RESISTOR

# Signoff loads the high resistor corner at ss and the low one at ff, which the metal_res corners follow.
POLY_FILES = {-1: "poly_low", 0: "poly_typical", 1: "poly_high"}
POLY_SUBCIRCUIT = "sky130_fd_pr__res_high_po"
POLY_SHEET = "sw_sky130_fd_pr__res_high_po_rs"
POLY_HEAD = "sw_poly_head_res"
POLY_CD = "sw_polycd"


def poly_resistor(paths: dict[str, Path]) -> PolyResistor:
    """The common-source resistor's fixed-width variant, resolved through the scalable subcircuit it calls."""
    fixed = DEVICES["poly_resistor"]
    source = paths["fixed_resistors"]
    text = _read(source)
    match = re.search(rf"^\.subckt\s+{fixed}\b.*?^\s*x\S*\s+\S+\s+\S+\s+\S+\s+{POLY_SUBCIRCUIT}\b(.*?)$",
                      text, re.M | re.S | re.I)
    width = re.search(r"\bw\s*=\s*([0-9.]+)", match.group(1)) if match else None
    if not width:
        raise KitError(f"{source} has no subcircuit {fixed} that calls {POLY_SUBCIRCUIT} with a width")

    models = paths["resistor_subcircuits"]
    text = _read(models)
    body = re.search(rf"^\.subckt\s+{POLY_SUBCIRCUIT}\s(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise KitError(f"{models} has no subcircuit {POLY_SUBCIRCUIT}")
    body = body.group(1)

    def find(pattern: str, what: str) -> list[float]:
        found = re.search(pattern, body, re.M | re.S)
        if not found:
            raise KitError(f"{models}: subcircuit {POLY_SUBCIRCUIT} has no {what}")
        return [float(value) for value in found.groups()]

    number = r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)"
    head_sheet, = find(rf"\brhead_ps\s*=\s*{number}", "rhead_ps")
    shift, per_cd = find(rf"\brbody_dw\s*=\s*\{{\s*{number}\s*\+\s*{POLY_CD}\s*\*\s*{number}\s*\}}", "rbody_dw")
    cd_twice, = find(rf"\bweff\s*=\s*\{{\s*w\s*\+\s*rbody_dw[^\n]*?\+\s*{number}\s*\*\s*{POLY_CD}\s*\}}", "weff")
    length_grow, = find(rf"\bleff\s*=\s*\{{\s*l\s*\+\s*{number}\s*\}}", "leff")
    head_grow, = find(rf"^\s*rhead\s[^\n]*?\bw\s*=\s*\{{\s*weff\s*\+\s*{number}\s*\}}", "rhead width")
    tnom, = find(rf"\brbody_model\b.*?\btnom\s*=\s*{number}", "tnom of rbody_model")
    for name, pattern in ((POLY_SHEET, rf"\brsh\s*=\s*\{{\s*{POLY_SHEET}\b"),
                          (POLY_HEAD, rf"\brsh\s*=\s*\{{\s*rhead_ps\s*\*\s*{POLY_HEAD}\b")):
        if not re.search(pattern, body, re.S):
            raise KitError(f"{models}: subcircuit {POLY_SUBCIRCUIT} does not scale its sheet by {name}")
    coefficients = {}
    parameters = spice_parameters(models)
    for key in ("tc1", "tc2"):
        named = re.search(rf"\brbody_model\b.*?\b{key}\s*=\s*\{{\s*(\w+)\s*\}}", body, re.S)
        if not named or named.group(1) not in parameters:
            raise KitError(f"{models}: the {key} of {POLY_SUBCIRCUIT}'s body names no .param of the file")
        coefficients[key] = files.number(parameters[named.group(1)], named.group(1), str(models))

    sheet, head = {}, {}
    for corner, key in POLY_FILES.items():
        values = spice_parameters(paths[key])
        sheet[corner] = _corner_value(values, POLY_SHEET, paths[key])
        head[corner] = head_sheet * _corner_value(values, POLY_HEAD, paths[key])
    sources = ", ".join(str(paths[key]) for key in POLY_FILES.values())
    files.check_corners(sheet, POLY_SHEET, sources)
    files.check_corners(head, POLY_HEAD, sources)
    polycd = {}
    for process in PROCESSES:
        path = paths[f"process_{process}"]
        polycd[process] = _corner_value(spice_parameters(path), POLY_CD, path)
    return PolyResistor(width_um=float(width.group(1)), body_ohm_sq=sheet, head_ohm_um=head, head_grow_um=head_grow,
                        length_grow_um=length_grow, width_shift_um=shift, shift_per_cd=per_cd + cd_twice,
                        polycd_m=polycd, tc1=coefficients["tc1"], tc2=coefficients["tc2"], tnom_c=tnom)


def _corner_value(parameters: dict[str, str], name: str, path: Path) -> float:
    """A .param of the form {base+corner_factor*step}; every section of the model library sets corner_factor
    to 1."""
    match = CORNER_VALUE.fullmatch(parameters.get(name, "").strip())
    if not match:
        raise KitError(f"{path} has no .param {name} of the form {{base+corner_factor*step}}")
    return float(match.group(1)) + float(match.group(2))


ASSIGNMENT = re.compile(r"""(\w+)\s*=\s*(\{[^}]*\}|"[^"]*"|'[^']*'|[^\s{"']+)""")


def spice_statements(path: Path) -> list[str]:
    """Statements with their continuation lines joined and comments removed."""
    statements: list[str] = []
    for line in _read(path).splitlines():
        line = line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and statements:
            statements[-1] += " " + line.lstrip()[1:]
        else:
            statements.append(line.strip())
    return statements


def spice_parameters(path: Path) -> dict[str, str]:
    parameters: dict[str, str] = {}
    for statement in spice_statements(path):
        if statement.split(None, 1)[0].lower() == ".param":
            for name, value in ASSIGNMENT.findall(statement):
                parameters[name] = value
    return parameters


def model_cards(path: Path) -> dict[str, dict[str, str]]:
    """Each .model of a SPICE file by name, with its parameters as written."""
    cards: dict[str, dict[str, str]] = {}
    for statement in spice_statements(path):
        fields = statement.split(None, 3)
        if fields[0].lower() == ".model" and len(fields) >= 3:
            cards[fields[1]] = dict(ASSIGNMENT.findall(fields[3] if len(fields) > 3 else ""))
    return cards


def model_value(card: dict[str, str], key: str, model: str, parameters: dict[str, str], source: Path,
                models: Path) -> float:
    """A number of a model card in `models`, or the .param in `source` that the card names."""
    if key not in card:
        raise KitError(f"{models}: .model {model} has no {key}")
    text = card[key].strip()
    reference = re.fullmatch(r"\{\s*(\w+)\s*\}|([A-Za-z_]\w*)", text)
    if reference:
        name = reference.group(1) or reference.group(2)
        if name not in parameters:
            raise KitError(f"{source} has no .param {name} (the {key} of {model})")
        return files.number(parameters[name], f"{name} (the {key} of {model})", str(source))
    return files.number(text, f"{key} of .model {model}", str(models))
