import json
import re

import pytest
from conftest import drop_line, make_fake_kit

from kartank.kits import Cut, DeviceLimits, KitError, load_kit, pdk_root
from kartank.kits import ihp

KIT = "ihp-sg13g2"


def fake_kit(tmp_path, **edits):
    return make_fake_kit(tmp_path, KIT, ihp.FILES, **edits)


def edit_parameters(change):
    def edit(text):
        document = json.loads(text)
        change(document["techParams"])
        return json.dumps(document, indent=4)
    return edit


def spec_text():
    return ihp.process_spec_text(pdk_root() / KIT / ihp.FILES["process_spec"])


@pytest.fixture(scope="module")
def kit():
    return load_kit("ihp")


# REAL KIT

def test_devices_and_limits(kit):
    assert kit.devices["nmos"] == "sg13_lv_nmos"
    assert kit.devices["pmos"] == "sg13_lv_pmos"
    assert kit.devices["mim"] == "cap_cmim"
    assert kit.limits["nmos"] == DeviceLimits(0.15, 0.13)
    assert kit.limits["pmos"] == DeviceLimits(0.15, 0.13)
    assert (kit.supply.nominal, kit.supply.minimum, kit.supply.maximum) == (1.2, 1.08, 1.32)


@pytest.mark.parametrize(("name", "number"), [
    ("Activ.drawing", (1, 0)),
    ("GatPoly.drawing", (5, 0)),
    ("Cont.drawing", (6, 0)),
    ("Metal1.drawing", (8, 0)),
    ("Metal1.pin", (8, 2)),
    ("Metal3.text", (30, 25)),
    ("Via1.drawing", (19, 0)),
    ("NWell.drawing", (31, 0)),
    ("pSD.drawing", (14, 0)),
    ("Substrate.drawing", (40, 0)),
])
def test_layers(kit, name, number):
    assert kit.layer(name) == number


def test_unknown_layer(kit):
    with pytest.raises(KitError, match=r"Metal9\.drawing"):
        kit.layer("Metal9.drawing")


def test_rules(kit):
    assert kit.rule("Cnt_a") == 0.16
    assert kit.rule("M1_b") == 0.18
    assert kit.rule("V1_a") == 0.19
    assert kit.rule("Mn_b") == 0.21
    assert kit.rule("pSD_c1") == 0.03
    assert "nmos_minW" not in kit.rules
    assert kit.space("Metal1") == 0.18
    assert kit.space("Metal2") == 0.21


def test_cuts_and_tap(kit):
    via = kit.cut("Metal1")
    assert via.layer == "Via1.drawing"
    assert via.narrow == 0.01
    assert kit.cut("Metal4").layer == "Via4.drawing"
    assert kit.tap.diffusion == "Activ.drawing"
    assert [layer for layer, _ in kit.tap.implants["p"]] == ["pSD.drawing", "Substrate.drawing"]
    assert kit.tap.implants["n"] == ()
    assert kit.tap.contacts == ((Cut("Cont.drawing", 0.16, 0.18, 0.07, 0.05), "Metal1"),)


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_model_lines(kit, process):
    assert kit.model_lib.name == "cornerMOSlv.lib"
    assert kit.spice_models(process) == f'.lib "{kit.model_lib}" mos_{process}'


def test_unknown_process(kit):
    with pytest.raises(KitError, match="xx"):
        kit.spice_models("xx")


def test_spice_setup(kit):
    assert kit.spice_env["PDK"] == "ihp-sg13g2"
    assert kit.spice_env["PDK_ROOT"] == str(kit.root.parent)
    original = (kit.root / ihp.FILES["spiceinit"]).read_text()
    osdi = [line for line in original.splitlines() if line.startswith("osdi")]
    assert any("psp103.osdi" in line for line in osdi)
    assert set(osdi) <= set(kit.spice_init.splitlines())
    assert kit.label_purpose == "text"


def test_link_device(kit):
    device = kit.extras["link_device"]
    library = kit.root / ihp.FILES["resistor_lib"]
    assert device.name == "rsil"
    assert device.lines == {-1: f'.lib "{library}" res_bcs', 0: f'.lib "{library}" res_typ',
                            1: f'.lib "{library}" res_wcs'}
    assert device.width_um == (0.5, 1000.0)
    assert device.length_um == (0.5, 1000.0)


@pytest.mark.parametrize(("text", "um"), [("0.50u", 0.5), ("1m", 1000.0), (" 40u ", 40.0), (".5u", 0.5)])
def test_pcell_length(text, um):
    assert ihp.pcell_length(text, "rsil_maxW", "tech") == um


# BROKEN KITS

@pytest.mark.parametrize("line", ["Metal2 NET 10 ten", "Metal2 NET 10", "Metal2 NET -10 0"])
def test_garbled_map_line(tmp_path, line):
    root = fake_kit(tmp_path, layer_map=lambda text: text + f"\n{line}\n")
    with pytest.raises(KitError, match=re.escape(line)):
        load_kit("ihp", root)


