import copy
import dataclasses
import math
import re
import tomllib
from functools import cache
from pathlib import Path

import pytest

from conftest import make_fake_kit

from kartank import spice, spiral
from kartank.kits import KITS, KitError, ihp, load_kit, pdk_root
from kartank.params import ParamsError
from kartank.spice import SpiceError
from kartank.spiral import DeviceLink, Geometry, MetalLink, SpiralError

SPIRALS = Path(__file__).resolve().parent.parent / "params" / "spiral.toml"
PLAN = {"sky130": Geometry(4, 300.0, 12.0, 2.0), "ihp": Geometry(4, 250.0, 8.0, 5.0)}
LANDING_RULES = {           # cut size, cut space, enclosure by the underpass and by the turns
    "sky130": ("via4.1a", "via4.2", "via4.4", "m5.3"),
    "ihp": ("TV2_a", "TV2_b", "TV2_c", "TV2_d"),
}


@cache
def model(name):
    kit = load_kit(name)
    return kit, spiral.load_spiral(SPIRALS, name)


@pytest.fixture(params=KITS)
def case(request):
    return model(request.param)


@pytest.fixture
def document():
    with SPIRALS.open("rb") as handle:
        return tomllib.load(handle)


def write(tmp_path, text):
    path = tmp_path / "spiral.toml"
    path.write_text(text)
    return path


def edited(document, table=None, key=None, value=None):
    """TOML text of the committed file with one key of a kit table set, or left out when value is None."""
    lines = []
    for name, body in document.items():
        for prefix, values in ((name, {k: v for k, v in body.items() if k != "link"}), (f"{name}.link", body["link"])):
            if prefix == table:
                values = {**values, key: value}
            lines.append(f"[{prefix}]")
            lines += [f"{k} = {toml_value(v)}" for k, v in values.items() if v is not None]
    return "\n".join(lines) + "\n"


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


# PARAMETER FILE

@pytest.mark.parametrize("name", KITS)
def test_committed_spirals_are_the_plans(name):
    loaded = spiral.load_spiral(SPIRALS, name)
    assert loaded.geometry == PLAN[name]
    assert loaded.link == (MetalLink(10.0, 4.0) if name == "sky130" else DeviceLink("rsil", 40.0, 0.5, 1))


def test_edited_file_round_trip(document, tmp_path):
    path = write(tmp_path, edited(document))
    assert spiral.load_spiral(path, "ihp") == spiral.load_spiral(SPIRALS, "ihp")


@pytest.mark.parametrize("table, key, value, fault", [
    ("sky130", "colour", 1.0, "unknown key 'sky130.colour'"),
    ("sky130", "turns", None, "missing key 'sky130.turns'"),
    ("sky130", "turns", 4.0, "'sky130.turns' must be an integer"),
    ("sky130", "via_cuts", True, "'sky130.via_cuts' must be an integer"),
    ("sky130", "outer_um", "300", "'sky130.outer_um' must be a number"),
    ("sky130", "turns", 3, "turns = 3 must be an even count"),
    ("sky130.link", "ohm", 0.4, "unknown key 'sky130.link.ohm'"),
    ("sky130.link", "units", 2, "unknown key 'sky130.link.units'"),
    ("sky130.link", "length_um", None, "missing key 'sky130.link.length_um'"),
    ("sky130.link", "length_um", 0.0, "'sky130.link.length_um' = 0 must be above zero"),
    ("ihp.link", "units", None, "missing key 'ihp.link.units'"),
    ("ihp.link", "ohm", 0.4, "unknown key 'ihp.link.ohm'"),
    ("ihp.link", "units", 1.0, "'ihp.link.units' must be an integer"),
    ("ihp.link", "units", 0, "'ihp.link.units' = 0 must be above zero"),
    ("ihp.link", "device", 1, "'ihp.link.device' must be a device name"),
    ("ihp.link", "device", " ", "'ihp.link.device' must be a device name"),
    ("ihp.link", "length_um", -0.5, "'ihp.link.length_um' = -0.5 must be above zero"),
    ("ihp.link", "width_um", False, "'ihp.link.width_um' must be a number"),
])
def test_bad_file_values_name_their_key(document, tmp_path, table, key, value, fault):
    path = write(tmp_path, edited(document, table, key, value))
    with pytest.raises(ParamsError, match=re.escape(fault)):
        spiral.load_spiral(path, table.split(".")[0])


