import math
from dataclasses import replace

import numpy as np
import pytest
from pytest import approx

from kartank import sizing, spice, spiral
from kartank.sizing import (Banks, Design, Evaluation, Mirror, Pair, Point, PointFigures, SizingError,
                            SourceResistor, Trickle)
from kartank.spec import load_spec
from conftest import ROOT

SPEC = ROOT / "specs" / "ism_2g4.toml"
SPIRALS = ROOT / "params" / "spiral.toml"
STEP = 1e-3
RATING_V = 1.98


@pytest.fixture(scope="module")
def lifted_design(kit):
    spec = load_spec(SPEC, "sky130")
    base = spiral.load_spiral(SPIRALS, "sky130")
    design = Design(base, 0.8, Pair(3.21, 2, 0.15), Mirror(5.81, 4, 1.0, 2, 16),
                    Banks(156, 5.5, 19.66, bias_ohm=400e3), SourceResistor(1.07, 4), Trickle(3.2, 4.0, 2))
    return spec, design


def figures_with_edges(spec, point_name, **values) -> list[PointFigures]:
    figures = []
    for point in sizing.points(spec):
        figure = PointFigures(point=point, vcm_op_v=0.8, vcm_run_v=0.7, headroom_v=0.4, gm_rp=4.0,
                              rp_start_ohm=800.0, rp_min_ohm=800.0, rp_max_ohm=1200.0, q_min=6.0,
                              amplitude_min_v=0.6, amplitude_max_v=0.9, stress_v=1.5, switch_trough_v=0.2,
                              phase_noise_dbc=-115.0, startup_ns=30.0, band_low_ghz=2.2, band_high_ghz=2.7,
                              margin_low_pct=8.0, margin_high_pct=8.0, margin_needed_pct=3.0, rfmode_pct=0.0,
                              overlap=1.0, source_v=0.03, trough_v=0.1, disabled_v=0.5, rise_stress_v=1.7,
                              fall_stress_v=1.8)
        if point.name == point_name:
            for name, value in values.items():
                setattr(figure, name, value)
        figures.append(figure)
    return figures


def rows_of(kit, spec, design, figures) -> dict:
    return {row.name: row for row in sizing.judge(kit, spec, design, figures, {"tt 27 C 1.8 V": 1.0})}


# ROWS OF THE TROUGH LIFT
def test_edge_rows_appear_only_with_the_disabled_tank_predicted(kit, lifted_design):
    spec, design = lifted_design
    rows = rows_of(kit, spec, design, figures_with_edges(spec, "none"))
    assert {"disabled_level", "oxide_stress_startup"} <= set(rows)
    assert all(row.passed for row in rows.values())
    bare = figures_with_edges(spec, "none")
    for figure in bare:
        figure.disabled_v = figure.rise_stress_v = figure.fall_stress_v = None
    assert not {"disabled_level", "oxide_stress_startup"} & set(rows_of(kit, spec, design, bare))


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("edge", ["rise_stress_v", "fall_stress_v"])
def test_edge_stress_just_past_the_rating(kit, lifted_design, side, edge):
    """Either edge's stress just past 1.98 V decides the row, with the other edge lower."""
    spec, design = lifted_design
    figures = figures_with_edges(spec, "ff -40 C 1.98 V", **{edge: RATING_V + side * STEP})
    row = rows_of(kit, spec, design, figures)["oxide_stress_startup"]
    assert row.value == approx(RATING_V + side * STEP, abs=1e-12)
    assert row.point == "ff -40 C 1.98 V"
    assert row.passed == (side < 0)


@pytest.mark.parametrize("side", [-1, 1])
def test_running_stress_just_past_the_rating(kit, lifted_design, side):
    spec, design = lifted_design
    figures = figures_with_edges(spec, "ff -40 C 1.98 V", stress_v=RATING_V + side * STEP)
    assert rows_of(kit, spec, design, figures)["oxide_stress"].passed == (side < 0)


