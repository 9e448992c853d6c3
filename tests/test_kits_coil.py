import math
import re

import pytest
from conftest import make_fake_kit

from kartank.kits import KitError, files, ihp, load_kit, pdk_root, sky130

EPSILON_0 = 8.854           # aF/um
SIO2 = 3.9                  # relative permittivity for the SKY130 hand calculations
RESISTIVITY = (2.65e-8, 4.5e-8)     # ohm m, pure aluminium to the upper end of AlCu films
CORNERS = (-1, 0, 1)


def corners(low, typical, high):
    return dict(zip(CORNERS, (low, typical, high)))


def sky130_kit(tmp_path, **edits):
    return make_fake_kit(tmp_path, "sky130A", sky130.FILES, **edits)


def ihp_fake_kit(tmp_path, **edits):
    return make_fake_kit(tmp_path, "ihp-sg13g2", ihp.FILES, **edits)


def replace(old, new, count=0):
    def edit(text):
        assert re.search(old, text, re.M), old
        return re.sub(old, new, text, count=count, flags=re.M)
    return edit


def drop_line(pattern):
    return lambda text: "\n".join(line for line in text.splitlines() if not re.search(pattern, line))


@pytest.fixture(scope="module")
def spec():
    return ihp.process_spec_text(pdk_root() / "ihp-sg13g2" / ihp.FILES["process_spec"])


# VALUES OF BOTH KITS
EXPECTED = {                # low, typical and high of each value; ihp sheet resistances in ohm
    "sky130": {
        "names": ("met5", "met4"),
        "sheet_ohm": (corners(0.02339, 0.0285, 0.03361), corners(0.0407, 0.047, 0.0533)),
        "via_ohm": corners(0.1224, 0.38, 0.7377),
        "coefficients": ((3.500e-3, -7.500e-7, 30.0), (3.424e-3, -7.739e-7, 30.0)),
        "via_coefficients": (1.77e-3, -1.60e-7, 30.0),
        "thickness_um": (1.26, 0.845),
        "area_af_um2": (corners(5.56, 6.32, 7.76), corners(7.28, 8.42, 10.7)),
        "perimeter_af_um": (corners(34.65, 38.85, 44.91), corners(32.39, 36.68, 42.40)),
        "overlap_af_um2": corners(48.7, 68.33, 115.0),
    },
    "ihp": {
        "names": ("TopMetal2", "TopMetal1"),
        "sheet_ohm": (corners(7.5e-3, 11e-3, 14.5e-3), corners(15e-3, 18e-3, 21e-3)),
        "via_ohm": corners(0.5, 1.1, 2.2),
        "coefficients": ((3800e-6, 0.0, 27.0), (3700e-6, 0.0, 27.0)),
        "via_coefficients": (None, None, 27.0),
        "thickness_um": (3.0, 2.0),
        "area_af_um2": (corners(2.922, 3.233, 3.543), corners(5.119, 5.649, 6.170)),
        "perimeter_af_um": (corners(29.547, 31.175, 32.765), corners(34.096, 37.383, 40.652)),
        "overlap_af_um2": corners(11.668, 12.965, 14.261),
    },
}


def test_coil_values(any_kit):
    coil, expected = any_kit.coil, EXPECTED[any_kit.name]
    metals = (coil.turns, coil.underpass)
    assert tuple(metal.name for metal in metals) == expected["names"]
    for metal, sheet, (tc1, tc2, tnom), thickness, area, perimeter in zip(
            metals, expected["sheet_ohm"], expected["coefficients"], expected["thickness_um"],
            expected["area_af_um2"], expected["perimeter_af_um"]):
        assert metal.sheet_ohm == pytest.approx(sheet, rel=1e-12, abs=0), metal.name
        assert (metal.tc1, metal.tc2, metal.tnom_c) == (tc1, tc2, tnom), metal.name
        assert metal.thickness_um == thickness, metal.name
        assert (metal.area_af_um2, metal.perimeter_af_um) == (area, perimeter), metal.name
    assert coil.via_ohm == expected["via_ohm"]
    assert (coil.via_tc1, coil.via_tc2, coil.via_tnom_c) == expected["via_coefficients"]
    assert coil.overlap_af_um2 == expected["overlap_af_um2"]