@pytest.mark.parametrize("width, units, passes", [
    (40.0, 1, True), (39.99, 1, False), (20.0, 2, True), (19.99, 2, False), (13.34, 3, True),
])
def test_link_device_at_least_40_um_in_total(document, tmp_path, width, units, passes):
    changed = copy.deepcopy(document)
    changed["ihp"]["link"].update(width_um=width, units=units)
    path = write(tmp_path, edited(changed))
    if passes:
        assert spiral.load_spiral(path, "ihp").link == DeviceLink("rsil", width, 0.5, units)
    else:
        with pytest.raises(SpiralError, match=re.escape(f"'ihp.link.width_um' = {width:g} um in {units} unit(s)")):
            spiral.load_spiral(path, "ihp")


def test_unknown_kit_table_and_missing_kit(document, tmp_path):
    path = write(tmp_path, edited(document) + "[nokit]\nturns = 4\n")
    with pytest.raises(ParamsError, match="unknown key 'nokit'"):
        spiral.load_spiral(path, "sky130")
    path = write(tmp_path, "[sky130]\nturns = 4\n")
    with pytest.raises(ParamsError, match="missing key 'ihp'"):
        spiral.load_spiral(path, "ihp")


def test_unreadable_files_fail(tmp_path):
    with pytest.raises(ParamsError, match="can't read"):
        spiral.load_spiral(tmp_path / "none.toml", "sky130")
    with pytest.raises(ParamsError, match="not valid TOML"):
        spiral.load_spiral(write(tmp_path, "[sky130\n"), "sky130")


# GEOMETRY LIMITS

@pytest.mark.parametrize("field, value, fault", [
    ("turns", 3, "turns = 3 must be an even count"),
    ("turns", 0, "turns = 0 must be an even count"),
    ("turns", 4.0, "turns = 4.0 must be an even count"),
    ("turns", True, "turns = True must be an even count"),
    ("width_um", 0.0, "width_um = 0 must be above zero"),
    ("space_um", -0.01, "space_um = -0.01 must be above zero"),
    ("space_um", math.nan, "space_um = nan must be a finite number"),
    ("outer_um", 108.0, "outer_um = 108 must exceed 108 um"),
])
def test_geometry_refuses_values_past_the_limits(field, value, fault):
    values = {"turns": 4, "outer_um": 300.0, "width_um": 12.0, "space_um": 2.0, field: value}
    with pytest.raises(SpiralError, match=re.escape(fault)):
        Geometry(**values)


def test_geometry_just_inside_the_limits():
    assert Geometry(2, 300.0, 12.0, 2.0).inner_um == pytest.approx(300 - 48 - 4)
    assert Geometry(4, 108.01, 12.0, 2.0).inner_um == pytest.approx(0.01)


def test_crossover_must_fit_the_innermost_edge():
    geometry = PLAN["sky130"]
    inner_edge = (204 - 12) * math.tan(math.pi / 8)         # innermost centre line 204 um, less one width
    largest = inner_edge - 2 * 12 - 2 * 2                   # span plus two landing offsets and a landing
    link = MetalLink(10.0, 4.0)
    assert spiral.Spiral(geometry, largest, 20.0, 49, link).crossover_extent_um == pytest.approx(inner_edge)
    with pytest.raises(SpiralError, match="crossover_span_um"):
        spiral.Spiral(geometry, largest + 0.01, 20.0, 49, link)
    with pytest.raises(SpiralError, match="crossover_span_um = 0"):
        spiral.Spiral(geometry, 0.0, 20.0, 49, link)
    with pytest.raises(SpiralError, match="via_cuts = 0"):
        spiral.Spiral(geometry, 14.0, 20.0, 0, link)


def test_via_cuts_fill_the_landing_by_the_kit_rules(case):
    kit, loaded = case
    size, space, *enclosures = (kit.rule(name) for name in LANDING_RULES[kit.name])
    per_side = math.floor((loaded.geometry.width_um - 2 * max(enclosures) + space) / (size + space) + 1e-9)
    assert loaded.via_cuts == per_side ** 2


# MODEL INPUTS

@pytest.mark.parametrize("call, fault", [
    (lambda k, s: spiral.series_resistance(s, k, frequency_hz=0.0999e9), "frequency"),
    (lambda k, s: spiral.series_resistance(s, k, frequency_hz=10.001e9), "frequency"),
    (lambda k, s: spiral.subcircuit(s, k, frequency_hz=math.nan), "frequency"),
    (lambda k, s: spiral.series_resistance(s, k, temperature_c=-40.01), "temperature"),
    (lambda k, s: spiral.series_resistance(s, k, temperature_c=125.01), "temperature"),
    (lambda k, s: spiral.series_resistance(s, k, metal_res=2), "metal_res"),
    (lambda k, s: spiral.series_resistance(s, k, metal_res=True), "metal_res"),
    (lambda k, s: spiral.capacitance(s, k, metal_cap=-2), "metal_cap"),
    (lambda k, s: spiral.capacitance(s, k, metal_cap=0.5), "metal_cap"),
])
def test_inputs_past_the_limits_fail(call, fault):
    kit, loaded = model("sky130")
    with pytest.raises(SpiralError, match=fault):
        call(kit, loaded)