@pytest.mark.parametrize("side", [-1, 1])
def test_disabled_level_just_past_its_limit(kit, lifted_design, side):
    spec, design = lifted_design
    figures = figures_with_edges(spec, "ff 125 C 1.62 V", disabled_v=sizing.DISABLED_LEVEL_MIN_V + side * STEP)
    row = rows_of(kit, spec, design, figures)["disabled_level"]
    assert row.point == "ff 125 C 1.62 V"
    assert row.passed == (side > 0)


# HEADROOM RULE
@pytest.mark.parametrize("lift", [0.0, 0.12])
@pytest.mark.parametrize("side", [-1, 1])
def test_headroom_rule_just_past_its_limit(lift, side):
    """vdd - Vgs - I Rs - Vdsat at the limit plus or minus a millivolt, with and without the lift."""
    vdsat, vdd = 0.2, 1.62
    vgs = vdd - lift - vdsat - sizing.HEADROOM_MIN_V - side * STEP
    room = float(sizing.headroom_v(vdd, vgs, lift, vdsat))
    assert room == approx(sizing.HEADROOM_MIN_V + side * STEP, abs=1e-12)
    assert (room >= sizing.HEADROOM_MIN_V) == (side > 0)


def test_the_lift_costs_headroom_one_for_one():
    assert float(sizing.headroom_v(1.62, 0.9, 0.1, 0.2)) == approx(float(sizing.headroom_v(1.62, 0.9, 0.0, 0.2)) - 0.1)


def test_pair_sized_with_the_lift_in_the_headroom_rule(kit, all_tables, lifted_design):
    """An Rs that lifts the sources by about 0.5 V at 2 mA leaves less room for the pair's Vgs, so the pair
    is sized wider; one that leaves no room at all gives the widest pair, for the headroom row to report."""
    spec, design = lifted_design
    tables = all_tables(kit)
    tail = sizing.size_tail(kit, tables, spec, 2.0)
    plain = sizing.size_pair(kit, tables, spec, 2.0, 800.0, tail, 0.15)
    lifted = sizing.size_pair(kit, tables, spec, 2.0, 800.0, tail, 0.15, SourceResistor(2.0, 1))
    assert lifted.width_um > plain.width_um
    hopeless = sizing.size_pair(kit, tables, spec, 2.0, 800.0, tail, 0.15, SourceResistor(40.0, 1))
    assert hopeless.fingers == sizing.PAIR_FINGERS_MAX


# THE RESISTOR
def test_source_resistor_follows_the_resistor_corners(kit):
    """ss loads the high resistor and ff the low one, at either temperature."""
    source = SourceResistor(1.4, 1)
    for temp in (-40.0, 125.0):
        values = {process: sizing.source_ohm(kit, source, Point(process, metal, temp, 1.8))
                  for process, metal in sizing.PROCESS_METAL.items()}
        assert values["ff"] < values["tt"] < values["ss"]
    assert sizing.source_ohm(kit, None, Point("tt", 0, 27.0, 1.8)) == 0.0


def test_source_resistor_by_hand(kit):
    """Two parallel segments of l 1.4 um at tt, 27 C: head 345.8312 ohm um over (5.729 + 0.1558) um and a body
    of 325 ohm/sq over 1.647 / 5.729 squares with tc1 0.514e-3 and tc2 1.22e-6 from 30 C."""
    head = 345.8312 / (5.73 - 0.001 + 0.1558)
    body = 325.0 * (1.4 + 0.247) / (5.73 - 0.001) * (1 + 0.514e-3 * -3 + 1.22e-6 * 9)
    assert sizing.source_ohm(kit, SourceResistor(1.4, 2), Point("tt", 0, 27.0, 1.8)) == approx((head + body) / 2,
                                                                                                 rel=1e-9)


@pytest.mark.parametrize("ohm", [20.0, 90.0, 150.0, 400.0])
def test_resistor_for_meets_its_value_with_the_fewest_segments(kit, ohm):
    point = Point("ff", -1, -40.0, 1.98)
    source = sizing.resistor_for(kit, ohm, point)
    value = sizing.source_ohm(kit, source, point)
    assert value >= ohm - 1e-9
    assert source.l_um >= kit.limits["poly_resistor"].min_length
    shorter = SourceResistor(source.l_um - sizing.RS_STEP_UM, source.segments)
    assert sizing.source_ohm(kit, shorter, point) < ohm
    if source.segments > 1:
        fewer = SourceResistor(kit.limits["poly_resistor"].min_length, source.segments - 1)
        assert sizing.source_ohm(kit, fewer, point) > ohm


