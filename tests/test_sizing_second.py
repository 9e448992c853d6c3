import tomllib

import numpy as np
import pytest
from pytest import approx

from kartank import bias, check_decks, sizing, spice
from kartank.params import parse_params
from kartank.sizing import Point

# Second checks of the engine at one point each: the tank's ac resonance and Q against ngspice, gm Rp
# and the headroom against the operating-point run of `kartank bias`, and the running oscillator's
# amplitude, frequency and trough against a transient. The ac point is tt, where the check deck's models
# match signoff's on both kits.
CODE = 3
F0_TOLERANCE = 0.01
Q_TOLERANCE = 0.10
BIAS_TOLERANCE = 0.05
# The tail's Vdsat in the tables comes from a 10 um reference device, which the sized mirror's wider
# fingers and its true current move by some mV
HEADROOM_TOLERANCE = 0.1
RUNNING_F_TOLERANCE = 0.02
AMPLITUDE_TOLERANCE = 0.2
CTAP_TOLERANCE_V = 0.05


def ac_point(spec):
    return Point("tt", 0, spec.temperature.high_c, spec.supply.low_v)


def engine_state(kit, tables, result, point, vtune, **options):
    design = result.evaluation.design
    devices = sizing.Devices.at(tables, kit, point, design)
    coil = sizing.coil_at(design.spiral, kit, point)
    vcm = sizing.operating_common(kit, design, devices, point)
    grid = sizing.frequency_grid(kit, design, devices, coil, point, result.spec, vcm, 0.0, vtune=[vtune], **options)
    f = float(grid["f"][CODE, 0])
    q = float(grid["rp"][CODE, 0] * 2 * np.pi * f * grid["c"][CODE, 0])
    return vcm, f, q


def ngspice_tank(kit, result, point, vtune, **options):
    deck = check_decks.ac_deck(kit, result.evaluation.design, point, result.spec, CODE, vtune, **options)
    return check_decks.resonance(check_decks.read_series(spice.run(deck, kit, name="tank_ac", timeout_s=600)))


@pytest.fixture(scope="module")
def tank_checks(any_kit, all_tables, sized):
    result = sized(any_kit)
    tables = all_tables(any_kit)
    point = ac_point(result.spec)
    vtune = point.vdd / 2
    vcm, f_passive, _ = engine_state(any_kit, tables, result, point, vtune, with_pair=False)
    _, f_loss, q_loss = engine_state(any_kit, tables, result, point, vtune, with_pair=False, varactor_loss=True)
    _, f_active, _ = engine_state(any_kit, tables, result, point, vtune)
    measured = {
        "passive": ngspice_tank(any_kit, result, point, vtune, with_pair=False, ctap_v=vcm),
        "loss": ngspice_tank(any_kit, result, point, vtune, with_pair=False, ctap_v=vcm, loss=True),
        "active": ngspice_tank(any_kit, result, point, vtune, with_pair=True),
    }
    predicted = {"passive": (f_passive, None), "loss": (f_loss, q_loss), "active": (f_active, None)}
    return measured, predicted


@pytest.mark.parametrize("state", ["passive", "loss", "active"])
def test_resonance_against_ngspice_ac(any_kit, tank_checks, state):
    measured, predicted = tank_checks
    assert measured[state][0] == approx(predicted[state][0], rel=F0_TOLERANCE, abs=0)
    assert abs(measured[state][0] / predicted[state][0] - 1) * 100 <= sizing.PREDICTION_ERROR_PCT[any_kit.name]


def test_q_against_the_ac_bandwidth(tank_checks):
    measured, predicted = tank_checks
    assert measured["loss"][1] == approx(predicted["loss"][1], rel=Q_TOLERANCE, abs=0)


@pytest.fixture(scope="module")
def operating(any_kit, sized):
    result = sized(any_kit)
    params = parse_params(tomllib.loads(sizing.core_table(result, any_kit)), any_kit)
    return result, {name: bias.operating_point(any_kit, params, "ss", temp, result.spec.supply.low_v)
                    for name, temp in (("hot", result.spec.temperature.high_c),
                                       ("cold", result.spec.temperature.low_c))}


def test_gm_rp_against_the_operating_point(operating):
    result, points = operating
    row = next(item for item in result.evaluation.rows if item.name == "gm_rp")
    assert points["hot"].gm_rp == approx(row.value, rel=BIAS_TOLERANCE, abs=0)


def test_headroom_against_the_operating_point(operating):
    result, points = operating
    row = next(item for item in result.evaluation.rows if item.name == "headroom")
    least = min(points["cold"].headroom_margin, points["hot"].headroom_margin)
    assert least == approx(row.value, rel=HEADROOM_TOLERANCE, abs=0)