def test_inputs_at_the_limits_pass():
    kit, loaded = model("sky130")
    for frequency in spiral.FREQUENCY_RANGE_HZ:
        for temperature in spiral.TEMPERATURE_RANGE_C:
            assert spiral.series_resistance(loaded, kit, -1, temperature, frequency) > 0


def test_kit_without_coil_metals_fails():
    kit, loaded = model("ihp")
    bare = dataclasses.replace(kit, coil=None)
    for call in (spiral.coupling, spiral.series_resistance, spiral.capacitance, spiral.subcircuit):
        with pytest.raises(KitError, match="kit ihp carries no coil metals"):
            call(loaded, bare)


def test_kit_without_a_corner_value_fails():
    kit, loaded = model("sky130")
    sheet = {0: 0.0285, 1: 0.03361}
    stack = dataclasses.replace(kit.coil, turns=dataclasses.replace(kit.coil.turns, sheet_ohm=sheet))
    with pytest.raises(KitError, match="kit sky130 has no met5 sheet_ohm at metal corner -1"):
        spiral.series_resistance(loaded, dataclasses.replace(kit, coil=stack))


# INDUCTANCE

def test_current_sheet_by_hand():
    inner = 300 - 2 * 4 * 12 - 2 * 3 * 2                    # 192 um
    average, rho = (300 + inner) / 2, (300 - inner) / (300 + inner)
    hand = 4e-7 * math.pi * 16 * average * 1e-6 * 1.07 / 2 * (math.log(2.29 / rho) + 0.19 * rho ** 2)
    assert hand == pytest.approx(6.229e-9, rel=1e-3)
    assert spiral.inductance(PLAN["sky130"]) == pytest.approx(hand, rel=1e-9, abs=0)
    assert spiral.inductance(PLAN["ihp"]) == pytest.approx(5.03e-9, rel=2e-3)


@pytest.mark.parametrize("name", KITS)
def test_closed_forms_agree_within_5_percent(name):
    geometry = PLAN[name]
    sheet = spiral.inductance(geometry)
    assert spiral.wheeler_inductance(geometry) == pytest.approx(sheet, rel=0.05)
    assert spiral.monomial_inductance(geometry) == pytest.approx(sheet, rel=0.05)


def test_segment_summation_agrees_within_10_percent(case):
    kit, loaded = case
    summed = spiral.segment_summation(loaded.geometry, kit.coil.turns.thickness_um)
    assert summed.differential_h == pytest.approx(spiral.inductance(loaded.geometry), rel=0.10)
    assert summed.half_a_h == pytest.approx(summed.half_b_h, rel=1e-9, abs=0)
    assert 0.5 < summed.coupling < 0.9


def test_halves_rebuild_the_current_sheet_value(case):
    kit, loaded = case
    half, k = spiral.half_inductance(loaded, kit), spiral.coupling(loaded, kit)
    assert 2 * half * (1 + k) == pytest.approx(spiral.inductance(loaded.geometry), rel=1e-12, abs=0)


def test_parallel_filaments_against_the_closed_form():
    length, distance = 100.0, 14.0
    closed = 4e-7 * math.pi * length * 1e-6 / (2 * math.pi) * (
        math.asinh(length / distance) - math.hypot(1, distance / length) + distance / length)
    same = spiral.filament_mutual([0, 0], [length, 0], [0, distance], [length, distance])[0]
    opposed = spiral.filament_mutual([0, 0], [length, 0], [length, distance], [0, distance])[0]
    assert same == pytest.approx(closed, rel=1e-6, abs=0)
    assert opposed == pytest.approx(-closed, rel=1e-6, abs=0)
    assert spiral.filament_mutual([0, 0], [length, 0], [0, 5], [0, 50])[0] == pytest.approx(0, abs=1e-20)


def test_touching_filaments_against_grover():
    """Two filaments from one corner at 135 degrees, as on an octagon, against Grover's closed form."""
    first, second, angle = 80.0, 50.0, math.radians(135)
    far = math.dist((first, 0), (second * math.cos(angle), second * math.sin(angle)))
    closed = 1e-7 * 1e-6 * 2 * math.cos(angle) * (
        first * math.atanh(second / (first + far)) + second * math.atanh(first / (second + far)))
    ours = spiral.filament_mutual([0, 0], [first, 0], [0, 0], [second * math.cos(angle), second * math.sin(angle)])
    assert ours[0] == pytest.approx(closed, rel=1e-5, abs=0)
    assert closed < 0


