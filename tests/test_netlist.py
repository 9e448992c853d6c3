from dataclasses import replace
from pathlib import Path

import pytest

from kartank.kits import KitError
from kartank.netlist import Capacitor, Resistor, capacitor_line, resistor_line, write_core

COMMITTED = Path(__file__).parent.parent / "params" / "core.toml"




def devices(text: str) -> dict[str, tuple[list[str], str, dict[str, str]]]:
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, *nets, model = [field for field in line.split() if "=" not in field]
            sizes = dict(field.split("=") for field in line.split() if "=" in field)
            found[name] = (nets, model, sizes)
    return found


SUBCIRCUITS = {             # kit -> ports of the committed core, in order
    "sky130": ".subckt kartank_core outp outn ctap vtune band0 band1 band2 en ibias vdd vss",
    "ihp": ".subckt kartank_core outp outn ctap en ibias vdd vss",
}


def test_subcircuit_ports_in_order(any_kit, any_params, tmp_path):
    path = write_core(any_kit, any_params, tmp_path / "kartank_core.spice")
    assert path == tmp_path / "kartank_core.spice"
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* ")
    assert lines[1] == SUBCIRCUITS[any_kit.name]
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
    resistors = {name for name in found if name.startswith("XR")}
    bank = {name for name in found if name.startswith(("XV", "XS", "XC"))}
    assert set(found) - resistors - bank == set(expected)
    for name, (nets, model, unit, fingers) in expected.items():
        got_nets, got_model, sizes = found[name]
        assert got_nets == nets, name
        assert got_model == model, name
        assert list(sizes.items()) == list(SIZES[any_kit.name](unit, fingers).items()), name


def test_source_resistor_lines(kit, params, tmp_path):
    found = devices(write_core(kit, params, tmp_path / "core.spice").read_text())
    resistor = params.source_resistor
    names = [f"XRS{k}" for k in range(resistor.segments)]
    assert [name for name in found if name.startswith("XRS")] == names
    for name in names:
        assert found[name] == (["src", "vss", "vss"], "sky130_fd_pr__res_high_po_5p73", {"l": f"{resistor.l_um:g}"})


def test_source_resistor_segments_a_line_each(kit, params, tmp_path):
    three = replace(params, source_resistor=replace(params.source_resistor, l_um=3.0, segments=3))
    found = devices(write_core(kit, three, tmp_path / "core.spice").read_text())
    assert [name for name in found if name.startswith("XRS")] == ["XRS0", "XRS1", "XRS2"]
    assert {found[name][2]["l"] for name in ("XRS0", "XRS1", "XRS2")} == {"3"}


def test_ihp_has_no_trough_lift(ihp_kit, ihp_params, tmp_path):
    text = write_core(ihp_kit, ihp_params, tmp_path / "core.spice").read_text()
    found = devices(text)
    assert "XMTR" not in found
    assert not [name for name in found if name.startswith("XR")]
    assert " src " not in text


# BANKS

def test_varactor_lines(kit, params, tmp_path):
    found = devices(write_core(kit, params, tmp_path / "core.spice").read_text())
    varactor = params.varactor
    sizes = {"w": f"{varactor.finger_w_um:g}", "l": f"{varactor.l_um:g}", "m": str(varactor.fingers)}
    assert found["XVp"] == (["vtune", "outp", "vtune", "vss"], kit.devices["varactor"], sizes)
    assert found["XVn"] == (["vtune", "outn", "vtune", "vss"], kit.devices["varactor"], sizes)
    assert kit.devices["varactor"] == "sky130_fd_pr__nfet_01v8"