# IHP CONSTANTS AGAINST THE PROCESS SPECIFICATION

def spec_table(rows):
    """Min, Target and Max of each row, in the order of the kit constants, flattened for approx."""
    return [value for row in rows.values() for value in (row.minimum, row.target, row.maximum)]


def flat(table):
    return [value for row in table.values() for value in row]


def test_sheet_resistances_from_spec(spec):
    rows = ihp.section_rows(spec, ihp.PROCESS_SPEC_SECTION, tuple(ihp.SHEET_RESISTANCES), "spec")
    assert spec_table(rows) == pytest.approx(flat(ihp.SHEET_RESISTANCES), rel=1e-9)


def test_via_resistances_from_spec(spec):
    rows = ihp.section_rows(spec, ihp.VIA_SECTION, tuple(ihp.VIA_RESISTANCES), "spec")
    assert spec_table(rows) == pytest.approx(flat(ihp.VIA_RESISTANCES), rel=1e-9)


def test_measurement_temperature_from_spec(spec):
    assert ihp.measurement_temperature(spec, "spec") == ihp.MEASUREMENT_TEMPERATURE_C == 27.0


@pytest.mark.parametrize(("pattern", "edited", "section", "name"), [
    (r"(RSTM2\s+\S+\s+7\.5\s+)11\b", r"\g<1>12", "2.13", "RSTM2"),
    (r"(RSTM1\s+\S+\s+)15\b", r"\g<1>16", "2.13", "RSTM1"),
    (r"(RTV2\s+\S+\s+0\.5\s+1\.1\s+)2\.2\b", r"\g<1>2.4", "2.14", "RTV2"),
])
def test_doctored_spec_differs(spec, pattern, edited, section, name):
    text, count = re.subn(pattern, edited, spec)
    assert count == 1
    table = {**ihp.SHEET_RESISTANCES, **ihp.VIA_RESISTANCES}
    rows = ihp.section_rows(text, section, (name,), "doctored")
    assert spec_table(rows) != pytest.approx(list(table[name]), rel=1e-9)


def test_doctored_temperature(spec):
    text = spec.replace("T0 = 27°C", "T0 = 25°C")
    assert ihp.measurement_temperature(text, "doctored") == 25.0
    with pytest.raises(KitError, match=r"1\.2 of doctored .*T0"):
        ihp.measurement_temperature(spec.replace("T0 = 27°C", "T0 = room temperature"), "doctored")


# PROCESS SPECIFICATION ROWS

ROWS = """\
2.13 Resistances, Line Width Deltas, Temperature Coefficients
TopMetal2
                           RSTM2            m\uf057      {row}   A.i
Sheet Resistance
TopMetal2 Sheet Resis-
tance Temperature Coef- TC1RSTM2          ppm/K          3800           A.af

2.14 Contact & Via Resistances
TopMetal2 – TopMe-
                     RTV2         \uf057/VIA      0.5   1.1      2.2      V = 1 V 1140 contact chain

2.15 Maximum Current Densities
"""


def test_three_columns_give_target():
    text = ROWS.format(row="7.5     11    14.5")
    row = ihp.section_rows(text, "2.13", ("RSTM2",), "spec")["RSTM2"]
    assert row.target == pytest.approx(11e-3)        # the first number, 7.5, is the Min
    assert (row.minimum, row.maximum) == pytest.approx((7.5e-3, 14.5e-3))
    row = ihp.section_rows(text, "2.14", ("RTV2",), "spec")["RTV2"]
    assert (row.minimum, row.target, row.maximum) == (0.5, 1.1, 2.2)
    assert ihp.section_values(ROWS.format(row="7.5 11 14.5"), "2.13", ("RSTM2",), "spec") == pytest.approx(
        {"RSTM2": 11e-3})


