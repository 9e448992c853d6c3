from dataclasses import replace
from pathlib import Path

import pytest

from kartank.kits import KitError
from kartank.netlist import Resistor, resistor_line, write_core

COMMITTED = Path(__file__).parent.parent / "params" / "core.toml"




def devices(text: str) -> dict[str, tuple[list[str], str, dict[str, str]]]:
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, *nets, model = [field for field in line.split() if "=" not in field]
            sizes = dict(field.split("=") for field in line.split() if "=" in field)
            found[name] = (nets, model, sizes)
    return found


def test_subcircuit_ports_in_order(any_kit, any_params, tmp_path):
    path = write_core(any_kit, any_params, tmp_path / "kartank_core.spice")
    assert path == tmp_path / "kartank_core.spice"
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* ")
    assert lines[1] == ".subckt kartank_core outp outn ctap en ibias vdd vss"
    assert lines[-1] == ".ends kartank_core"
    assert not any(line.lower().startswith((".lib", ".include", ".model")) for line in lines)


SIZES = {                   # kit -> sizes of a device line, in the order written, from a unit and a finger count
    "sky130": lambda unit, n: {"w": f"{unit.finger_w_um:g}", "l": f"{unit.l_um:g}", "m": str(n)},
    "ihp": lambda unit, n: {"w": f"{unit.finger_w_um * n:g}u", "l": f"{unit.l_um:g}u", "ng": str(n), "m": "1"},
}


PAIR_SOURCES = {"sky130": "src", "ihp": "vss"}


def test_device_lines(any_kit, any_params, tmp_path):
    found = devices(write_core(any_kit, any_params, tmp_path / "core.spice").read_text())
    nmos, pmos = any_kit.devices["nmos"], any_kit.devices["pmos"]
    pair, tail, enable, trickle = any_params.pair, any_params.tail, any_params.enable, any_params.trickle
    source = PAIR_SOURCES[any_kit.name]
    expected = {
        "XMA": (["outp", "outn", source, "vss"], nmos, pair, 4 * pair.fingers),
        "XMB": (["outn", "outp", source, "vss"], nmos, pair, 4 * pair.fingers),
        "XMDUM": (["vss", "vss", "vss", "vss"], nmos, pair, 4 * any_params.dummy.fingers),
        "XMREF": (["ibias", "ibias", "vdd", "vdd"], pmos, tail, tail.ref_units * tail.fingers),
        "XMOUT": (["ctap", "ibias", "vdd", "vdd"], pmos, tail, tail.out_units * tail.fingers),
        "XMEN": (["ibias", "en", "vdd", "vdd"], pmos, enable, enable.fingers),
    }
    if any_kit.name == "sky130":
        expected["XMTR"] = (["ctap", "en", "vdd", "vdd"], pmos, trickle, trickle.fingers)
    resistors = {name for name in found if name.startswith("XRS")}
    assert set(found) - resistors == set(expected)
    for name, (nets, model, unit, fingers) in expected.items():
        got_nets, got_model, sizes = found[name]
        assert got_nets == nets, name
        assert got_model == model, name
        assert list(sizes.items()) == list(SIZES[any_kit.name](unit, fingers).items()), name


def test_source_resistor_lines(kit, params, tmp_path):
    found = devices(write_core(kit, params, tmp_path / "core.spice").read_text())
    resistor = params.source_resistor
    names = [f"XRS{k}" for k in range(resistor.segments)]
    assert [name for name in found if name.startswith("XR")] == names
    for name in names:
        assert found[name] == (["src", "vss", "vss"], "sky130_fd_pr__res_high_po_5p73", {"l": f"{resistor.l_um:g}"})


def test_source_resistor_segments_a_line_each(kit, params, tmp_path):
    three = replace(params, source_resistor=replace(params.source_resistor, l_um=3.0, segments=3))
    found = devices(write_core(kit, three, tmp_path / "core.spice").read_text())
    assert [name for name in found if name.startswith("XR")] == ["XRS0", "XRS1", "XRS2"]
    assert {found[name][2]["l"] for name in ("XRS0", "XRS1", "XRS2")} == {"3"}


