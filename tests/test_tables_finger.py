import pytest

from kartank import spice, tables
from kartank.netlist import Instance, instance_line
from kartank.table_errors import TableError

DENSITY_A_PER_UM = 19e-6        # the sized SKY130 pair's current density at the operating point


@pytest.fixture(scope="module")
def curves(kit, all_tables):
    built = all_tables(kit)
    l_um = kit.limits["nmos"].min_length
    return built, l_um, built.mos("pair", l_um, "tt", 27.0), built.mos("pair_narrow", l_um, "tt", 27.0)


def test_the_ends_of_the_span_are_the_two_tables(curves):
    built, l_um, wide, narrow = curves
    for width, table in ((tables.FINGER_W_UM, wide), (tables.NARROW_FINGER_UM, narrow)):
        blended = built.pair(l_um, "tt", 27.0, width)
        assert blended.at_current(DENSITY_A_PER_UM)["vgs_v"] == pytest.approx(
            table.at_current(DENSITY_A_PER_UM)["vgs_v"], abs=1e-9)


def test_narrower_fingers_read_a_higher_vgs_in_either_order(curves):
    built, l_um, _, _ = curves
    vgs = {width: built.pair(l_um, "tt", 27.0, width).at_current(DENSITY_A_PER_UM)["vgs_v"] for width in (3.0, 4.0)}
    assert vgs[3.0] > vgs[4.0]
    assert sorted(vgs, key=vgs.get) == [4.0, 3.0]


@pytest.mark.parametrize("width", [tables.NARROW_FINGER_UM - 0.01, tables.FINGER_SPAN[1] + 0.01])
def test_a_finger_just_past_the_span_is_refused(curves, width):
    built, l_um, _, _ = curves
    with pytest.raises(TableError, match="lies outside"):
        built.pair(l_um, "tt", 27.0, width)


def test_a_width_between_the_tables_against_an_operating_point(kit, curves):
    """Vgs of a diode-connected pair device of two 3.21 um fingers at the pair's current density, against
    an ngspice operating point of that device on the kit's models."""
    built, l_um, _, _ = curves
    width = 3.21
    current = DENSITY_A_PER_UM * 2 * width
    device = instance_line(kit, Instance("XD", "d", "d", "0", "0", "nmos", width, l_um, 2))
    deck = "\n".join(["* finger width check", kit.spice_models("tt"), ".temp 27", f"Id 0 d dc {current:g}", device,
                      ".control", "set num_threads=1", "op", "let vgs = v(d)", "print vgs", ".endc", ".end"]) + "\n"
    measured = spice.printed(spice.run(deck, kit, name="finger"), ("vgs",))["vgs"]
    predicted = built.pair(l_um, "tt", 27.0, width).at_current(DENSITY_A_PER_UM)["vgs_v"]
    reference = built.mos("pair", l_um, "tt", 27.0).at_current(DENSITY_A_PER_UM)["vgs_v"]
    assert predicted == pytest.approx(measured, abs=3e-3)
    assert abs(reference - measured) > 3 * abs(predicted - measured)