def test_map_without_layer(tmp_path):
    root = fake_kit(tmp_path, layer_map=drop_line(r"^Metal1\s+PIN,LEFPIN\s"))
    with pytest.raises(KitError, match=r"Metal1\.pin"):
        load_kit("ihp", root)


def test_map_against_properties(tmp_path):
    original = "<name>Metal1.drawing</name>\n    <source>8/0</source>"
    edited = "<name>Metal1.drawing</name>\n    <source>8/1</source>"
    root = fake_kit(tmp_path, layer_properties=lambda text: text.replace(original, edited))
    with pytest.raises(KitError, match=r"Metal1\.drawing"):
        load_kit("ihp", root)


@pytest.mark.parametrize("name", ["GatPoly.drawing", "Substrate.drawing", "Metal3.text"])
def test_properties_without_layer(tmp_path, name):
    rename = lambda text: text.replace(f"<name>{name}</name>", "<name>Other.other</name>")
    root = fake_kit(tmp_path, layer_properties=rename)
    with pytest.raises(KitError, match=re.escape(name)):
        load_kit("ihp", root)


@pytest.mark.parametrize("name", ["Cnt_a", "V1_c", "Mn_c1"])
def test_parameters_without_rule(tmp_path, name):
    root = fake_kit(tmp_path, tech_parameters=edit_parameters(lambda parameters: parameters.pop(name)))
    with pytest.raises(KitError, match=name):
        load_kit("ihp", root)