def test_target_alone():
    row = ihp.section_rows(ROWS.format(row="7.5 11 14.5"), "2.13", ("TC1RSTM2",), "spec")["TC1RSTM2"]
    assert (row.minimum, row.target, row.maximum) == (None, pytest.approx(3800e-6), None)


def test_real_row_gives_target(spec):
    assert ihp.section_values(spec, "2.13", ("RSTM2",), "spec") == pytest.approx({"RSTM2": 11e-3})


@pytest.mark.parametrize(("row", "message"), [
    ("7.5  11", "7.5 11"),                  # two columns: which two is unknown
    ("7.5  11  14.5  16", "7.5 11 14.5 16"),
    ("14.5  11  7.5", "14.5 11 7.5"),       # Min and Max swapped
    ("7.5  15  14.5", "7.5 15 14.5"),
    ("A.i", "gives no value for RSTM2"),
])
def test_garbled_row(row, message):
    text = ROWS.format(row=row).replace("   A.i", "", 1)
    with pytest.raises(KitError, match=re.escape(message)):
        ihp.section_rows(text, "2.13", ("RSTM2",), "spec")


def test_row_just_inside_order():
    rows = ihp.section_rows(ROWS.format(row="11  11  11.001"), "2.13", ("RSTM2",), "spec")
    assert rows["RSTM2"].target == pytest.approx(11e-3)


@pytest.mark.parametrize("unit", ["mΩ", "m", "ohm", "7.5"])
def test_unit_not_read(unit):
    text = ROWS.format(row="7.5 11 14.5").replace("m\uf057", unit, 1)
    with pytest.raises(KitError, match="RSTM2"):
        ihp.section_rows(text, "2.13", ("RSTM2",), "spec")


# CORNER ORDER

@pytest.mark.parametrize("values", [
    corners(1.0, 2.0, 3.0),
    corners(1.999999, 2.0, 2.000001),
])
def test_corners_rise(values):
    assert files.check_corners(values, "value", "source") == values


@pytest.mark.parametrize("values", [
    corners(3.0, 2.0, 1.0),
    corners(1.0, 3.0, 2.0),
    corners(2.0, 1.0, 3.0),
    corners(2.0, 2.0, 3.0),
    corners(1.0, 2.0, 2.0),
])
def test_corners_out_of_order(values):
    with pytest.raises(KitError, match="value.*must rise"):
        files.check_corners(values, "value", "source")


def test_ihp_constants_swapped(monkeypatch):
    monkeypatch.setitem(ihp.SHEET_RESISTANCES, "RSTM2", (14.5e-3, 11e-3, 7.5e-3))
    with pytest.raises(KitError, match="RSTM2"):
        load_kit("ihp")


# BROKEN SKY130 FILES

MINIMUM = "variants (hrlc),(lrlc)"
MAXIMUM = "variants (hrhc),(lrhc)"


@pytest.mark.parametrize("key", ["magic_tech", "resistor_models", "resistance_low", "resistance_typical",
                                 "resistance_high"])
def test_sky130_missing_file(tmp_path, key):
    with pytest.raises(KitError, match=re.escape(sky130.FILES[key])):
        load_kit("sky130", sky130_kit(tmp_path, **{key: None}))


