from dataclasses import replace
from pathlib import Path

import pytest

from kartank.kits import KitError
from kartank.netlist import write_core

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


def test_device_lines(kit, params, tmp_path):
    found = devices(write_core(kit, params, tmp_path / "core.spice").read_text())
    nmos, pmos = kit.devices["nmos"], kit.devices["pmos"]
    pair, tail, enable = params.pair, params.tail, params.enable
    expected = {
        "XMA": (["outp", "outn", "vss", "vss"], nmos, pair, 4 * pair.fingers),
        "XMB": (["outn", "outp", "vss", "vss"], nmos, pair, 4 * pair.fingers),
        "XMDUM": (["vss", "vss", "vss", "vss"], nmos, pair, 4 * params.dummy.fingers),
        "XMREF": (["ibias", "ibias", "vdd", "vdd"], pmos, tail, tail.ref_units * tail.fingers),
        "XMOUT": (["ctap", "ibias", "vdd", "vdd"], pmos, tail, tail.out_units * tail.fingers),
        "XMEN": (["ibias", "en", "vdd", "vdd"], pmos, enable, enable.fingers),
    }
    assert set(found) == set(expected)
    for name, (nets, model, unit, m) in expected.items():
        got_nets, got_model, sizes = found[name]
        assert got_nets == nets, name
        assert got_model == model, name
        assert set(sizes) == {"w", "l", "m"}, name
        assert float(sizes["w"]) == pytest.approx(unit.finger_w_um), name
        assert float(sizes["l"]) == pytest.approx(unit.l_um), name
        assert int(sizes["m"]) == m, name


def test_ihp_device_lines(ihp_kit, ihp_params, tmp_path):
    text = write_core(ihp_kit, ihp_params, tmp_path / "core.spice").read_text()
    found = devices(text)
    nmos, pmos = ihp_kit.devices["nmos"], ihp_kit.devices["pmos"]
    pair, tail, enable = ihp_params.pair, ihp_params.tail, ihp_params.enable
    expected = {
        "XMA": (["outp", "outn", "vss", "vss"], nmos, pair, 4 * pair.fingers),
        "XMB": (["outn", "outp", "vss", "vss"], nmos, pair, 4 * pair.fingers),
        "XMDUM": (["vss", "vss", "vss", "vss"], nmos, pair, 4 * ihp_params.dummy.fingers),
        "XMREF": (["ibias", "ibias", "vdd", "vdd"], pmos, tail, tail.ref_units * tail.fingers),
        "XMOUT": (["ctap", "ibias", "vdd", "vdd"], pmos, tail, tail.out_units * tail.fingers),
        "XMEN": (["ibias", "en", "vdd", "vdd"], pmos, enable, enable.fingers),
    }
    assert set(found) == set(expected)
    for line in text.splitlines():
        if line.startswith("X"):
            assert [field.split("=")[0] for field in line.split() if "=" in field] == ["w", "l", "ng", "m"], line
    for name, (nets, model, unit, fingers) in expected.items():
        got_nets, got_model, sizes = found[name]
        assert got_nets == nets, name
        assert got_model == model, name
        assert sizes["w"].endswith("u") and sizes["l"].endswith("u"), name
        assert float(sizes["w"][:-1]) == pytest.approx(unit.finger_w_um * fingers), name
        assert float(sizes["l"][:-1]) == pytest.approx(unit.l_um), name
        assert sizes["ng"] == str(fingers), name
        assert sizes["m"] == "1", name
    side = 4 * pair.fingers
    pair_line = next(line for line in text.splitlines() if line.startswith("XMA "))
    assert pair_line.endswith(f" w={pair.finger_w_um * side:g}u l={pair.l_um:g}u ng={side} m=1")


@pytest.mark.parametrize("any_kit, change, name, key, value", [
    ("sky130", lambda p: replace(p, pair=replace(p.pair, fingers=3)), "XMA", "m", "12"),
    ("sky130", lambda p: replace(p, pair=replace(p.pair, finger_w_um=3.5)), "XMDUM", "w", "3.5"),
    ("sky130", lambda p: replace(p, tail=replace(p.tail, l_um=1.0)), "XMOUT", "l", "1"),
    ("sky130", lambda p: replace(p, tail=replace(p.tail, fingers=3, out_units=25)), "XMOUT", "m", "75"),
    ("sky130", lambda p: replace(p, enable=replace(p.enable, fingers=5)), "XMEN", "m", "5"),
    ("ihp", lambda p: replace(p, pair=replace(p.pair, fingers=3)), "XMA", "ng", "12"),
    ("ihp", lambda p: replace(p, pair=replace(p.pair, finger_w_um=3.5, fingers=3)), "XMB", "w", "42u"),
    ("ihp", lambda p: replace(p, pair=replace(p.pair, finger_w_um=3.5), dummy=replace(p.dummy, fingers=1)),
     "XMDUM", "w", "14u"),
    ("ihp", lambda p: replace(p, tail=replace(p.tail, l_um=1.0)), "XMOUT", "l", "1u"),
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