@pytest.mark.parametrize("edit", [
    lambda text: text[: len(text) // 2],
    lambda text: "[]",
    lambda text: '{"techParams": []}',
    lambda text: text.replace('"techParams"', '"otherParams"'),
])
def test_garbled_parameters(tmp_path, edit):
    root = fake_kit(tmp_path, tech_parameters=edit)
    with pytest.raises(KitError, match="sg13g2_tech.json"):
        load_kit("ihp", root)


@pytest.mark.parametrize("value", ["0.15", "0.15n", "150nm", "u", ".u", "0.1.5u", "", 0.15, None])
@pytest.mark.parametrize("name", ["nmos_minW", "pmos_minL"])
def test_limit_not_a_length(tmp_path, name, value):
    root = fake_kit(tmp_path, tech_parameters=edit_parameters(lambda parameters: parameters.update({name: value})))
    with pytest.raises(KitError, match=name):
        load_kit("ihp", root)


def test_parameters_without_limit(tmp_path):
    root = fake_kit(tmp_path, tech_parameters=edit_parameters(lambda parameters: parameters.pop("pmos_minW")))
    with pytest.raises(KitError, match="pmos_minW"):
        load_kit("ihp", root)


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_models_without_corner(tmp_path, process):
    rename = lambda text: re.sub(rf"^\.LIB mos_{process}$", ".LIB mos_other", text, flags=re.M)
    root = fake_kit(tmp_path, model_lib=rename)
    with pytest.raises(KitError, match=f"'mos_{process}'"):
        load_kit("ihp", root)


@pytest.mark.parametrize("section", ["res_bcs", "res_typ", "res_wcs"])
def test_resistor_library_without_corner(tmp_path, section):
    rename = lambda text: re.sub(rf"^\.LIB {section}$", ".LIB res_other", text, flags=re.M)
    root = fake_kit(tmp_path, resistor_lib=rename)
    with pytest.raises(KitError, match=rf"cornerRES\.lib has no section '{section}'"):
        load_kit("ihp", root)


def test_resistor_models_without_link_device(tmp_path):
    root = fake_kit(tmp_path, resistor_models=lambda text: text.replace(".subckt rsil ", ".subckt rsil2 "))
    with pytest.raises(KitError, match=r"resistors_mod\.lib define no subcircuit 'rsil'"):
        load_kit("ihp", root)


@pytest.mark.parametrize("value", ["1 mm", "1000", "u", "-1m", 1000, None])
def test_link_limit_not_a_length(tmp_path, value):
    root = fake_kit(tmp_path, tech_parameters=edit_parameters(lambda parameters: parameters.update(rsil_maxW=value)))
    with pytest.raises(KitError, match="rsil_maxW"):
        load_kit("ihp", root)


@pytest.mark.parametrize(("name", "value", "fails"), [
    ("rsil_minW", "1m", False), ("rsil_minW", "1000.01u", True),
    ("rsil_maxL", "0.5u", False), ("rsil_maxL", "0.49u", True), ("rsil_minL", "0u", True),
])
def test_link_limits_in_order(tmp_path, name, value, fails):
    root = fake_kit(tmp_path, tech_parameters=edit_parameters(lambda parameters: parameters.update({name: value})))
    if fails:
        with pytest.raises(KitError, match=f"{name} = .* must be above zero and in order"):
            load_kit("ihp", root)
    else:
        device = load_kit("ihp", root).extras["link_device"]
        assert ihp.pcell_length(value, name, "tech") in (*device.width_um, *device.length_um)


# TECHNOLOGY PARAMETERS

def test_rules_are_numbers(tmp_path):
    parameters = {"Cnt_a": 0.16, "M1_b": 1, "nmos_minW": "0.15u", "Cnt_b": "0.18", "flag": True, "none": None}
    path = tmp_path / "sg13g2_tech.json"
    assert ihp.read_rules(path, parameters, required=()) == {"Cnt_a": 0.16, "M1_b": 1.0}
    assert type(ihp.read_rules(path, parameters, required=())["M1_b"]) is float
    with pytest.raises(KitError, match="Cnt_b"):
        ihp.read_rules(path, parameters, required=("Cnt_a", "Cnt_b"))
    with pytest.raises(KitError, match="flag"):
        ihp.read_rules(path, parameters, required=("flag",))


# PROCESS SPECIFICATION

SECTION = """\
2.13 Resistances, Line Width Deltas, Temperature Coefficients
TopMetal1 Sheet Resis-
tance Temperature Coef- TC1RSTM1          ppm/K          {first}           A.af
TopMetal2 Sheet Resis-
tance Temperature Coef- TC1RSTM2          ppm/K          3800           A.af

2.14 Contact & Via Resistances
"""
CONTENTS = """\
Table of Contents:
2.12    MIM Capacitor...............................................................................13
2.13    Resistances, Line Width Deltas, Temperature Coefficients............................14
2.14    Contact & Via Resistances...................................................................15
"""
NAMES = tuple(ihp.TEMPERATURE_COEFFICIENTS)


def test_temperature_coefficients_from_spec(kit):
    values = ihp.process_spec_values(kit.extras["process_spec"], ihp.PROCESS_SPEC_SECTION, NAMES)
    assert values == pytest.approx(ihp.TEMPERATURE_COEFFICIENTS, rel=1e-9)
    assert ihp.TEMPERATURE_COEFFICIENTS == pytest.approx({"TC1RSTM1": 3700e-6, "TC1RSTM2": 3800e-6}, rel=1e-9)


def test_doctored_spec_differs():
    text = re.sub(r"(TC1RSTM1\s+ppm/K\s+)3700\b", r"\g<1>3900", spec_text())
    values = ihp.section_values(text, ihp.PROCESS_SPEC_SECTION, NAMES, "doctored")
    assert values["TC1RSTM1"] == pytest.approx(3900e-6)
    assert values != pytest.approx(ihp.TEMPERATURE_COEFFICIENTS, rel=1e-9)


def test_section_values():
    values = ihp.section_values(SECTION.format(first=3700), "2.13", NAMES, "spec")
    assert values == pytest.approx({"TC1RSTM1": 3700e-6, "TC1RSTM2": 3800e-6}, rel=1e-9)
    values = ihp.section_values(SECTION.format(first=3900), "2.13", NAMES, "spec")
    assert values != pytest.approx(ihp.TEMPERATURE_COEFFICIENTS, rel=1e-9)


def test_contents_before_heading():
    values = ihp.section_values(CONTENTS + "\n" + SECTION.format(first=3700), "2.13", NAMES, "spec")
    assert values == pytest.approx(ihp.TEMPERATURE_COEFFICIENTS, rel=1e-9)


@pytest.mark.parametrize("text", [
    SECTION.format(first=3700).replace("2.13 ", "2.12 "),
    CONTENTS,
    "",
])
def test_section_absent(text):
    with pytest.raises(KitError, match=r"no section 2\.13"):
        ihp.section_values(text, "2.13", NAMES, "spec")


def test_name_absent():
    text = SECTION.format(first=3700).replace("TC1RSTM2", "TC1RSTM3")
    with pytest.raises(KitError, match="TC1RSTM2"):
        ihp.section_values(text, "2.13", NAMES, "spec")


# The later headings are those of the kit's own document: a section, one whose title starts in
# lower case, and a chapter.
@pytest.mark.parametrize(("section", "later"), [
    ("2.13", "2.14 Contact & Via Resistances"),
    ("2.2", "2.3   iNMOS"),
    ("2.17", "3 Bipolar Parameters"),
])
def test_name_in_later_section_only(section, later):
    text = (f"{section} Parameters\nRSMET1  m  85  110  135  A.i\n\n{later}\n"
            "tance Temperature Coef- TC1RSTM1          ppm/K          3900           A.af\n")
    with pytest.raises(KitError, match="TC1RSTM1"):
        ihp.section_values(text, section, ("TC1RSTM1",), "spec")


def test_reader_refuses_other_file(tmp_path):
    path = tmp_path / "spec.pdf"
    path.write_text("not a PDF\n")
    with pytest.raises(KitError, match="spec.pdf"):
        ihp.process_spec_values(path, ihp.PROCESS_SPEC_SECTION, NAMES)


def test_reader_without_pdftotext(monkeypatch, kit):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(KitError, match="pdftotext"):
        ihp.process_spec_values(kit.extras["process_spec"], ihp.PROCESS_SPEC_SECTION, NAMES)