@pytest.mark.parametrize(("key", "edit", "message"), [
    ("resistance_high", drop_line(r"^\+ rm5="), r"res_high__cap_high\.spice has no \.param rm5"),
    ("resistance_typical", drop_line(r"^\+ rcvia4="), r"res_typical__cap_typical\.spice has no \.param rcvia4"),
    ("resistor_models", drop_line(r"tc2rm4="), r"r\+c\.model\.spice has no \.param tc2rm4"),
    ("resistor_models", replace(r"^(\.model sky130_fd_pr__res_generic_m5 .*) tnom = 30\.0", r"\1"),
     r"r\+c\.model\.spice: \.model sky130_fd_pr__res_generic_m5 has no tnom"),
    ("resistor_models", replace(r"^\.model mrcvia4 ", ".model mrcvia4x "),
     r"r\+c\.model\.spice has no \.model mrcvia4"),
    ("magic_tech", drop_line(r"^\s*height\s+allm5\s"), r"sky130A\.tech has no 'height allm5'"),
    ("magic_tech", drop_line(r"^\s*defaultperimeter\s+allm4\s+metal4\s"),
     r"sky130A\.tech has no 'defaultperimeter allm4 metal4'"),
    ("magic_tech", drop_line(r"^\s*defaultoverlap\s+allm5\s+metal5\s+allm4\s+metal4\s"),
     r"sky130A\.tech has no 'defaultoverlap allm5 metal5 allm4 metal4'"),
    ("magic_tech", replace(rf"^{re.escape(MINIMUM)}$", "variants (hrlc),(xrlc)"),
     r"sky130A\.tech has no block 'variants \(hrlc\),\(lrlc\)'"),
    ("magic_tech", replace(r"^extract$", "extraction"), r"sky130A\.tech has no extract section"),
])
def test_sky130_missing_value(tmp_path, key, edit, message):
    with pytest.raises(KitError, match=message):
        load_kit("sky130", sky130_kit(tmp_path, **{key: edit}))


@pytest.mark.parametrize(("key", "edit", "message"), [
    ("resistance_typical", replace(r"^\+ rm5=0\.0285", "+ rm5=0.02x85"), r"res_typical__cap_typical\.spice: rm5"),
    ("resistance_low", replace(r"^\+ rm4=0\.0407", "+ rm4={0.0407}"), r"res_low__cap_low\.spice: rm4"),
    ("resistor_models", replace(r"^\.param   tc1rm5= 3\.500e-3", ".param   tc1rm5= 3.500e-3.1"),
     r"r\+c\.model\.spice: tc1rm5"),
    ("resistor_models", replace(r"(res = \{rcvia4\}) tnom = 30\.0", r"\1 tnom = 30.0.0"),
     r"r\+c\.model\.spice: tnom of \.model mrcvia4"),
    ("magic_tech", replace(r"^(\s*defaultareacap\s+allm5\s+metal5\s+)6\.32\s*$", r"\g<1>6.3.2"),
     r"sky130A\.tech: line \d+ 'defaultareacap allm5 metal5'"),
    ("magic_tech", replace(r"^(\s*height\s+allm5\s+5\.3711)\s+1\.26\s*$", r"\1"),
     r"sky130A\.tech line \d+: 'height allm5' must have 2"),
    ("magic_tech", replace(r"^(\s*defaultareacap\s+allm4\s+metal4\s+8\.42)\s*$", r"\1 1"),
     r"sky130A\.tech line \d+: 'defaultareacap allm4 metal4' must have 1"),
    ("magic_tech", replace(r"^variants \(\),\(orig\),\(si\)$", "variants (),(orig),(si"),
     r"sky130A\.tech line \d+: garbled variants"),
])
def test_sky130_garbled(tmp_path, key, edit, message):
    with pytest.raises(KitError, match=message):
        load_kit("sky130", sky130_kit(tmp_path, **{key: edit}))


def test_sky130_line_twice(tmp_path):
    edit = replace(r"^(\s*defaultareacap\s+allm5\s+metal5\s+6\.32\s*)$", r"\1\n\1")
    with pytest.raises(KitError, match=r"variants \(\),\(orig\),\(si\) of .*sky130A\.tech gives 'defaultareacap allm5 "
                                       r"metal5' on more than one line"):
        load_kit("sky130", sky130_kit(tmp_path, magic_tech=edit))


def swap_lines(first, second):
    def edit(text):
        lines = text.splitlines()
        assert lines.count(first) == lines.count(second) == 1
        i, j = lines.index(first), lines.index(second)
        lines[i], lines[j] = second, first
        return "\n".join(lines) + "\n"
    return edit


