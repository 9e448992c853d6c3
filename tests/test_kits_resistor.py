import pytest
from conftest import drop_line, make_fake_kit
from pytest import approx

from kartank.kits import KitError, load_kit, sky130

# The common-source resistor's fixed-width variant as the kit's subcircuits resolve it


def test_poly_resistor_is_the_widest_fixed_variant(kit):
    resistor = kit.extras["poly_resistor"]
    assert kit.devices["poly_resistor"] == "sky130_fd_pr__res_high_po_5p73"
    assert resistor.width_um == kit.limits["poly_resistor"].min_width == 5.73


def test_poly_resistor_least_length_is_the_one_magic_draws_clean(kit):
    """The generator's own least length, 0.5 um, fails Magic's DRC; the kit module raises it."""
    assert kit.limits["poly_resistor"].min_length == sky130.POLY_LEAST_L_UM == 0.51


def test_poly_resistor_values_from_the_kit(kit):
    resistor = kit.extras["poly_resistor"]
    assert resistor.body_ohm_sq == {-1: 277.0, 0: 325.0, 1: 370.0}
    assert resistor.head_ohm_um[0] == approx(345.8312, abs=1e-9)
    assert resistor.head_ohm_um[1] == approx(345.8312 * 1.125, abs=1e-9)
    assert (resistor.tc1, resistor.tc2, resistor.tnom_c) == (0.514e-3, 1.22e-6, 30.0)
    assert resistor.polycd_m == {"tt": 0.0, "ss": 5.5e-9, "ff": -5.5e-9}


@pytest.mark.parametrize("order", [(1, -1), (-1, 1)])
def test_poly_resistor_rises_with_its_corner(kit, order):
    """Unequal corners in either order: the high corner reads more at every temperature."""
    resistor = kit.extras["poly_resistor"]
    for temp in (-40.0, 125.0):
        first, second = (resistor.resistance(1.4, 1, corner, "tt", temp) for corner in order)
        assert (first > second) == (order[0] > order[1])


def test_poly_resistor_refuses_a_bad_size(kit):
    with pytest.raises(KitError, match="positive length"):
        kit.extras["poly_resistor"].resistance(0.0, 1, 0, "tt", 27.0)
    with pytest.raises(KitError, match="'nokit'"):
        kit.extras["poly_resistor"].resistance(1.0, 1, 0, "nokit", 27.0)


def test_missing_poly_sheet_parameter_is_named(tmp_path):
    root = make_fake_kit(tmp_path, "sky130A", sky130.FILES,
                         poly_high=drop_line(r"sw_sky130_fd_pr__res_high_po_rs\b"))
    with pytest.raises(KitError, match="sw_sky130_fd_pr__res_high_po_rs"):
        load_kit("sky130", root)


def test_missing_poly_head_parameter_is_named(tmp_path):
    root = make_fake_kit(tmp_path, "sky130A", sky130.FILES, poly_low=drop_line(r"sw_poly_head_res\b"))
    with pytest.raises(KitError, match="sw_poly_head_res"):
        load_kit("sky130", root)


def test_swapped_poly_corners_are_refused(tmp_path):
    root = make_fake_kit(tmp_path, "sky130A", sky130.FILES,
                         poly_low=lambda text: text.replace("325.0+corner_factor*-48.0", "325.0+corner_factor*48.0"))
    with pytest.raises(KitError, match="rise from low"):
        load_kit("sky130", root)


def test_missing_poly_subcircuit_is_named(tmp_path):
    root = make_fake_kit(tmp_path, "sky130A", sky130.FILES, resistor_subcircuits=lambda text: text.replace(
        ".subckt  sky130_fd_pr__res_high_po ", ".subckt  sky130_fd_pr__res_other "))
    with pytest.raises(KitError, match="no subcircuit sky130_fd_pr__res_high_po"):
        load_kit("sky130", root)


def test_garbled_poly_length_term_is_named(tmp_path):
    root = make_fake_kit(tmp_path, "sky130A", sky130.FILES, resistor_subcircuits=lambda text: text.replace(
        "leff = {l+0.247}", "leff = {l*1.1}"))
    with pytest.raises(KitError, match="leff"):
        load_kit("sky130", root)


def test_passive_corner_lines_swap_the_resistor_and_capacitor_files(kit):
    high = sky130.corner_model_lines(kit.model_lib, "ss", 1)
    assert "parameters_res_high.spice" in high and "parameters_cap_high.spice" in high
    assert "res_high__cap_high.spice" in high and "res_nom" not in high
    low = sky130.corner_model_lines(kit.model_lib, "ff", -1)
    assert "parameters_res_low.spice" in low and "parameters_fet_ff.spice" in low
    assert "parameters_res_nom.spice" in sky130.corner_model_lines(kit.model_lib, "tt", 0)
    with pytest.raises(KitError, match="nokit"):
        sky130.corner_model_lines(kit.model_lib, "nokit", 0)
