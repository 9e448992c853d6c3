import pytest
from conftest import drop_line, make_fake_kit
from pytest import approx

from kartank import check_decks, spice
from kartank.kits import KitError, ihp, load_kit, sky130
from kartank.sizing import Point

SIDE_UM = 10.0
FREQUENCY_HZ = 1e9


def test_mim_by_hand(kit, ihp_kit):
    # SKY130: ca (w + dw) (l + dw); IHP: CJ w l + 2 CJSW (w + l)
    assert kit.extras["mim"].capacitance(SIDE_UM, SIDE_UM, 0) == approx(2e-15 * 10.15 ** 2, rel=1e-12, abs=0)
    assert kit.extras["mim"].capacitance(SIDE_UM, SIDE_UM, 1) == approx(2.23e-15 * 10.245 ** 2, rel=1e-12, abs=0)
    assert ihp_kit.extras["mim"].capacitance(SIDE_UM, SIDE_UM, 0) == approx(151.6e-15, rel=1e-12, abs=0)
    assert ihp_kit.extras["mim"].capacitance(SIDE_UM, SIDE_UM, -1) == approx(136.6e-15, rel=1e-12, abs=0)


def test_mim_corners_rise(any_kit):
    mim = any_kit.extras["mim"]
    values = [mim.capacitance(SIDE_UM, SIDE_UM, corner) for corner in (-1, 0, 1)]
    assert values[0] < values[1] < values[2]
    bottoms = [mim.bottom_f(SIDE_UM, SIDE_UM, corner) for corner in (-1, 0, 1)]
    assert bottoms[0] < bottoms[1] < bottoms[2]
    assert bottoms[1] < 0.02 * values[1]


def test_mim_against_ngspice(any_kit):
    unit = "u" if any_kit.name == "ihp" else ""
    deck = "\n".join([
        "* mim check",
        check_decks.model_lines(any_kit, Point("tt", 0, 27.0, any_kit.supply.nominal)),
        "Vin top 0 dc 0 ac 1",
        f"XC1 top 0 {any_kit.devices['mim']} w={SIDE_UM:g}{unit} l={SIDE_UM:g}{unit}",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        f"let c = imag(-i(vin)) / (2 * pi * {FREQUENCY_HZ:g})",
        "print c",
        ".endc",
        ".end",
    ]) + "\n"
    printed = spice.printed(spice.run(deck, any_kit, name="mim"), ("c",))
    assert printed["c"] == approx(any_kit.extras["mim"].capacitance(SIDE_UM, SIDE_UM, 0), rel=1e-3, abs=0)


def test_missing_sky130_mim_parameter_is_named(tmp_path):
    root = make_fake_kit(tmp_path, "sky130A", sky130.FILES, capacitance_high=drop_line(r"sw_cap_mim_ca\b"))
    with pytest.raises(KitError, match="sw_cap_mim_ca"):
        load_kit("sky130", root)


def test_missing_ihp_capacitor_section_is_named(tmp_path):
    root = make_fake_kit(tmp_path, "ihp-sg13g2", ihp.FILES,
                         capacitor_lib=lambda text: text.replace(".LIB cap_wcs", ".LIB cap_other"))
    with pytest.raises(KitError, match="cap_wcs"):
        load_kit("ihp", root)


def test_garbled_ihp_sidewall_is_named(tmp_path):
    root = make_fake_kit(tmp_path, "ihp-sg13g2", ihp.FILES,
                         capacitor_models=lambda text: text.replace("CJSW=40E-18", "CJSW=forty"))
    with pytest.raises(KitError, match="CJSW"):
        load_kit("ihp", root)