def test_ihp_has_no_trough_lift(ihp_kit, ihp_params, tmp_path):
    text = write_core(ihp_kit, ihp_params, tmp_path / "core.spice").read_text()
    found = devices(text)
    assert "XMTR" not in found
    assert not [name for name in found if name.startswith("XR")]
    assert " src " not in text


def test_ihp_pair_line(ihp_kit, ihp_params, tmp_path):
    text = write_core(ihp_kit, ihp_params, tmp_path / "core.spice").read_text()
    pair_line = next(line for line in text.splitlines() if line.startswith("XMA "))
    pair = ihp_params.pair
    fingers = 4 * pair.fingers
    assert pair_line == (f"XMA outp outn vss vss sg13_lv_nmos w={round(pair.finger_w_um * fingers, 6):g}u "
                         f"l={pair.l_um:g}u ng={fingers} m=1")


@pytest.mark.parametrize("any_kit, change, name, key, value", [
    ("sky130", lambda p: replace(p, pair=replace(p.pair, fingers=3)), "XMA", "m", "12"),
    ("sky130", lambda p: replace(p, pair=replace(p.pair, finger_w_um=3.5)), "XMDUM", "w", "3.5"),
    ("sky130", lambda p: replace(p, tail=replace(p.tail, l_um=0.8)), "XMOUT", "l", "0.8"),
    ("sky130", lambda p: replace(p, tail=replace(p.tail, fingers=3, out_units=25)), "XMOUT", "m", "75"),
    ("sky130", lambda p: replace(p, enable=replace(p.enable, fingers=5)), "XMEN", "m", "5"),
    ("sky130", lambda p: replace(p, trickle=replace(p.trickle, l_um=8.0)), "XMTR", "l", "8"),
    ("sky130", lambda p: replace(p, trickle=replace(p.trickle, fingers=3)), "XMTR", "m", "3"),
    ("sky130", lambda p: replace(p, trickle=replace(p.trickle, finger_w_um=4.5)), "XMTR", "w", "4.5"),
    ("sky130", lambda p: replace(p, source_resistor=replace(p.source_resistor, l_um=2.5)), "XRS0", "l", "2.5"),
    ("ihp", lambda p: replace(p, pair=replace(p.pair, fingers=3)), "XMA", "ng", "12"),
    ("ihp", lambda p: replace(p, pair=replace(p.pair, finger_w_um=3.5, fingers=3)), "XMB", "w", "42u"),
    ("ihp", lambda p: replace(p, pair=replace(p.pair, finger_w_um=3.5), dummy=replace(p.dummy, fingers=1)),
     "XMDUM", "w", "14u"),
    ("ihp", lambda p: replace(p, tail=replace(p.tail, l_um=0.5)), "XMOUT", "l", "0.5u"),
    ("ihp", lambda p: replace(p, tail=replace(p.tail, fingers=3, out_units=25)), "XMOUT", "ng", "75"),
    ("ihp", lambda p: replace(p, tail=replace(p.tail, finger_w_um=2.0, fingers=3, ref_units=4)), "XMREF", "w", "24u"),
    ("ihp", lambda p: replace(p, enable=replace(p.enable, fingers=5)), "XMEN", "ng", "5"),
    ("ihp", lambda p: replace(p, enable=replace(p.enable, finger_w_um=2.0, fingers=5)), "XMEN", "w", "10u"),
], indirect=["any_kit"])
def test_changed_parameter_shows_up(any_kit, any_params, tmp_path, change, name, key, value):
    before = devices(write_core(any_kit, any_params, tmp_path / "before.spice").read_text())
    after = devices(write_core(any_kit, change(any_params), tmp_path / "after.spice").read_text())
    assert before[name][2][key] != value
    assert after[name][2][key] == value


def test_kit_without_size_unit_fails(kit, params, tmp_path):
    with pytest.raises(KitError, match="nokit"):
        write_core(replace(kit, name="nokit"), params, tmp_path / "core.spice")


def test_kit_without_resistor_size_fails(ihp_kit):
    with pytest.raises(KitError, match="ihp"):
        resistor_line(ihp_kit, Resistor("XRS0", "src", "vss", "vss", "poly_resistor", 1.4))