def test_running_oscillator_against_a_transient(any_kit, all_tables, sized):
    """At tt, 27 C and the nominal supply on the middle code with vtune at half the supply."""
    result = sized(any_kit)
    design = result.evaluation.design
    point = Point("tt", 0, 27.0, result.spec.supply.nominal_v)
    tables = all_tables(any_kit)
    devices = sizing.Devices.at(tables, any_kit, point, design)
    figure = sizing.evaluate_point(any_kit, design, devices, point, result.spec, result.evaluation.doubt_pct)
    deck = check_decks.transient_deck(any_kit, design, point, result.spec, CODE, point.vdd / 2, figure.vcm_op_v)
    printed = spice.printed(spice.run(deck, any_kit, name="tank_tran", timeout_s=900),
                            ("amplitude", "node_min", "ctap_mean", "frequency"))
    state = sizing.running_state(any_kit, design, devices, point, result.spec, CODE, point.vdd / 2)
    assert printed["frequency"] == approx(state["f_hz"], rel=RUNNING_F_TOLERANCE, abs=0)
    assert printed["amplitude"] == approx(state["amplitude_v"], rel=AMPLITUDE_TOLERANCE, abs=0)
    assert printed["ctap_mean"] == approx(state["common_v"], abs=CTAP_TOLERANCE_V, rel=0)


# The pushing check steps the supply 50 mV each way about the nominal on the code and vtune nearest the
# middle of the band at tt, 27 C, and times 60 cycles of each run. The SKY130 figure is a fraction of a
# MHz/V either way, so it is held in absolute terms.
PUSHING_TOLERANCE = {"ihp": {"rel": 0.5, "abs": 0}, "sky130": {"rel": 0, "abs": 0.5}}
PUSHING_CYCLES = 60


def test_pushing_against_two_transients(any_kit, all_tables, sized):
    result = sized(any_kit)
    design, spec = result.evaluation.design, result.spec
    tables = all_tables(any_kit)
    code, vtune, common = sizing.middle_of_band(any_kit, tables, design, spec, "tt")
    frequencies = []
    for step in (-sizing.PUSHING_STEP_V, sizing.PUSHING_STEP_V):
        point = Point("tt", 0, 27.0, spec.supply.nominal_v + step)
        deck = check_decks.transient_deck(any_kit, design, point, spec, code, vtune, common, window_ns=30.0,
                                          cycles=PUSHING_CYCLES)
        frequencies.append(spice.printed(spice.run(deck, any_kit, name="pushing", timeout_s=900),
                                         ("frequency",))["frequency"])
    measured = (frequencies[1] - frequencies[0]) / (2 * sizing.PUSHING_STEP_V) / 1e6
    predicted = result.evaluation.pushing[f"tt 27 C {spec.supply.nominal_v:g} V"]
    assert measured == approx(predicted, **PUSHING_TOLERANCE[any_kit.name])


# THE TROUGH LIFT ON SKY130, at ff, -40 C and the high supply, where the stress is greatest. The running
# transients take the code whose predicted trough is lowest with vtune at the rail, and the code of the
# largest predicted amplitude with vtune at 0; the edge transient holds every coarse unit on.
LIFT_TOLERANCE_V = 0.03
STRESS_POINT = Point("ff", -1, -40.0, 1.98)
RESISTOR_POINTS = [Point("ss", 1, -40.0, 1.8), Point("ss", 1, 125.0, 1.8), Point("ff", -1, -40.0, 1.8),
                   Point("ff", -1, 125.0, 1.8)]


@pytest.mark.parametrize("point", RESISTOR_POINTS, ids=lambda point: point.name)
def test_source_resistor_against_the_kit_model(kit, sized, point):
    """Rs of the sized design at the resistor corner signoff loads with the process, against an operating
    point of its segments on the kit's own models."""
    source = sized(kit).evaluation.design.source
    segments = [f"XRS{k} top 0 0 {kit.devices['poly_resistor']} l={source.l_um:g}" for k in range(source.segments)]
    deck = "\n".join(["* rs check", check_decks.model_lines(kit, point), f".temp {point.temp_c:g}", "Vtop top 0 0.1",
                      *segments, ".control", "set num_threads=1", "op", "let rs = -0.1 / i(vtop)", "print rs",
                      ".endc", ".end"]) + "\n"
    measured = spice.printed(spice.run(deck, kit, name="rs"), ("rs",))["rs"]
    assert measured == approx(sizing.source_ohm(kit, source, point), rel=1e-3, abs=0)


