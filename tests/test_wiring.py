import pytest

from kartank import sizing, wiring
from kartank.wiring import Wiring, WiringError

# A tank of two mirrored sides with two coarse bits of 1 and 2 units, 10 varactor units, 5 um MIM units and
# 20 um switch units: every capacitor of outp has its twin on outn. Bit k's plate is 4 fF a unit and its
# node 6 fF for its routing and 5 fF a unit.
SIDE = [("outp", "vss", 30e-15), ("outp", "vtune", 20e-15), ("outp", "ctap", 1e-15),
        ("outp", "xp0", 4e-15), ("xp0", "vss", 10e-15), ("xp0", "band0", 1e-15),
        ("outp", "xp1", 8e-15), ("xp1", "vss", 15e-15), ("xp1", "band1", 1e-15)]
CAPACITORS = SIDE + [(a.replace("outp", "outn").replace("xp", "xn"), b.replace("xp", "xn"), c) for a, b, c in SIDE] \
    + [("outp", "outn", 2e-15), ("vdd", "vss", 50e-15)]
BANK = (2, 10, 5.0, 20.0)       # bits, varactor units, MIM side, switch width of a unit


def sort(capacitors, bank=BANK):
    return wiring.from_capacitors(capacitors, *bank, "case")


def test_capacitors_are_sorted_onto_the_tank_nets():
    found = sort(CAPACITORS)
    assert found == Wiring(tank_ff=31.0, varactor_ff=2.0, between_ff=2.0, plate_ff=0.8, node_ff=6.0, switch_ff=0.25)
    assert found.differential_f(10) == pytest.approx((31.0 / 2 + 20.0 / 2 + 2.0) * 1e-15)
    assert found.differential_f(20) == pytest.approx((31.0 / 2 + 40.0 / 2 + 2.0) * 1e-15)
    assert [value * 1e15 for value in found.bit_f(1, 5.0, 20.0)] == pytest.approx([8.0, 16.0])


def test_the_engine_scales_the_wiring_with_the_bank():
    found = sort(CAPACITORS)
    assert found.plate_f(10.0) == pytest.approx(8e-15)
    assert found.node_f(40.0, 2) == pytest.approx((6.0 * 2 / 3 + 10.0) * 1e-15)


def test_a_bank_that_scales_nothing_fails():
    with pytest.raises(WiringError, match="0 varactor units"):
        sort(CAPACITORS, (2, 0, 5.0, 20.0))


def test_capacitors_named_in_either_order_count_alike():
    swapped = [(b, a, c) for a, b, c in CAPACITORS]
    assert sort(swapped) == sort(CAPACITORS)


def three_bits(raise_bit1: float = 1.0):
    """Three bits whose nodes lie on 6 fF a bit and 5 fF a unit (11, 16 and 26 fF), bit 1 raised by a factor."""
    side = [("outp", "vss", 30e-15), ("outp", "vtune", 20e-15)]
    for bit, units in enumerate((1, 2, 4)):
        node = (6 + 5 * units) * (raise_bit1 if bit == 1 else 1.0)
        side += [("outp", f"xp{bit}", 4e-15 * units), (f"xp{bit}", "vss", node * 1e-15)]
    return side + [(a.replace("outp", "outn").replace("xp", "xn"), b.replace("xp", "xn"), c) for a, b, c in side]


def test_a_bit_off_the_line_in_its_units_fails():
    straight = sort(three_bits(), (3, 10, 5.0, 20.0))
    assert (straight.node_ff, straight.switch_ff) == pytest.approx((6.0, 0.25))
    with pytest.raises(WiringError, match="lies off the straight line in the unit count"):
        sort(three_bits(1.3), (3, 10, 5.0, 20.0))


@pytest.mark.parametrize("heavier", ["outp", "outn", "xp0", "xn0"])
def test_a_side_wired_differently_fails(heavier):
    """One side's capacitor to vss 5% heavier than its twin, on either side, which moves that net's whole
    wiring past 2%: the banks are not mirrored."""
    changed = [(a, b, c * 1.05 if a == heavier and b == "vss" else c) for a, b, c in CAPACITORS]
    with pytest.raises(WiringError, match="not mirrored"):
        sort(changed)


@pytest.mark.parametrize("share, mirrored", [(0.021, False), (0.019, True)])
def test_the_side_tolerance_holds_just_inside_and_fails_just_past(share, mirrored):
    """outn's tank wiring apart from vtune (31 fF) a share lighter than outp's, by its capacitor to vss."""
    changed = [(a, b, c - 31e-15 * share if (a, b) == ("outn", "vss") else c)
               for a, b, c in CAPACITORS]
    if mirrored:
        sort(changed)
    else:
        with pytest.raises(WiringError, match="not mirrored"):
            sort(changed)