def test_sky130_capacitance_styles_swapped(tmp_path):
    with pytest.raises(KitError, match=r"sky130A\.tech: 'defaultareacap allm5 metal5' must rise"):
        load_kit("sky130", sky130_kit(tmp_path, magic_tech=swap_lines(MINIMUM, MAXIMUM)))


def test_sky130_resistance_files_swapped(tmp_path):
    low = (pdk_root() / "sky130A" / sky130.FILES["resistance_low"]).read_text()
    high = (pdk_root() / "sky130A" / sky130.FILES["resistance_high"]).read_text()
    root = sky130_kit(tmp_path, resistance_low=lambda text: high, resistance_high=lambda text: low)
    with pytest.raises(KitError, match=r"res_low__cap_low\.spice.*: rsh of sky130_fd_pr__res_generic_m5 must rise"):
        load_kit("sky130", root)


@pytest.mark.parametrize(("value", "fails"), [("0.0285", True), ("0.02851", False)])
def test_sky130_high_equal_to_typical(tmp_path, value, fails):
    root = sky130_kit(tmp_path, resistance_high=replace(r"^\+ rm5=0\.03361", f"+ rm5={value}"))
    if fails:
        with pytest.raises(KitError, match="rsh of sky130_fd_pr__res_generic_m5 must rise"):
            load_kit("sky130", root)
    else:
        assert load_kit("sky130", root).coil.turns.sheet_ohm[1] == float(value)


# BROKEN IHP FILES

@pytest.mark.parametrize("key", ["magic_extract", "itf"])
def test_ihp_missing_file(tmp_path, key):
    with pytest.raises(KitError, match=re.escape(ihp.FILES[key])):
        load_kit("ihp", ihp_fake_kit(tmp_path, **{key: None}))


@pytest.mark.parametrize(("key", "edit", "message"), [
    ("itf", drop_line(r"^CONDUCTOR TopMetal1 "), r"sg13g2_typ\.itf has no CONDUCTOR TopMetal1"),
    ("itf", replace(r"THICKNESS=3\.0 ", "THICK=3.0 "), r"sg13g2_typ\.itf gives no THICKNESS for CONDUCTOR TopMetal2"),
    ("itf", replace(r"THICKNESS=3\.0 ", "THICKNESS=3,0 "), r"sg13g2_typ\.itf: THICKNESS of CONDUCTOR TopMetal2"),
    ("itf", replace(r"^(CONDUCTOR TopMetal2 .*)$", r"\1\n\1"),
     r"sg13g2_typ\.itf describes CONDUCTOR TopMetal2 2 times"),
    ("magic_extract", replace(r"^variants \(\)$", "variants (nominal)"),
     r"ihp-sg13g2-extract\.tech has no block 'variants \(\)'"),
    ("magic_extract", drop_line(r"^\s*defaultoverlap\s+allm7\s+metal7\s+allm6\s+metal6\s"),
     r"ihp-sg13g2-extract\.tech has no 'defaultoverlap allm7 metal7 allm6 metal6'"),
    ("magic_extract", replace(r"^(\s*defaultareacap\s+allm7\s+metal7\s+)3\.543\s*$", r"\g<1>3.5.43"),
     r"ihp-sg13g2-extract\.tech: line \d+ 'defaultareacap allm7 metal7'"),
    ("magic_extract", swap_lines(MINIMUM, MAXIMUM),
     r"ihp-sg13g2-extract\.tech: 'defaultareacap allm7 metal7' must rise"),
])
def test_ihp_broken(tmp_path, key, edit, message):
    with pytest.raises(KitError, match=message):
        load_kit("ihp", ihp_fake_kit(tmp_path, **{key: edit}))


# SECOND SOURCES AND HAND CALCULATIONS