def evaluation_with_stresses(design, spec, stresses: dict[str, float]) -> Evaluation:
    figures = figures_with_edges(spec, "none")
    for figure in figures:
        figure.stress_v = stresses.get(figure.point.name, 1.0)
    return Evaluation(design, figures, [], {}, 0.0)


@pytest.mark.parametrize("order", [(1.99, 1.95), (1.95, 1.99)])
def test_next_source_takes_the_point_of_greatest_stress(kit, lifted_design, order):
    """Unequal stresses at a high-resistor point (ss) and a low-resistor point (ff), in both orders: Rs is
    moved by the greater one's excess, at that point's resistor corner."""
    spec, design = lifted_design
    high, low = Point("ss", 1, -40.0, 1.98), Point("ff", -1, -40.0, 1.98)
    evaluation = evaluation_with_stresses(design, spec, {high.name: order[0], low.name: order[1]})
    worst = high if order[0] > order[1] else low
    stress = max(order)
    wanted = sizing.source_ohm(kit, design.source, worst) + \
        (stress - sizing.lift_target(kit, design, worst)) / (design.itail_ma * 1e-3)
    assert sizing.next_source(kit, evaluation) == sizing.resistor_for(kit, wanted, worst)


def test_lift_target_keeps_i_times_the_spread_of_rs(kit, lifted_design):
    spec, design = lifted_design
    point = Point("ff", -1, -40.0, 1.98)
    resistor = kit.extras["poly_resistor"]
    spread = (resistor.resistance(1.07, 4, 0, "tt", -40.0) - resistor.resistance(1.07, 4, -1, "ff", -40.0))
    assert spread > 0
    assert sizing.lift_target(kit, design, point) == approx(RATING_V - 0.8e-3 * spread, abs=1e-12)


def test_weak_current_follows_the_table_and_its_subthreshold_slope(ff_cold):
    """Inside the table the current is the table's; below its first row it falls by the same factor per
    volt as between the first two rows."""
    curve, _ = ff_cold
    inside = curve.vgs[5]
    assert sizing.weak_current(curve, inside) == approx(curve.columns["id_a_per_um"][5], rel=1e-9)
    step = curve.vgs[1] - curve.vgs[0]
    ratio = curve.columns["id_a_per_um"][1] / curve.columns["id_a_per_um"][0]
    below = [sizing.weak_current(curve, curve.vgs[0] - k * step) for k in (1, 2)]
    assert below[0] == approx(curve.columns["id_a_per_um"][0] / ratio, rel=1e-9)
    assert below[1] == approx(below[0] / ratio, rel=1e-9)


# THE PAIR OVER RS
@pytest.fixture(scope="module")
def ff_cold(kit, all_tables):
    tables = all_tables(kit)
    curve = tables.mos("pair", 0.15, "ff", -40.0)
    return curve, sizing.Body(curve, tables.mos("pair_body", 0.15, "ff", -40.0), 0.2)


def test_lifted_source_mean_is_i_times_rs(ff_cold):
    curve, body = ff_cold
    amplitudes = np.array([0.0, 0.4, 1.0])
    common, _ = sizing.lifted_modes(curve, 25.68, 0.8e-3, 100.0, amplitudes, body)
    lifted = sizing.Lifted(curve, 25.68, 100.0, amplitudes, body)
    mean, _ = lifted.currents(common, lifted.sources(common, np.full(lifted.swing.shape, 0.08)))
    assert mean == approx(np.full(3, 0.8e-3), rel=1e-4)