# SERIES RESISTANCE

def skin(sheet, thickness_um):
    depth = math.sqrt(sheet * thickness_um * 1e-6 / (math.pi * 2.44e9 * 4e-7 * math.pi))
    ratio = thickness_um * 1e-6 / depth
    return ratio / (1 - math.exp(-ratio))


def test_series_resistance_by_hand():
    """Plan's SKY130 spiral at 27 C, typical metal, 2.44 GHz."""
    octagons = 8 * math.tan(math.pi / 8) * (288 + 260 + 232 + 204)     # centre lines, 3260.7 um
    crossover = 2 * (14 + 2 * 8) - (2 * 8 + math.hypot(14, 14))         # octagon tracks less the turn-metal path
    turn_squares = (octagons - 14 - 3 * crossover + 2 * 20) / 12 + 2 * 4 / 10   # port opening, leads, links
    underpass_squares = 3 * (2 * 8 + math.hypot(14, 14)) / 12

    assert skin(0.0285, 1.26) == pytest.approx(1.3615, rel=1e-3)
    met5 = 0.0285 * (1 - 3 * 3.5e-3 + 9 * -7.5e-7)                     # at 27 C, tnom 30 C
    met4 = 0.047 * (1 - 3 * 3.424e-3 + 9 * -7.739e-7)
    turns = turn_squares * met5 * skin(met5, 1.26)
    underpass = underpass_squares * met4 * skin(met4, 0.845)
    vias = 6 * 0.38 / 49 * (1 - 3 * 1.77e-3)
    kit, loaded = model("sky130")
    assert spiral.series_resistance(loaded, kit, 0, 27.0) == pytest.approx(turns + underpass + vias, rel=0.01)


def test_series_resistance_by_hand_at_the_high_corner_sky130():
    """Plan's SKY130 spiral at metal_res 1, 2.44 GHz, with met5, met4 and via4 of the kit's high r+c
    corner and the coefficients of its resistor models (tnom 30 C)."""
    octagons = 8 * math.tan(math.pi / 8) * (288 + 260 + 232 + 204)
    crossover = 2 * (14 + 2 * 8) - (2 * 8 + math.hypot(14, 14))
    turn_squares = (octagons - 14 - 3 * crossover + 2 * 20) / 12 + 2 * 4 / 10
    underpass_squares = 3 * (2 * 8 + math.hypot(14, 14)) / 12

    kit, loaded = model("sky130")
    for temperature, expected in ((27.0, 12.56), (125.0, 16.21)):
        rise = temperature - 30
        met5 = 0.03361 * (1 + 3.5e-3 * rise - 7.5e-7 * rise ** 2)
        met4 = 0.0533 * (1 + 3.424e-3 * rise - 7.739e-7 * rise ** 2)
        vias = 6 * 0.7377 / 49 * (1 + 1.77e-3 * rise - 1.6e-7 * rise ** 2)
        hand = turn_squares * met5 * skin(met5, 1.26) + underpass_squares * met4 * skin(met4, 0.845) + vias
        ours = spiral.series_resistance(loaded, kit, 1, temperature)
        print(f"sky130 metal_res 1, {temperature:g} C: hand {hand:.4f} ohm, model {ours:.4f} ohm")
        assert ours == pytest.approx(hand, rel=1e-3)
        assert hand == pytest.approx(expected, rel=0.005)


def test_series_resistance_by_hand_at_the_high_corner_ihp():
    """Plan's IHP spiral at metal_res 1, 2.44 GHz, with the Max of RSTM2, RSTM1 and RTV2 and the
    coefficients TC1RSTM2 and TC1RSTM1 of "SG13G2 Process Specification" (sections 2.13 and 2.14, T0
    27 C), TopMetal2 3.0 um and TopMetal1 2.0 um thick by the kit's interconnect file, and the links at
    res_wcs."""
    octagons = 8 * math.tan(math.pi / 8) * (242 + 216 + 190 + 164)     # centre lines, 2690.7 um
    crossover = 2 * (13 + 2 * 9) - (2 * 9 + math.hypot(13, 13))
    turn_squares = (octagons - 13 - 3 * crossover + 2 * 20) / 8
    underpass_squares = 3 * (2 * 9 + math.hypot(13, 13)) / 8

    kit, loaded = model("ihp")
    for temperature, expected in ((27.0, 10.85), (125.0, 13.55)):
        rise = temperature - 27
        topmetal2 = 14.5e-3 * (1 + 3800e-6 * rise)
        topmetal1 = 21e-3 * (1 + 3700e-6 * rise)
        vias = 6 * 2.2 / 16
        links = 2 * rsil_by_hand(1, 40.0, 0.5, 1, temperature)
        hand = (turn_squares * topmetal2 * skin(topmetal2, 3.0) + underpass_squares * topmetal1 * skin(topmetal1, 2.0)
                + vias + links)
        ours = spiral.series_resistance(loaded, kit, 1, temperature)
        print(f"ihp metal_res 1, {temperature:g} C: hand {hand:.4f} ohm, model {ours:.4f} ohm")
        assert ours == pytest.approx(hand, rel=1e-3)
        assert hand == pytest.approx(expected, rel=0.005)


