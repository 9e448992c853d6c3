import math

import pytest

from kartank import spice

# The SKY130 models put each finger's diffusion resistance outside the BSIM4 device, so a capacitance
# seen at the terminals falls below the model's own by up to gm Rs, 1.6% at this point (cgs 1.1%).
TOLERANCE = 0.02

# The pair device drawn as the tables' reference (10 um in two 5 um fingers), a gate on the table's grid
POINTS = {
    "sky130": {"device": "sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2", "vgs": 0.8, "gate_on": 1.8, "drain_off": 0.7},
    "ihp": {"device": "sg13_lv_nmos w=10u l=0.13u ng=2 m=1", "vgs": 0.6, "gate_on": 1.2, "drain_off": 0.5},
}
# The longest tail device at the highest supply, and its threshold as the model reports it
TAILS = {
    "sky130": {"device": "sky130_fd_pr__pfet_01v8 w=5 l=1 m=2", "l": 1.0, "vth": "@m.xt.msky130_fd_pr__pfet_01v8[vth]"},
    "ihp": {"device": "sg13_lv_pmos w=10u l=1u ng=2 m=1", "l": 1.0, "vth": "@n.xt.nsg13_lv_pmos[vth]"},
}
# Square law with a slope factor of 1.1 to 1.4 puts a long device's Vdsat at 0.7 to 0.9 of Vgs - Vth
VDSAT_SHARE = (0.6, 1.0)
WIDTH_UM = 10.0
FREQUENCY_HZ = 1e6
VDS_ON = 1e-3
RAMP_V = 0.1
RAMP_S = 10e-9



def second_deck(kit) -> str:
    """Small-signal ac runs with every terminal but the driven one at ac ground: the gate driven for gm
    and cgg, the drain for gds, cgd and cdb, the source for cgs. The switch's on-resistance from an operating point 1 mV
    off Vds = 0, and its off capacitance from the current of a slow drain ramp through the table's
    middle drain bias."""
    point = POINTS[kit.name]
    drain, ramp = point["drain_off"], RAMP_V / 2
    return "\n".join([
        f"* second check of the {kit.name} device tables",
        kit.spice_models("tt"),
        ".temp 27",
        "",
        "* PAIR DEVICE, GATE DRIVEN",
        f"XP dp gp 0 0 {point['device']}",
        f"Vgp gp 0 dc {point['vgs']} ac 1",
        f"Vdp dp 0 dc {point['vgs']}",
        "",
        "* PAIR DEVICE, DRAIN DRIVEN",
        f"XQ dq gq 0 bq {point['device']}",
        f"Vgq gq 0 dc {point['vgs']}",
        f"Vdq dq 0 dc {point['vgs']} ac 1",
        "Vbq bq 0 0",
        "",
        "* PAIR DEVICE, SOURCE DRIVEN",
        f"XR dr gr sr 0 {point['device']}",
        f"Vgr gr 0 dc {point['vgs']}",
        f"Vdr dr 0 dc {point['vgs']}",
        "Vsr sr 0 dc 0 ac 1",
        "",
        "* TAIL DEVICE, DIODE-CONNECTED BELOW GROUND",
        f"XT dt dt 0 0 {TAILS[kit.name]['device']}",
        f"Vdt dt 0 {-kit.supply.maximum:g}",
        "",
        "* SWITCH, ON",
        f"XS ds gs 0 0 {point['device']}",
        f"Vgs gs 0 {point['gate_on']}",
        f"Vds ds 0 {VDS_ON}",
        "",
        "* SWITCH, OFF",
        f"XO do 0 0 0 {point['device']}",
        f"Vdo do 0 pwl(0 {drain - ramp:g} {RAMP_S:g} {drain + ramp:g})",
        "",
        ".control",
        "op",
        "let id = -i(vdp)",
        f"let ron = {VDS_ON} / -i(vds)",
        f"let tail_vth = abs({TAILS[kit.name]['vth']})",
        "print id ron tail_vth",
        f"ac lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ}",
        "let gm = -real(i(vdp))",
        f"let cgg = -imag(i(vgp)) / (2 * pi * {FREQUENCY_HZ})",
        "let gds = -real(i(vdq))",
        f"let cgd = imag(i(vgq)) / (2 * pi * {FREQUENCY_HZ})",
        f"let cdb = imag(i(vbq)) / (2 * pi * {FREQUENCY_HZ})",
        f"let cgs = imag(i(vgr)) / (2 * pi * {FREQUENCY_HZ})",
        "print gm cgg gds cgd cdb cgs",
        f"tran {RAMP_S / 1000:g} {RAMP_S:g}",
        f"meas tran coff_current find i(vdo) at={RAMP_S / 2:g}",
        f"let coff = -coff_current / {RAMP_V / RAMP_S:g}",
        "print coff",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module")
def second(any_kit):
    output = spice.run(second_deck(any_kit), any_kit, name=f"second_{any_kit.name}")
    return spice.printed(output, ["id", "ron", "gm", "cgg", "gds", "cgd", "cdb", "cgs", "coff", "tail_vth"])


def compare(name, table, other):
    difference = (table - other) / other
    print(f"{name}: table {table:.5g}, second {other:.5g}, difference {100 * difference:+.2f}%")
    assert other > 0
    assert abs(difference) < TOLERANCE


def pair_row(kit, typical):
    return typical(kit).mos("pair", kit.limits["nmos"].min_length, "tt", 27).at_vgs(POINTS[kit.name]["vgs"])


@pytest.mark.parametrize("column, name", [
    ("id_a_per_um", "id"),
    ("gm_s_per_um", "gm"),
    ("gds_s_per_um", "gds"),
    ("cgg_f_per_um", "cgg"),
    ("cgd_f_per_um", "cgd"),
    ("cgs_f_per_um", "cgs"),
    ("cdb_f_per_um", "cdb"),
])
def test_pair_device(any_kit, typical, second, column, name):
    compare(f"{any_kit.name} pair {name}", pair_row(any_kit, typical)[column] * WIDTH_UM, second[name])


def test_switch_on_resistance(any_kit, typical, second):
    ron = typical(any_kit).switch("tt", 27).ron_ohm_um(POINTS[any_kit.name]["gate_on"])
    compare(f"{any_kit.name} switch ron", ron / WIDTH_UM, second["ron"])


def test_switch_off_capacitance(any_kit, typical, second):
    coff = typical(any_kit).switch("tt", 27).coff_f_per_um(POINTS[any_kit.name]["drain_off"])
    compare(f"{any_kit.name} switch coff", coff * WIDTH_UM, second["coff"])


def test_tail_vdsat_against_the_square_law(any_kit, typical, second):
    top = any_kit.supply.maximum
    vdsat = typical(any_kit).mos("tail", TAILS[any_kit.name]["l"], "tt", 27).at_vgs(top)["vdsat_v"]
    share = vdsat / (top - second["tail_vth"])
    print(f"{any_kit.name} tail vdsat: table {vdsat:.4g} V, Vgs - Vth {top - second['tail_vth']:.4g} V, "
          f"share {share:.3f}")
    assert VDSAT_SHARE[0] < share < VDSAT_SHARE[1]


def test_reference_is_the_drawn_device(any_kit, typical):
    data = typical(any_kit).entry("mos", "tt", 27).data
    assert data["reference"]["w_um"] == WIDTH_UM
    assert math.isclose(any_kit.limits["nmos"].min_length, {"sky130": 0.15, "ihp": 0.13}[any_kit.name])