def test_a_missing_tank_net_fails():
    with pytest.raises(WiringError, match="no wiring capacitor touches xn0"):
        sort([item for item in CAPACITORS if "xn0" not in item[:2]])


def test_the_file_round_trips(tmp_path):
    written = Wiring(42.31, 0.2526, 2.248, 0.6185, 6.447, 0.23072)
    path = wiring.write(tmp_path / "wiring.toml", {"sky130": written})
    assert wiring.load(path, "sky130") == written
    assert wiring.load(path, "ihp") is None
    assert path.read_text().startswith("# Written by `kartank wiring`")


FULL = "[sky130]\ntank_ff = 1\nvaractor_ff = 0.2\nbetween_ff = 1\nplate_ff = 0.6\nnode_ff = 6\nswitch_ff = 0.2\n"


@pytest.mark.parametrize("text, message", [
    (FULL.replace("switch_ff = 0.2\n", ""), "missing key 'sky130.switch_ff'"),
    (FULL + "extra = 2\n", "unknown key 'sky130.extra'"),
    (FULL.replace("tank_ff = 1", "tank_ff = -1"), "non-negative"),
    (FULL.replace("plate_ff = 0.6", "plate_ff = [0.6]"), "non-negative number, got \\[0.6\\]"),
    (FULL.replace("node_ff = 6", "node_ff = true"), "non-negative number, got True"),
    ("[sky130\n", "not valid TOML"),
])
def test_a_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "wiring.toml"
    path.write_text(text)
    with pytest.raises(WiringError, match=message):
        wiring.load(path, "sky130")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(WiringError, match="can't read wiring file"):
        wiring.load(tmp_path / "none.toml", "sky130")


def test_the_engine_counts_the_wiring_in_the_tank(kit, all_tables, sized):
    """The wired tank resonates lower than the bare one by the wiring's share of the capacitance."""
    from dataclasses import replace

    design = sized(kit).evaluation.design
    assert design.wiring is not None
    point = sizing.Point("tt", 0, 27.0, 1.8)
    devices = sizing.Devices.at(all_tables(kit), kit, point, design)
    coil = sizing.coil_at(design.spiral, kit, point)
    spec = sized(kit).spec
    wired = sizing.frequency_grid(kit, design, devices, coil, point, spec, 0.85, 0.0, vtune=[0.9])
    bare = sizing.frequency_grid(kit, replace(design, wiring=None), devices, coil, point, spec, 0.85, 0.0,
                                 vtune=[0.9])
    top = bare["c"][0, 0]
    assert wired["c"][0, 0] - top > design.wiring.differential_f(design.banks.varactors)
    assert wired["f"][0, 0] < bare["f"][0, 0]


def test_committed_wiring_is_the_committed_cores(kit, params, builds, tmp_path):
    """params/wiring.toml against the wiring of a fresh build and extraction of params/core.toml."""
    from conftest import ROOT
    from test_extract import project_root

    from kartank import extract

    schematic, _, _ = builds("sky130")
    root = project_root(tmp_path / "root", schematic.parent.parent)
    done = extract.extract("sky130", root / "build", root)
    coarse = params.coarse
    fresh = wiring.from_netlist(done.merged, kit, coarse.bits, params.varactor.fingers, coarse.mim_side_um,
                                coarse.switch_finger_w_um * coarse.switch_fingers)
    assert wiring.load(ROOT / "params" / "wiring.toml", "sky130") == fresh


@pytest.mark.parametrize("raise_ff, straight", [(2.0, True), (2.2, False)])
def test_the_line_tolerance_holds_just_inside_and_fails_just_past(raise_ff, straight):
    """Plates of 4 fF a unit with bit 2's raised: the fit through zero gives 4 + 4 d / 21 fF a unit, so bit 0
    lies d / 21 of its value off the line, 9.5% at 2.0 fF and 10.5% at 2.2 fF."""
    bent = [(a, b, c + raise_ff * 1e-15 if (a, b) in (("outp", "xp2"), ("outn", "xn2")) else c)
            for a, b, c in three_bits()]
    if straight:
        sort(bent, (3, 10, 5.0, 20.0))
    else:
        with pytest.raises(WiringError, match="plate wiring of bit 0"):
            sort(bent, (3, 10, 5.0, 20.0))