def sheet_rise(kit, temperature_c):
    """Turn metal's sheet resistance at a temperature over that at 27 C, by the kit's coefficients."""
    metal = kit.coil.turns
    return ((1 + metal.tc1 * (temperature_c - metal.tnom_c) + metal.tc2 * (temperature_c - metal.tnom_c) ** 2)
            / (1 + metal.tc1 * (27 - metal.tnom_c) + metal.tc2 * (27 - metal.tnom_c) ** 2))


def kit_rise(kit, temperature_c=125.0):
    """Turn metal's AC resistance at a temperature over that at 27 C, the skin depth taken at each."""
    metal = kit.coil.turns
    cold = metal.sheet_ohm[0] * sheet_rise(kit, 27.0) / sheet_rise(kit, metal.tnom_c)
    hot = cold * sheet_rise(kit, temperature_c)
    return hot * skin(hot, metal.thickness_um) / (cold * skin(cold, metal.thickness_um))


def test_resistance_follows_corner_and_temperature(case):
    kit, loaded = case
    low, typical, high = (spiral.series_resistance(loaded, kit, corner) for corner in (-1, 0, 1))
    assert low < typical < high
    turns = {part.name: part for part in spiral.resistors(loaded, kit)}["turns"]
    for temperature in (-40.0, 85.0, 125.0):
        assert turns.at(temperature) / turns.at(27.0) == pytest.approx(kit_rise(kit, temperature), rel=2e-3)
    assert 1.25 < kit_rise(kit) < sheet_rise(kit, 125.0)
    assert spiral.series_resistance(loaded, kit, 0, 125.0) > 1.2 * typical


def test_capacitance_follows_corner(case):
    kit, loaded = case
    low, typical, high = (spiral.capacitance(loaded, kit, corner) for corner in (-1, 0, 1))
    assert low.total_f < typical.total_f < high.total_f
    assert typical.tap_f == pytest.approx(2 * typical.port_f, abs=0)
    assert 0 < typical.between_f < typical.port_f


# LINK DEVICE

RSIL_SHEET = {-1: 6.02, 0: 7.0, 1: 7.98}       # rsh_rsil of res_bcs, res_typ and res_wcs


def rsil_by_hand(metal_res, width_um, length_um, units, temperature_c):
    """The kit's rsil card: the body over weff = w + 0.01 um, an end resistance rzspec / w at each end
    (rzspec 4.5e-6 ohm m), both with tc1 3100e-6 and tc2 0.3e-6 about r3_cmc's tnom of 27 C."""
    body = RSIL_SHEET[metal_res] * length_um / (width_um + 0.01)
    ends = 2 * 4.5e-6 / (width_um * 1e-6)
    rise = temperature_c - 27
    return (body + ends) * (1 + 3100e-6 * rise + 0.3e-6 * rise ** 2) / units


def test_rsil_card_values_are_the_kits():
    kit = load_kit("ihp")
    device = kit.extras["link_device"]
    library = (kit.root / ihp.FILES["resistor_lib"]).read_text()
    for corner, sheet in RSIL_SHEET.items():
        section = device.lines[corner].split()[-1]
        body = re.search(rf"^\.LIB {section}$(.*?)^\.ENDL {section}$", library, re.M | re.S | re.I).group(1)
        assert re.search(rf"^\s*\.param rsh_rsil\s*=\s*{re.escape(str(sheet))}\s*$", body, re.M), section
    card = (kit.root / ihp.FILES["resistor_models"]).read_text()
    rsil = re.search(r"^\.subckt rsil .*?^\.ends rsil$", card, re.M | re.S).group(0)
    for line in ("+weff=w+0.01e-6", "+leff=(b+1)*l+(2/kappa*weff+ps)*b", "+rzspec=4.5e-6", "+rc=rz",
                 "+tc1=3100e-6", "+tc2=0.3e-6", "+tc1rc=3100e-6", "+tc2rc=0.3e-6", "+rsh=rsh_rsil"):
        assert line in rsil.splitlines(), line
    assert re.search(r"^\+rz=rzspec/w-", rsil, re.M)