def test_lifted_modes_meet_the_plain_describing_function_as_rs_vanishes(ff_cold):
    curve, _ = ff_cold
    amplitudes = np.array([0.2, 0.6, 1.0])
    common, fundamental = sizing.lifted_modes(curve, 25.68, 0.8e-3, 1e-3, amplitudes)
    plain = sizing.common_modes(curve, 25.68, 0.8e-3, amplitudes)
    assert common == approx(plain, abs=1e-3)
    assert fundamental == approx(sizing.fundamental_current(curve, 25.68, plain, amplitudes, sizing.half_phases()),
                                 rel=1e-2)


def test_body_raises_the_threshold_with_the_source(ff_cold):
    _, body = ff_cold
    assert float(body(0.0)) == 0.0
    assert 0 < float(body(0.1)) < float(body(0.2))


def test_a_pair_that_cannot_carry_its_current_over_rs_is_refused(ff_cold):
    curve, body = ff_cold
    with pytest.raises(SizingError, match="can't carry"):
        sizing.lifted_modes(curve, 0.01, 50e-3, 100.0, np.array([0.5]), body)


# THE TRICKLE
def test_trickle_is_the_fewest_fingers_that_hold_the_level(kit, all_tables, lifted_design):
    spec, design = lifted_design
    tables = all_tables(kit)
    trickle = sizing.size_trickle(kit, tables, spec, design)

    def least_level(fingers):
        candidate = replace(design, trickle=replace(trickle, fingers=fingers))
        return min(sizing.disabled_level(kit, candidate, sizing.Devices.at(tables, kit, point, candidate), point)
                   for point in sizing.points(spec))

    assert least_level(trickle.fingers) >= sizing.DISABLED_LEVEL_MIN_V
    if trickle.fingers > 1:
        assert least_level(trickle.fingers - 1) < sizing.DISABLED_LEVEL_MIN_V


def test_raised_bias_resistors_raise_the_disabled_tank(kit, all_tables, lifted_design):
    spec, design = lifted_design
    tables = all_tables(kit)
    point = Point("ss", 1, 125.0, 1.62)
    levels = []
    for bias in (100e3, 400e3):
        candidate = replace(design, banks=replace(design.banks, bias_ohm=bias))
        levels.append(sizing.disabled_level(kit, candidate, sizing.Devices.at(tables, kit, point, candidate), point))
    assert levels[0] < levels[1]


def test_disabled_level_by_hand_where_the_bias_resistors_take_the_trickle(kit, all_tables, lifted_design):
    """At ss, -40 C the pair barely leaks, so the level is the trickle's current through the bias resistors
    of all seven units on both sides, less the trickle's fall with its drain voltage."""
    spec, design = lifted_design
    tables = all_tables(kit)
    point = Point("ss", 1, -40.0, 1.62)
    devices = sizing.Devices.at(tables, kit, point, design)
    row = devices.trickle.at_vgs(point.vdd)
    width = design.trickle.width_um
    resistance = design.banks.bias_ohm / (2 * design.banks.units)
    by_hand = width * row["id_a_per_um"] * resistance / (1 + width * row["gds_s_per_um"] * resistance)
    assert sizing.disabled_level(kit, design, devices, point) == approx(by_hand, rel=0.02)


def test_bias_resistor_length_against_the_kit_model(kit):
    """The length the engine writes for a 400 kohm bias resistor, read back at tt, 27 C by an operating point
    of the kit's own model; a value below the least length is refused."""
    length = sizing.bias_length_um(kit, 400e3)
    deck = "\n".join(["* bias resistor check", kit.spice_models("tt"), ".temp 27", "Vtop top 0 0.1",
                      f"XR top 0 0 {kit.devices['bias_resistor']} l={length:g}", ".control", "set num_threads=1",
                      "op", "let ohm = -0.1 / i(vtop)", "print ohm", ".endc", ".end"]) + "\n"
    measured = spice.printed(spice.run(deck, kit, name="bias_resistor"), ("ohm",))["ohm"]
    assert measured == pytest.approx(400e3, rel=1e-3)
    with pytest.raises(sizing.SizingError, match="below the sky130_fd_pr__res_xhigh_po_0p35 least length"):
        sizing.bias_length_um(kit, 1e3)
