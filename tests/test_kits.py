import re

import pytest
from conftest import drop_line, make_fake_kit

from kartank.kits import DeviceLimits, KitError, load_kit
from kartank.kits import ihp, sky130


def fake_kit(tmp_path, **edits):
    return make_fake_kit(tmp_path, "sky130A", sky130.FILES, **edits)


# REAL KIT

def test_devices_and_limits():
    kit = load_kit("sky130")
    assert kit.devices["nmos"] == "sky130_fd_pr__nfet_01v8"
    assert kit.devices["varactor"] == "sky130_fd_pr__nfet_01v8"
    assert kit.limits["nmos"] == DeviceLimits(0.42, 0.15)
    assert kit.limits["pmos"] == DeviceLimits(0.42, 0.15)
    assert (kit.supply.minimum, kit.supply.maximum) == (1.62, 1.98)


def test_layers():
    kit = load_kit("sky130")
    assert kit.layer("met1.drawing") == (68, 20)
    assert kit.layer("met5.pin") == (72, 16)
    assert kit.layer("li1.label") == (67, 5)
    assert kit.layer("via4.drawing") == (71, 44)
    assert kit.layer("tap.drawing") == (65, 44)
    assert kit.layer("nsdm.drawing") == (93, 44)
    assert kit.layer("prBoundary.boundary") == (235, 4)
    assert "pwell.label" not in kit.layers
    with pytest.raises(KitError, match="met9.drawing"):
        kit.layer("met9.drawing")


def test_rules():
    kit = load_kit("sky130")
    assert kit.rule("m1.2") == 0.14
    assert kit.rule("difftap.3") == 0.27
    assert kit.rule("difftap.8") == 0.18
    assert kit.rule("via.1a") == 0.15
    assert kit.rule("difftap.2") == 0.42
    assert "via.11" not in kit.rules


def test_models_and_extras():
    kit = load_kit("sky130")
    assert kit.spice_models("tt") == f'.lib "{kit.model_lib}" tt'
    assert {"ss", "ff", "sf", "fs"} <= kit.model_lines.keys()
    with pytest.raises(KitError, match="xx"):
        kit.spice_models("xx")
    assert kit.extras["magicrc"].name == "sky130A.magicrc"


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        load_kit("sky130")


# BROKEN KITS

KIT_MODULES = {"sky130": ("sky130A", sky130), "ihp": ("ihp-sg13g2", ihp)}


@pytest.mark.parametrize("name, key", [(name, key) for name, (_, module) in KIT_MODULES.items()
                                       for key in sorted(module.FILES)])
def test_missing_file(tmp_path, name, key):
    folder, module = KIT_MODULES[name]
    root = make_fake_kit(tmp_path, folder, module.FILES, **{key: None})
    with pytest.raises(KitError, match=re.escape(module.FILES[key])):
        load_kit(name, root)


def test_map_without_layer(tmp_path):
    root = fake_kit(tmp_path, layer_map=drop_line(r"^met1\s+LEFPIN,PIN\s"))
    with pytest.raises(KitError, match=r"met1\.pin"):
        load_kit("sky130", root)


def test_garbled_map_line(tmp_path):
    root = fake_kit(tmp_path, layer_map=lambda text: text + "\nmet2 NET 69 twenty\n")
    with pytest.raises(KitError, match="met2 NET 69 twenty"):
        load_kit("sky130", root)


def test_map_against_properties(tmp_path):
    root = fake_kit(tmp_path, layer_properties=lambda text: text.replace(">68/20@1<", ">68/21@1<"))
    with pytest.raises(KitError, match=r"met1\.drawing"):
        load_kit("sky130", root)


def test_properties_without_layer(tmp_path):
    root = fake_kit(tmp_path, layer_properties=lambda text: text.replace("npc.drawing", "npc.other"))
    with pytest.raises(KitError, match=r"npc\.drawing"):
        load_kit("sky130", root)


def test_deck_without_rule(tmp_path):
    root = fake_kit(tmp_path, klayout_drc=drop_line(r'"difftap\.8"'))
    with pytest.raises(KitError, match=r"difftap\.8"):
        load_kit("sky130", root)


def test_models_without_corner(tmp_path):
    root = fake_kit(tmp_path, model_lib=lambda text: text.replace(".lib ss\n", ".lib slow\n"))
    with pytest.raises(KitError, match="'ss'"):
        load_kit("sky130", root)


def test_generator_without_defaults(tmp_path):
    root = fake_kit(tmp_path, generators=lambda text: text.replace("nfet_01v8_defaults {}", "nfet_01v8_other {}"))
    with pytest.raises(KitError, match="sky130_fd_pr__nfet_01v8"):
        load_kit("sky130", root)


# DECK PARSER

@pytest.mark.parametrize("values", [(0.2, 0.3), (0.3, 0.2)])
def test_repeated_rule_keeps_largest(tmp_path, values):
    lines = [f'x.output("a.1", "a.1 : min. width : {value}um")' for value in values]
    lines += ['x.output("a.2", "a.2 : must be rectangular")', 'x.output("a.6", "a.6 : min. area : 0.5um²")']
    lines += ["if backend_flow = CU", '  x.output("a.3", "a.3 : min. width : 0.4um")', "end"]
    deck = tmp_path / "deck.drc"
    deck.write_text("\n".join(lines), encoding="utf-8")
    assert sky130.read_rules(deck, required=()) == {"a.1": 0.3, "a.6": 0.5}
    with pytest.raises(KitError, match=r"nwell\.1"):
        sky130.read_rules(deck)