@pytest.mark.parametrize("metal_res", spiral.METAL_CORNERS)
def test_link_by_hand(metal_res):
    kit, loaded = model("ihp")
    link = spiral.link_resistor(loaded.link, kit, metal_res)
    for temperature in (-40.0, 27.0, 125.0):
        hand = rsil_by_hand(metal_res, 40.0, 0.5, 1, temperature)
        print(f"rsil 40 by 0.5 um, metal_res {metal_res}, {temperature:g} C: hand {hand:.5f} ohm, "
              f"ngspice {link.at(temperature):.5f} ohm")
        assert link.at(temperature) == pytest.approx(hand, rel=0.005)


def test_link_units_in_parallel_by_hand():
    kit, _ = model("ihp")
    link = spiral.link_resistor(DeviceLink("rsil", 20.0, 0.5, 2), kit, 0)
    assert link.at(27.0) == pytest.approx(rsil_by_hand(0, 20.0, 0.5, 2, 27.0), rel=0.005)
    assert link.at(27.0) == pytest.approx(0.3124, rel=0.005)


def test_link_follows_the_locked_pairing():
    kit, loaded = model("ihp")
    sections = {corner: line.split()[-1] for corner, line in kit.extras["link_device"].lines.items()}
    assert sections == {-1: "res_bcs", 0: "res_typ", 1: "res_wcs"}
    low, high = (spiral.link_resistor(loaded.link, kit, corner).ohm for corner in (-1, 1))
    assert low == pytest.approx(0.3002, rel=1e-3)
    assert high == pytest.approx(0.3247, rel=1e-3)


@pytest.mark.parametrize("width, length, fault", [
    (1000.0, 0.5, None), (1000.01, 0.5, "link width_um = 1000.01 is outside 0.5 to 1000 um"),
    (40.0, 0.5, None), (40.0, 0.49, "link length_um = 0.49 is outside 0.5 to 1000 um"),
])
def test_link_unit_within_the_pcell_limits(width, length, fault):
    kit, _ = model("ihp")
    link = DeviceLink("rsil", width, length, 1)
    if fault is None:
        assert spiral.check_link(link, kit) == link
    else:
        with pytest.raises(SpiralError, match=re.escape(fault)):
            spiral.check_link(link, kit)


def test_link_must_be_the_kits():
    ihp_kit, loaded = model("ihp")
    sky130, metal = model("sky130")
    with pytest.raises(SpiralError, match="link device 'rppd' is not the link device of kit ihp"):
        spiral.series_resistance(dataclasses.replace(loaded, link=DeviceLink("rppd", 40.0, 0.5, 1)), ihp_kit)
    with pytest.raises(SpiralError, match="kit ihp links its spiral with the device rsil"):
        spiral.capacitance(dataclasses.replace(loaded, link=MetalLink(10.0, 4.0)), ihp_kit)
    with pytest.raises(KitError, match="kit sky130 has no link device"):
        spiral.series_resistance(dataclasses.replace(metal, link=loaded.link), sky130)


def ihp_fake_kit(tmp_path, **edits):
    """A fake IHP kit that also holds the kit's compiled models, which its .spiceinit loads, and every
    other model file, because ngspice reads the includes of each section of a library."""
    root = make_fake_kit(tmp_path, "ihp-sg13g2", ihp.FILES, **edits)
    real, fake = (base / "ihp-sg13g2" / "libs.tech" / "ngspice" for base in (pdk_root(), root))
    (fake / "osdi").symlink_to(real / "osdi")
    for path in (real / "models").iterdir():
        if not (fake / "models" / path.name).exists():
            (fake / "models" / path.name).symlink_to(path)
    return root


def test_link_corners_swapped_in_the_kit_fail(tmp_path):
    def swap(text):
        return text.replace("rsh_rsil  = 6.02", "rsh_rsil  = TEMP").replace(
            "rsh_rsil  = 7.98", "rsh_rsil  = 6.02").replace("rsh_rsil  = TEMP", "rsh_rsil  = 7.98")
    kit = load_kit("ihp", ihp_fake_kit(tmp_path, resistor_lib=swap))
    with pytest.raises(KitError, match="rsil link resistance at 27 C must rise"):
        spiral.link_resistor(DeviceLink("rsil", 40.0, 0.5, 1), kit, 0)


def test_link_run_that_fails_stops_the_model(tmp_path):
    garble = lambda text: text.replace("+rsh=rsh_rsil", "+rsh=rsh_none")
    kit = load_kit("ihp", ihp_fake_kit(tmp_path, resistor_models=garble))
    with pytest.raises(SpiceError, match="rsh_none"):
        spiral.link_resistor(DeviceLink("rsil", 40.0, 0.5, 1), kit, 0)