def test_sky130_resistance_against_magic(kit):
    """Magic's own resistance rules, in mohm, give the typical sheet and via values within 2%."""
    extraction = files.MagicExtraction(kit.root / sky130.FILES["magic_tech"], "sky130")
    nominal = sky130.CAPACITANCE_VARIANTS[0]
    assert extraction.values("resist", ("(allm5)/metal5",), 1, nominal)[0] * 1e-3 == pytest.approx(
        kit.coil.turns.sheet_ohm[0], rel=0.02)
    assert extraction.values("resist", ("(allm4)/metal4",), 1, nominal)[0] * 1e-3 == pytest.approx(
        kit.coil.underpass.sheet_ohm[0], rel=0.02)
    assert extraction.values("contact", ("via4",), 1, nominal)[0] * 1e-3 == pytest.approx(kit.coil.via_ohm[0], rel=0.02)


def itf_layers(ihp_kit):
    text = (ihp_kit.root / ihp.FILES["itf"]).read_text()
    layers = []
    for kind, name, body in re.findall(r"^(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^}]*)\}", text, re.M):
        fields = dict(re.findall(r"(\w+)=(\S+)", body))
        layers.append((kind, name, float(fields["THICKNESS"]), float(fields.get("ER", "nan")), fields))
    return layers


def test_ihp_resistance_against_itf(ihp_kit):
    fields = {name: layer for kind, name, _, _, layer in itf_layers(ihp_kit) if kind == "CONDUCTOR"}
    assert float(fields["TopMetal2"]["RPSQ"]) == pytest.approx(ihp_kit.coil.turns.sheet_ohm[0], rel=1e-9)
    assert float(fields["TopMetal1"]["RPSQ"]) == pytest.approx(ihp_kit.coil.underpass.sheet_ohm[0], rel=1e-9)
    via = re.search(r"^VIA TopVia2\s*\{[^}]*RPV=(\S+)", (ihp_kit.root / ihp.FILES["itf"]).read_text(), re.M)
    assert float(via.group(1)) == pytest.approx(ihp_kit.coil.via_ohm[0], rel=1e-9)


def test_ihp_thickness_against_spec(ihp_kit, spec):
    rows = ihp.section_rows(spec, "2.16", ("TTM1", "TTM2"), "spec")
    assert rows["TTM2"].target == pytest.approx(ihp_kit.coil.turns.thickness_um, rel=1e-9)
    assert rows["TTM1"].target == pytest.approx(ihp_kit.coil.underpass.thickness_um, rel=1e-9)


def test_ihp_overlap_against_spec(ihp_kit, spec):
    """Magic's TopMetal2 over TopMetal1 lies within 1% of CATOPMET2 and inside its Min and Max."""
    row = ihp.section_rows(spec, "2.17", ("CATOPMET2",), "spec")["CATOPMET2"]
    overlap = ihp_kit.coil.overlap_af_um2
    assert overlap[0] == pytest.approx(row.target, rel=0.01)
    assert row.minimum <= overlap[-1] and overlap[1] <= row.maximum


@pytest.mark.parametrize("fixture", ["kit", "ihp_kit"])
def test_resistivity(request, fixture):
    """Sheet resistance times thickness lies between pure aluminium and AlCu films; a factor of 2 in
    either moves it out."""
    coil = request.getfixturevalue(fixture).coil
    for metal in (coil.turns, coil.underpass):
        resistivity = metal.sheet_ohm[0] * metal.thickness_um * 1e-6
        assert RESISTIVITY[0] < resistivity < RESISTIVITY[1], metal.name


@pytest.mark.parametrize("fixture", ["kit", "ihp_kit"])
def test_temperature_coefficient(request, fixture):
    """Aluminium films lie below bulk aluminium's 4.3e-3 /K but not by a factor of 2, and the second-order
    term stays under a tenth of the first over 100 K."""
    coil = request.getfixturevalue(fixture).coil
    for metal in (coil.turns, coil.underpass):
        assert 2.5e-3 < metal.tc1 < 4.5e-3, metal.name
        assert abs(metal.tc2) * 100 < 0.1 * metal.tc1, metal.name