def test_coarse_bank_lines(kit, params, tmp_path):
    """Per side and bit: 2^k MIM units from the tank node to the floating node, one switch of 2^k units
    from the floating node to vss with its gate on the bit's band, and 2^k bias resistors from the floating
    node to ctap over the substrate, each a line of its own."""
    found = devices(write_core(kit, params, tmp_path / "core.spice").read_text())
    coarse = params.coarse
    side = f"{coarse.mim_side_um:g}"
    for bit in range(coarse.bits):
        units = 2 ** bit
        for letter, tank in (("p", "outp"), ("n", "outn")):
            node = f"x{letter}{bit}"
            assert found[f"XS{letter}{bit}"] == (
                [node, f"band{bit}", "vss", "vss"], kit.devices["nmos"],
                {"w": f"{coarse.switch_finger_w_um:g}", "l": f"{coarse.switch_l_um:g}",
                 "m": str(coarse.switch_fingers * units)})
            mims = [name for name, (nets, model, _) in found.items() if model == kit.devices["mim"] and node in nets]
            assert len(mims) == units
            for name in mims:
                assert found[name] == ([tank, node], kit.devices["mim"], {"w": side, "l": side})
            biases = [name for name, (nets, _, _) in found.items() if name.startswith("XRB") and nets[0] == node]
            assert len(biases) == units
            for name in biases:
                assert found[name] == ([node, "ctap", "vss"], kit.devices["bias_resistor"],
                                       {"l": f"{coarse.bias_l_um:g}"})
    assert sum(1 for name in found if name.startswith("XRB")) == 2 * (2 ** coarse.bits - 1)


def test_every_floating_node_is_biased_from_ctap(kit, params, tmp_path):
    """Each switch's drain reaches ctap through its bit's bias resistors, and through nothing else that
    conducts at DC, so an off switch's node rests at the tank's common mode."""
    found = devices(write_core(kit, params, tmp_path / "core.spice").read_text())
    for name, (nets, model, _) in found.items():
        if name.startswith("XS"):
            node = nets[0]
            others = {other for other, (their, _, _) in found.items() if node in their} - {name}
            assert others and all(other.startswith(("XRB", "XC")) for other in others), name
            assert {found[other][0][1] for other in others if other.startswith("XRB")} == {"ctap"}, name


def test_fewer_bits_drop_their_band(kit, params, tmp_path):
    two = replace(params, coarse=replace(params.coarse, bits=2))
    text = write_core(kit, two, tmp_path / "core.spice").read_text()
    assert text.splitlines()[1] == ".subckt kartank_core outp outn ctap vtune band0 band1 en ibias vdd vss"
    found = devices(text)
    assert not [name for name in found if name.endswith("2") and name.startswith("XS")]
    assert sum(1 for name in found if name.startswith("XC")) == 2 * 3


def test_ihp_has_no_banks(ihp_kit, ihp_params, tmp_path):
    text = write_core(ihp_kit, ihp_params, tmp_path / "core.spice").read_text()
    assert not [name for name in devices(text) if name.startswith(("XV", "XS", "XC", "XRB"))]
    assert "vtune" not in text and "band0" not in text


def test_kit_without_capacitor_size_fails(ihp_kit):
    with pytest.raises(KitError, match="ihp"):
        capacitor_line(ihp_kit, Capacitor("XCp0u0", "outp", "xp0", "mim", 5.5, 5.5))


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
    ("sky130", lambda p: replace(p, varactor=replace(p.varactor, fingers=120)), "XVn", "m", "120"),
    ("sky130", lambda p: replace(p, varactor=replace(p.varactor, finger_w_um=2.5)), "XVp", "w", "2.5"),
    ("sky130", lambda p: replace(p, coarse=replace(p.coarse, switch_fingers=3)), "XSp2", "m", "12"),
    ("sky130", lambda p: replace(p, coarse=replace(p.coarse, switch_finger_w_um=4.5)), "XSn1", "w", "4.5"),
    ("sky130", lambda p: replace(p, coarse=replace(p.coarse, mim_side_um=7.0)), "XCp1u1", "w", "7"),
    ("sky130", lambda p: replace(p, coarse=replace(p.coarse, bias_l_um=30.0)), "XRBn2u3", "l", "30"),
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