# SUBCIRCUIT IN NGSPICE

def bench(kit, loaded, metal_res, metal_cap):
    """DC resistance at 27 and 125 C, impedance at 2.44 GHz and the reactance's zero crossing, lc grounded
    as the differential drive leaves it."""
    deck = (
        "spiral model check\n" + spice.corner_header(metal_res, metal_cap) + spiral.subcircuit(loaded, kit)
        + "X1 la lb lc kartank_spiral_model\nVlc lc 0 0\nI1 lb la dc 1 ac 1\n"
        + ".control\nset temp=27\nop\nlet rcold = v(la) - v(lb)\nprint rcold\n"
        + "set temp=125\nop\nlet rhot = v(la) - v(lb)\nprint rhot\nset temp=27\n"
        + "ac lin 1 2.44e9 2.44e9\nlet zr = real(v(la) - v(lb))\nlet zi = imag(v(la) - v(lb))\nprint zr zi\n"
        + "ac dec 400 1e9 40e9\nlet xi = imag(v(la) - v(lb))\nmeas ac fsr when xi=0 cross=1\nprint fsr\n"
        + ".endc\n.end\n")
    return spice.printed(spice.run(deck, name=f"spiral_{kit.name}"), ["rcold", "rhot", "zr", "zi", "fsr"])


@cache
def bench_of(name, metal_res, metal_cap):
    kit, loaded = model(name)
    return bench(kit, loaded, metal_res, metal_cap)


def test_subcircuit_impedance_matches_the_model(case):
    kit, loaded = case
    values = bench_of(kit.name, 0, 0)
    z = spiral.impedance(loaded, kit)
    assert values["zr"] == pytest.approx(z.real, rel=0.01)
    assert values["zi"] == pytest.approx(z.imag, rel=0.01)
    assert values["zi"] / values["zr"] == pytest.approx(spiral.quality_factor_full(loaded, kit), rel=0.01)
    assert values["fsr"] == pytest.approx(spiral.self_resonance(loaded, kit), rel=0.02)


@pytest.mark.parametrize("name", KITS)
def test_subcircuit_follows_the_corners(name):
    kit, loaded = model(name)
    low, high = bench_of(name, -1, -1), bench_of(name, 1, 1)
    assert high["rcold"] > low["rcold"]
    for corner, values in ((-1, low), (1, high)):
        assert values["rcold"] == pytest.approx(spiral.series_resistance(loaded, kit, corner, 27.0), rel=1e-4)
        assert values["rhot"] == pytest.approx(spiral.series_resistance(loaded, kit, corner, 125.0), rel=1e-4)
    assert high["fsr"] < low["fsr"]


def test_subcircuit_rise_with_temperature_is_the_kits(case):
    kit, loaded = case
    values = bench_of(kit.name, 0, 0)
    turns = {part.name: part for part in spiral.resistors(loaded, kit)}["turns"]
    others = spiral.series_resistance(loaded, kit, 0, 125.0) - 2 * turns.at(125.0)
    turn_metal = values["rhot"] - others
    assert turn_metal / (2 * turns.at(27.0)) == pytest.approx(kit_rise(kit), rel=1e-4)


@pytest.mark.parametrize("name", KITS)
def test_subcircuit_with_the_kit_models_and_set_up(name):
    """As the benches run it, after the kit's models and with its .spiceinit."""
    kit, loaded = model(name)
    deck = ("spiral model with the kit\n" + kit.spice_models("tt") + "\n" + spice.corner_header(1, 0)
            + spiral.subcircuit(loaded, kit) + "X1 la lb lc kartank_spiral_model\nVlc lc 0 0\nI1 lb la dc 1\n"
            + ".control\nset temp=125\nop\nlet rhot = v(la) - v(lb)\nprint rhot\n.endc\n.end\n")
    values = spice.printed(spice.run(deck, kit=kit, name=f"spiral_kit_{name}"), ["rhot"])
    assert values["rhot"] == pytest.approx(spiral.series_resistance(loaded, kit, 1, 125.0), rel=1e-4)


@pytest.mark.parametrize("value", ["0.5", "2", "-2"])
def test_subcircuit_refuses_an_unknown_corner(case, value):
    kit, loaded = case
    for header in (f".param metal_res={value} metal_cap=0\n", f".param metal_res=0 metal_cap={value}\n"):
        deck = ("unknown corner\n" + header + spiral.subcircuit(loaded, kit)
                + "X1 la lb lc kartank_spiral_model\nVlc lc 0 0\nI1 lb la dc 1\n"
                + ".control\nop\nlet r = v(la) - v(lb)\nprint r\n.endc\n.end\n")
        with pytest.raises(SpiceError, match="inf"):
            spice.run(deck, name="spiral_unknown_corner")