def sky130_heights(kit):
    """Bottom and thickness of each coil metal from Magic's extraction rules."""
    extraction = files.MagicExtraction(kit.root / sky130.FILES["magic_tech"], "sky130")
    return {name: extraction.values("height", (magic,), 2) for name, (_, magic, _) in sky130.COIL_METALS.items()}


def ihp_heights(ihp_kit):
    """Bottom of each coil metal above the substrate, its thickness and the effective permittivity
    below it. A conductor of an ITF file sits on the dielectric listed after it."""
    layers = itf_layers(ihp_kit)
    result = {}
    for index, (kind, name, thickness, _, _) in enumerate(layers):
        if kind == "CONDUCTOR" and name in ihp.COIL_METALS:
            below = [(t, er) for k, _, t, er, _ in layers[index + 1:] if k == "DIELECTRIC"]
            height = sum(t for t, _ in below)
            result[name] = (height, thickness, height / sum(t / er for t, er in below))
    return result


def stacks(kit, ihp_kit):
    sky = {name: (bottom, thickness, SIO2) for name, (bottom, thickness) in sky130_heights(kit).items()}
    return {"sky130": (kit.coil, sky), "ihp": (ihp_kit.coil, ihp_heights(ihp_kit))}


@pytest.mark.parametrize("name", ["sky130", "ihp"])
def test_area_capacitance_by_hand(kit, ihp_kit, name):
    """Parallel plate to the substrate, within 10% of the nominal style."""
    coil, heights = stacks(kit, ihp_kit)[name]
    for metal in (coil.turns, coil.underpass):
        bottom, _, permittivity = heights[metal.name]
        hand = EPSILON_0 * permittivity / bottom
        assert metal.area_af_um2[0] == pytest.approx(hand, rel=0.1), metal.name


@pytest.mark.parametrize("name", ["sky130", "ihp"])
def test_perimeter_capacitance_by_hand(kit, ihp_kit, name):
    """Sakurai and Tamaru's fringe term, 1.40 eps (T/H)^0.222 per edge, within 30% of the nominal
    style. T/H of these metals (0.21 to 0.25) is just below the formula's fitted range."""
    coil, heights = stacks(kit, ihp_kit)[name]
    for metal in (coil.turns, coil.underpass):
        bottom, thickness, permittivity = heights[metal.name]
        hand = EPSILON_0 * permittivity * 1.40 * (thickness / bottom) ** 0.222
        assert 0.7 < metal.perimeter_af_um[0] / hand < 1.43, (metal.name, hand)


@pytest.mark.parametrize("name", ["sky130", "ihp"])
def test_overlap_by_hand(kit, ihp_kit, name):
    """Parallel plate across the gap from the top of the underpass to the bottom of the turns."""
    coil, heights = stacks(kit, ihp_kit)[name]
    turns_bottom, _, permittivity = heights[coil.turns.name]
    underpass_bottom, underpass_thickness, _ = heights[coil.underpass.name]
    if name == "ihp":
        permittivity = next(er for kind, layer, _, er, _ in itf_layers(ihp_kit) if layer == "oxTopMetal1")
    hand = EPSILON_0 * permittivity / (turns_bottom - underpass_bottom - underpass_thickness)
    assert coil.overlap_af_um2[0] == pytest.approx(hand, rel=0.02)


def test_hand_calculation_values(kit, ihp_kit):
    """The stacks the hand calculations use, so a misread layer shows here first."""
    sky = sky130_heights(kit)
    assert sky["met5"] == (5.3711, 1.26) and sky["met4"] == (4.0211, 0.845)
    heights = ihp_heights(ihp_kit)
    assert heights["TopMetal2"][:2] == pytest.approx((11.63, 3.0))
    assert heights["TopMetal1"][:2] == pytest.approx((6.83, 2.0))
    assert math.isclose(heights["TopMetal2"][0] - heights["TopMetal1"][0] - 2.0, 2.8)