def test_source_voltage_against_a_hand_calculation(kit, sized):
    """I Rs at tt, 27 C: the tail current through the segments in parallel, each a head of 345.8312 ohm um
    over (5.729 + 0.1558) um and a body of 325 ohm/sq over (l + 0.247) / 5.729 squares, with tc1 0.514e-3
    and tc2 1.22e-6 from 30 C."""
    design = sized(kit).evaluation.design
    source = design.source
    segment = 345.8312 / 5.8848 + 325.0 * (source.l_um + 0.247) / 5.729 * (1 - 3 * 0.514e-3 + 9 * 1.22e-6)
    by_hand = design.itail_ma * 1e-3 * segment / source.segments
    assert sizing.source_volts(kit, design, Point("tt", 0, 27.0, 1.8)) == approx(by_hand, rel=1e-4, abs=0)


def state_stress(state: dict, vtune: float) -> float:
    """The engine's stress of one running state, as the transient deck measures it: the pair's swing and
    peak, and the varactors' gate against vtune."""
    peak = state["common_v"] + state["amplitude_v"] / 2
    return max(state["amplitude_v"], peak, vtune - state["trough_v"], peak - vtune)


@pytest.fixture(scope="module")
def running_at_the_rails(kit, all_tables, sized):
    result = sized(kit)
    design, spec = result.evaluation.design, result.spec
    devices = sizing.Devices.at(all_tables(kit), kit, STRESS_POINT, design)
    found = {}
    for vtune in (0.0, STRESS_POINT.vdd):
        states = {code: sizing.running_state(kit, design, devices, STRESS_POINT, spec, code, vtune)
                  for code in range(design.banks.codes)}
        if vtune:
            code = min(states, key=lambda item: states[item]["trough_v"])
        else:
            code = max(states, key=lambda item: states[item]["amplitude_v"])
        deck = check_decks.transient_deck(kit, design, STRESS_POINT, spec, code, vtune, states[code]["common_v"])
        printed = spice.printed(spice.run(deck, kit, name="lift_tran", timeout_s=900),
                                ("amplitude", "node_min", "source_mean", "stress_max", "frequency"))
        found[vtune] = (states[code], printed)
    return found


@pytest.mark.parametrize("vtune", [0.0, STRESS_POINT.vdd], ids=["vtune_0", "vtune_vdd"])
def test_running_trough_source_and_stress_against_a_transient(running_at_the_rails, vtune):
    state, printed = running_at_the_rails[vtune]
    assert printed["node_min"] == approx(state["trough_v"], abs=LIFT_TOLERANCE_V, rel=0)
    assert printed["source_mean"] == approx(state["source_v"], abs=LIFT_TOLERANCE_V, rel=0)
    assert printed["stress_max"] == approx(state_stress(state, vtune), abs=LIFT_TOLERANCE_V, rel=0)
    assert printed["amplitude"] == approx(state["amplitude_v"], rel=AMPLITUDE_TOLERANCE, abs=0)
    assert printed["frequency"] == approx(state["f_hz"], rel=RUNNING_F_TOLERANCE, abs=0)


@pytest.fixture(scope="module")
def enable_edges(kit, all_tables, sized):
    result = sized(kit)
    design, spec = result.evaluation.design, result.spec
    devices = sizing.Devices.at(all_tables(kit), kit, STRESS_POINT, design)
    coil = sizing.coil_at(design.spiral, kit, STRESS_POINT)
    predicted = sizing.enable_edges(kit, design, devices, coil, STRESS_POINT, spec)
    deck = check_decks.edge_deck(kit, design, STRESS_POINT, spec, design.banks.codes - 1, STRESS_POINT.vdd)
    printed = spice.printed(spice.run(deck, kit, name="lift_edges", timeout_s=900),
                            ("level", "rise_low", "fall_low", "rise_stress", "fall_stress"))
    return predicted, printed


def test_disabled_tank_level_against_a_transient(enable_edges):
    predicted, printed = enable_edges
    assert printed["level"] == approx(predicted.level_v, abs=LIFT_TOLERANCE_V, rel=0)


def test_stress_after_each_enable_edge_against_a_transient(enable_edges):
    """The rising edge's window holds the running state that follows it, so its least node is the lower of
    the gap's and the running trough."""
    predicted, printed = enable_edges
    assert printed["rise_low"] == approx(min(predicted.gap_low_v, predicted.run_low_v), abs=LIFT_TOLERANCE_V, rel=0)
    assert printed["fall_low"] == approx(predicted.fall_low_v, abs=LIFT_TOLERANCE_V, rel=0)
    assert printed["rise_stress"] == approx(predicted.rise_stress_v, abs=LIFT_TOLERANCE_V, rel=0)
    assert printed["fall_stress"] == approx(predicted.fall_stress_v, abs=LIFT_TOLERANCE_V, rel=0)