def test_subcircuit_carries_no_corner_default(case):
    kit, loaded = case
    text = spiral.subcircuit(loaded, kit)
    assert text.startswith("* kartank.spiral generated")
    assert re.search(r"^\.subckt kartank_spiral_model la lb lc$", text, re.M)
    assert not re.search(r"^\.param", text, re.M | re.I)
    assert "metal_res == 1 ?" in text and "metal_cap == 1 ?" in text
    deck = "no corner header\n" + text + "X1 la lb lc kartank_spiral_model\nR1 la 0 1\n.op\n.end\n"
    with pytest.raises(SpiceError):
        spice.run(deck, name="spiral_no_header")


# FIGURES IN THE NOTE

DOCUMENTED = {              # doc/spiral_model.rst, typical corner, 2.44 GHz
    "sky130": {"sheet_nh": 6.229, "wheeler_nh": 6.255, "monomial_nh": 6.302, "summed_nh": 6.089, "k": 0.7572,
               "half_nh": 1.7725, "r27": 10.89, "r125": 14.01, "q27": 8.77, "q125": 6.82, "q_full27": 7.83, "q_full125": 6.08,
               "port_ff": 129.9, "tap_ff": 259.8, "between_ff": 7.28, "srf_ghz": 7.50},
    "ihp": {"sheet_nh": 5.026, "wheeler_nh": 5.041, "monomial_nh": 5.032, "summed_nh": 4.813, "k": 0.7222,
            "half_nh": 1.4593, "r27": 8.768, "r125": 10.94, "q27": 8.79, "q125": 7.05, "q_full27": 8.45, "q_full125": 6.78,
            "port_ff": 62.53, "tap_ff": 125.1, "between_ff": 0.600, "srf_ghz": 12.57},
}


def test_documented_figures(case):
    kit, loaded = case
    geometry = loaded.geometry
    caps = spiral.capacitance(loaded, kit)
    figures = {
        "sheet_nh": spiral.inductance(geometry) * 1e9,
        "wheeler_nh": spiral.wheeler_inductance(geometry) * 1e9,
        "monomial_nh": spiral.monomial_inductance(geometry) * 1e9,
        "summed_nh": spiral.segment_summation(geometry, kit.coil.turns.thickness_um).differential_h * 1e9,
        "k": spiral.coupling(loaded, kit),
        "half_nh": spiral.half_inductance(loaded, kit) * 1e9,
        "r27": spiral.series_resistance(loaded, kit, 0, 27.0),
        "r125": spiral.series_resistance(loaded, kit, 0, 125.0),
        "q27": spiral.quality_factor(loaded, kit, 0, 27.0),
        "q125": spiral.quality_factor(loaded, kit, 0, 125.0),
        "q_full27": spiral.quality_factor_full(loaded, kit, 0, 0, 27.0),
        "q_full125": spiral.quality_factor_full(loaded, kit, 0, 0, 125.0),
        "port_ff": caps.port_f * 1e15,
        "tap_ff": caps.tap_f * 1e15,
        "between_ff": caps.between_f * 1e15,
        "srf_ghz": spiral.self_resonance(loaded, kit) / 1e9,
    }
    assert figures == pytest.approx(DOCUMENTED[kit.name], rel=2e-3)


# LINE WIDTH DELTA LEFT OUT

CORNER_FILES = {-1: "res_low__cap_low", 0: "res_typical__cap_typical", 1: "res_high__cap_high"}


@pytest.mark.parametrize("metal_res, gap", [(-1, -0.0024), (0, 0.0076), (1, 0.0177)])
def test_sky130_met5_resistor_against_sheet_times_squares(metal_res, gap):
    """The kit's met5 resistor narrows the line, which the model's squares leave out (doc/spiral_model.rst)."""
    kit = load_kit("sky130")
    models = kit.root / "libs.tech" / "ngspice"
    deck = (f"met5 line\n.include {models / 'r+c' / (CORNER_FILES[metal_res] + '.spice')}\n"
            f".include {models / 'sky130_fd_pr__model__r+c.model.spice'}\n"
            "R1 a 0 sky130_fd_pr__res_generic_m5 w=12 l=100\nI1 0 a 1\n.option scale=1e-6\n"
            f".temp {kit.coil.turns.tnom_c:g}\n.control\nop\nlet r = v(a)\nprint r\n.endc\n.end\n")
    measured = spice.printed(spice.run(deck, name="met5_line"), ["r"])["r"]
    by_squares = kit.coil.turns.sheet_ohm[metal_res] * 100 / 12
    assert measured / by_squares - 1 == pytest.approx(gap, abs=5e-4)
